* ---------------------------------------------------------------------------
* amber_ref_divider.sp    resistor divider in place of the core
* ---------------------------------------------------------------------------
.subckt amber_ref VDD VSS EN VREF
RTOP    VDD  VREF 12k
RBOTTOM VREF VSS  {bottom}
.ends amber_ref

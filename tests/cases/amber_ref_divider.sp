* ---------------------------------------------------------------------------
* amber_ref_divider.sp    resistor divider in place of the core
* ---------------------------------------------------------------------------
.subckt amber_ref VDD VSS EN VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
RTOP    VDD  VREF 12k
RBOTTOM VREF VSS  {bottom}
.ends amber_ref

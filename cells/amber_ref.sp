* ---------------------------------------------------------------------------
* amber_ref.sp    top level, block instances and wire loads
* ---------------------------------------------------------------------------
.subckt amber_ref VDD VSS EN VREF

* blocks
XBUF  EN ENH ENB VDD VSS                          en_buf
XSU   PG E1 ENH ENB VDD VSS                       startup
XPTAT E1 BZ PG PG ENH ENB VDD VSS                 ptat_core
XSUM  E1 X VBG PG ENH ENB VDD VSS                 amp_sum
XVBE2 C2 B2 B2 PG ENH ENB VDD VSS                 amp_vbe2
XGM   VREF RT GATE GATE C2 PG ENH ENB VDD VSS     gm_ref
XHBT  E1 BZ EZ C2 B2 VSS                          hbt_array
XRES  EZ B2 X VBG VREF RT VSS                     res_array

* estimated wire loads
* These stand for the wires between blocks, which the top level does not draw.
* The drawn arrays' own wiring comes from their extraction.
CWENH  ENH  VSS 20f   ; runs to every block
CWENB  ENB  VSS 20f
CWPG   PG   VSS 30f   ; runs to every block
CWE1   E1   VSS 15f
CWBZ   BZ   VSS 10f
CWEZ   EZ   VSS 10f
CWC2   C2   VSS 10f
CWB2   B2   VSS 15f
CWX    X    VSS 10f
CWVBG  VBG  VSS 15f
CWRT   RT   VSS 10f
CWVREF VREF VSS 15f

.ends amber_ref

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
XHBT  E1 BZ EZ C2 B2 VSSQY VSSQ2 VSS              hbt_array
XRES  EZ B2 X VBG VREF RT VSSPT VSSR2 VSSR5 VSS   res_array

* return resistances to the star point on VSS
* An estimated top-level wire from each array port to the star point, plus, for
* hbt_array, the drawn return that layout/draw_core.py prints, because its
* extraction gives the npn13G2 wiring no resistance. res_array's extraction
* carries its own drawn feet (9.21, 6.63 and 5.76 Ohm). Metal is held at 27 C.
RWQY  VSSQY VSS 0.58   ; drawn 0.269, wire 0.31 (35 um of 10 um Metal2)
RWQ2  VSSQ2 VSS 11.1   ; drawn 8.48, wire 2.64 (60 um of 2 um Metal2)
RWPT  VSSPT VSS 2.64   ; wire, 60 um of 2 um Metal2
RWR2  VSSR2 VSS 1.06   ; wire, 60 um of 5 um Metal2
RWR5  VSSR5 VSS 2.64   ; wire, 60 um of 2 um Metal2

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

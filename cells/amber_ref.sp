* ---------------------------------------------------------------------------
* amber_ref.sp    top level, block instances and wire loads
* ---------------------------------------------------------------------------
.subckt amber_ref VDD VSS EN VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* blocks
XBUF  EN ENH ENB VDD VSS                          en_buf
XSU   PG E1 ENH ENB VDD VSS                       startup
XPTAT E1 BZ PG PG ENH ENB VDD VSS                 ptat_core
XSUM  E1 X VBG PG ENH ENB VDD VSS                 amp_sum
XVBE2 C2 B2 B2 PG ENH ENB VDD VSS                 amp_vbe2
XGM   VREF RT GATE GATE C2 PG ENH ENB VDD VSS     gm_ref
XHBT  E1 BZ EZ C2 B2 VSSQY VSSQ2 VSS              hbt_array
XRES  EZ B2 VBG VREF RT VSSPT VSSR2 VSSR5 VSS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 res_array
XTRIM X TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VDD VSS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 trim_tree

* feedforward across R4 and the tree
* The tree's switches load the string with about 0.5 pF at 120 kOhm and put
* their on-resistance before amp_sum's input, which cost 16 degrees of the
* amp_sum loop. The capacitor takes X from VBG above the string's pole.
XCFF  VBG X cap_cmim w=12.9u l=12.9u   ; 0.25 pF

* return resistances to the star point on VSS
* An estimated top-level wire from each array port to the star point, plus, for
* hbt_array, the drawn return that layout/draw_core.py prints, because its
* extraction gives the npn13G2 wiring no resistance. res_array's extraction
* carries its own drawn feet (9.34, 6.86 and 7.70 Ohm). Metal is held at 27 C.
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

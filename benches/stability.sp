stability: loop gain of the four loops, Tian probe
* ---------------------------------------------------------------------------
* stability.sp    loop gain of the four loops, Tian probe
* ---------------------------------------------------------------------------

* The top level is copied here with a probe in each loop, and
* tests/test_stability_copy.py holds the copy equal to cells/amber_ref.sp once
* the probes are taken out. The driving side of each break keeps NET_drv and
* the sensing side keeps NET. The PTAT loop is broken between its amplifier
* and the gate line, where both mirror paths meet. The gm_ref loop is broken
* at the pass device gate, because its current also moves VREF.

.subckt amber_ref_stb VDD VSS EN VREF

* blocks
XBUF  EN ENH ENB VDD VSS                          en_buf
XSU   PG E1 ENH ENB VDD VSS                       startup
XPTAT E1 BZ PG_drv PG ENH ENB VDD VSS             ptat_core
XSUM  E1 X VBG_drv PG ENH ENB VDD VSS             amp_sum
XVBE2 C2 B2 B2_drv PG ENH ENB VDD VSS             amp_vbe2
XGM   VREF RT GATE_drv GATE C2 PG ENH ENB VDD VSS gm_ref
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

* loop probes
Vstb_ptat PG  PG_drv  dc 0 ac 0
Istb_ptat VSS PG      dc 0 ac 0
Vstb_vbe2 B2  B2_drv  dc 0 ac 0
Istb_vbe2 VSS B2      dc 0 ac 0
Vstb_sum  VBG VBG_drv dc 0 ac 0
Istb_sum  VSS VBG     dc 0 ac 0
Vstb_gm   GATE GATE_drv dc 0 ac 0
Istb_gm   VSS  GATE     dc 0 ac 0

.ends amber_ref_stb

* supply and enable, real source impedances
VSUP  sup  0    {vdd}
RSUP  sup  vdd  10
CSUP  vdd  0    100p
VENS  ens  0    {vdd}
REN   ens  en   1k

XDUT  vdd 0 en vref amber_ref_stb
CL    vref 0    2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point beside the AC figures
* The op plot takes its first node as scale, so a scale of its own keeps the
* header of op.txt fixed.
op
let point = 0
setscale point
wrdata op.txt v(vref) i(vsup)

* The runs are written out loop by loop. A probe name built from a variable
* inside alter left the sources unaltered, and every table came out zero.

* ptat loop at PG
alter @v.xdut.vstb_ptat[acmag] = 1
ac dec 20 1 1g
wrdata stb_ptat_v.txt v(xdut.pg) i(v.xdut.vstb_ptat)
alter @v.xdut.vstb_ptat[acmag] = 0
alter @i.xdut.istb_ptat[acmag] = 1
ac dec 20 1 1g
wrdata stb_ptat_i.txt v(xdut.pg) i(v.xdut.vstb_ptat)
alter @i.xdut.istb_ptat[acmag] = 0

* vbe2 loop at B2
alter @v.xdut.vstb_vbe2[acmag] = 1
ac dec 20 1 1g
wrdata stb_vbe2_v.txt v(xdut.b2) i(v.xdut.vstb_vbe2)
alter @v.xdut.vstb_vbe2[acmag] = 0
alter @i.xdut.istb_vbe2[acmag] = 1
ac dec 20 1 1g
wrdata stb_vbe2_i.txt v(xdut.b2) i(v.xdut.vstb_vbe2)
alter @i.xdut.istb_vbe2[acmag] = 0

* sum loop at VBG
alter @v.xdut.vstb_sum[acmag] = 1
ac dec 20 1 1g
wrdata stb_sum_v.txt v(xdut.vbg) i(v.xdut.vstb_sum)
alter @v.xdut.vstb_sum[acmag] = 0
alter @i.xdut.istb_sum[acmag] = 1
ac dec 20 1 1g
wrdata stb_sum_i.txt v(xdut.vbg) i(v.xdut.vstb_sum)
alter @i.xdut.istb_sum[acmag] = 0

* gm loop at GATE
alter @v.xdut.vstb_gm[acmag] = 1
ac dec 20 1 1g
wrdata stb_gm_v.txt v(xdut.gate) i(v.xdut.vstb_gm)
alter @v.xdut.vstb_gm[acmag] = 0
alter @i.xdut.istb_gm[acmag] = 1
ac dec 20 1 1g
wrdata stb_gm_i.txt v(xdut.gate) i(v.xdut.vstb_gm)
alter @i.xdut.istb_gm[acmag] = 0
.endc
.end

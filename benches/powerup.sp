powerup: VDD ramp with EN high, VDDD absent or 10 us late
* ---------------------------------------------------------------------------
* powerup.sp    VDD ramp with EN high, VDDD absent or late
* ---------------------------------------------------------------------------
.include cells/amber_core.sp
.include cells/trim_reg_bridge.sp
.include cells/amber_ref.sp

* VDD ramps in 10 us with EN following it through 1 kOhm. VDDD stays at 0 V,
* or with vddd_late = 1 it ramps at 10 to 12 us.
.param vddd_late = 0
VSUP  sup  0    pwl(0 0  10u {vdd})
RSUP  sup  vdd  10
CSUP  vdd  0    100p
REN   vdd  en   1k
VDDS  dsup 0    pwl(0 0  10u 0  12u {vddd * vddd_late})
RDDS  dsup vddd 10
CDDS  vddd 0    100p

* serial port idle, RSTN high once VDDD is there
VRST  rsts 0    pwl(0 0  10u 0  12u {vddd * vddd_late})
RRST  rsts rstn 1k
RTCK  0    tck  1k
RTDI  0    tdi  1k
RTLD  0    tld  1k
CRST  rstn 0    100f
CTCK  tck  0    100f
CTDI  tdi  0    100f
CTLD  tld  0    100f

XDUT  vdd 0 en vref vddd tck tdi tld rstn tdo amber_ref
CL    vref 0    2p
CTDO  tdo  0    100f

* the middle code's VREF, from a core on the same supply with its code lines
* driven from VDD and ground through 10 kOhm
EMID6 mid6 0    vdd 0 1
RMID6 mid6 code6 10k
RMID0 0    code0 10k
RMID1 0    code1 10k
RMID2 0    code2 10k
RMID3 0    code3 10k
RMID4 0    code4 10k
RMID5 0    code5 10k
CMID0 code0 0   100f
CMID1 code1 0   100f
CMID2 code2 0   100f
CMID3 code3 0   100f
CMID4 code4 0   100f
CMID5 code5 0   100f
CMID6 code6 0   100f
RENM  vdd  enm  1k
XMID  vdd 0 enm vref_middle code0 code1 code2 code3 code4 code5 code6 amber_core
CLM   vref_middle 0 2p

* A 1 TOhm shunt from every node to ground in place of the configuration's
* 100 TOhm. With 100 TOhm this run stalled in one CI run, at slow with VDDD
* late, at 11.9 us.
.option rshunt=1e12

.option method=gear

* ngspice cuts the truncation tolerance to 1 for a deck with XSPICE devices,
* which made every analog step of the register's testbenches about twice as
* short. The register's edges set breakpoints of their own.
.option xtrtol=7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(vref) v(vref_middle) v(vdd) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3)
+    v(xdut.code4) v(xdut.code5) v(xdut.code6)
tran 10n 40u 0 50n
wrdata powerup.txt v(vref) v(vref_middle) v(vdd) v(xdut.code0) v(xdut.code1) v(xdut.code2)
+      v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6)
.endc
.end

dev_vbe: VBE against temperature of QY and BJT2
* ---------------------------------------------------------------------------
* dev_vbe.sp    VBE(T) of QY and BJT2 at their bias currents
* ---------------------------------------------------------------------------

.func rppd_drift(dt) {1 + 170e-6*dt + 0.4e-6*dt*dt}
.func ptat(t)       {((t + 273.15)/300.15) * (1 + 1.5e-4*(t - 27)) / rppd_drift(t - 27)}

* QY, diode-connected, PTAT current through rppd
* The factor 1 + 1.5e-4*dT is the card's TNF, which scales the core's delta-VBE too.
bqy  0 e1 i = {14u * ptat(temper)}
xqy  e1 e1 0 0 npn13G2 Nx=1

* QY copy at VCB = 0, for its current gain
bbeta 0 cf i = {14u * ptat(temper)}
vbeta cf cb 0
ebeta bb 0 cb 0 1
xbeta cb bb 0 0 npn13G2 Nx=1

* BJT2 at VCB = 0, constant current through rppd
bbjt2 0 c2 i = {18.2n / rppd_drift(temper - 27)}
ecb   b2 0 c2 0 1
xbjt2 c2 b2 0 0 npn13G2 Nx=1

* BJT2 copies at 15 and 23 nA, for the drift's sensitivity to I2
bbjt2_15 0 c2_15 i = {15n / rppd_drift(temper - 27)}
ecb_15   b2_15 0 c2_15 0 1
xbjt2_15 c2_15 b2_15 0 0 npn13G2 Nx=1
bbjt2_23 0 c2_23 i = {23n / rppd_drift(temper - 27)}
ecb_23   b2_23 0 c2_23 0 1
xbjt2_23 c2_23 b2_23 0 0 npn13G2 Nx=1

.control
set num_threads=1

* sweep
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata dev_vbe.txt v(e1) v(c2) v(c2_15) v(c2_23)
let last = length(v(e1)) - 1
let beta = abs(i(vbeta) / i(ebeta))
let vbe1_m40 = v(e1)[0]
let vbe2_m40 = v(c2)[0]
let beta_qy_m40 = beta[0]
let vbe1_125 = v(e1)[last]
let vbe2_125 = v(c2)[last]
let beta_qy_125 = beta[last]
print vbe1_m40
print vbe2_m40
print beta_qy_m40
print vbe1_125
print vbe2_125
print beta_qy_125

* 27 C point
dc temp 27 27 1
let vbe1_27 = v(e1)
let vbe2_27 = v(c2)
let beta_qy_27 = abs(i(vbeta) / i(ebeta))
print vbe1_27
print vbe2_27
print beta_qy_27
.endc

.end

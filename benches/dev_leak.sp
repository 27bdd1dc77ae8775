dev_leak: collector-to-substrate leakage of BJT2
* ---------------------------------------------------------------------------
* dev_leak.sp    BJT2 substrate leakage against temperature
* ---------------------------------------------------------------------------

.func rppd_drift(dt) {1 + 170e-6*dt + 0.4e-6*dt*dt}

* BJT2 at VCB = 0 and its own VBE2
bbjt2 0 c2 i = {18.2n / rppd_drift(temper - 27)}
ecb   b2 0 c2 0 1
xbjt2 c2 b2 0 sub npn13G2 Nx=1
vsub  sub 0 0

.control
set num_threads=1

* sweep
dc temp -40 125 5
let last = length(v(c2)) - 1
let vbe2_125 = v(c2)[last]
let leak_125_pa = i(vsub)[last] * 1e12
let leak_ratio_pct = i(vsub)[last] / 18.2n * 100
print vbe2_125
print leak_125_pa
print leak_ratio_pct
.endc

.end

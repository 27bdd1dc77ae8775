res_ratio: R4/R3 and R1/R2 of res_array at DC
* ---------------------------------------------------------------------------
* res_ratio.sp    R4/R3 and R1/R2 of res_array at DC
* ---------------------------------------------------------------------------
.include cells/res_array.sp

* every port held by a source, 0.1 V on X or on VREF, the returns on VVSS
VEZ   ez    0  0
VB2   b2    0  0
VX    x     0  0.1
VVBG  vbg   0  0
VVREF vref  0  0
VRT   rt    0  0
VVSS  vss   0  0

XDUT  ez b2 x vbg vref rt vss vss vss vss res_array

.control
set num_threads=1

* X raised: R3 returns through VB2, R4 through VVBG
op
let r3_kohm = 0.1 / i(vb2) / 1e3
let r4_kohm = 0.1 / i(vvbg) / 1e3
let r4_r3 = r4_kohm / r3_kohm
print r3_kohm r4_kohm r4_r3

* VREF raised: R1 returns through VVBG, R2 through VVSS
alter vx dc=0
alter vvref dc=0.1
op
let r1_kohm = 0.1 / i(vvbg) / 1e3
let r2_kohm = 0.1 / i(vvss) / 1e3
let r1_r2 = r1_kohm / r2_kohm
print r1_kohm r2_kohm r1_r2
.endc

.end

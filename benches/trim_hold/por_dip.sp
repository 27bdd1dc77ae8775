por_dip: VDDD power-on reset on short dips of VDDD
* ---------------------------------------------------------------------------
* por_dip.sp    VDDD power-on reset on short dips of VDDD
* ---------------------------------------------------------------------------
.include corner.inc
.include cells/por_vddd.sp

* VDDD from 10 Ohm and 100 pF, 1 us edges
*   20 us    dip to 0.3 V, 1 us there
*   50 us    dip to 0.3 V, 2 us there
*   80 us    dip to 0.4 V, 1 us there
*   110 us   dip to 0.45 V, 1 us there
*   140 us   dip to 0.3 V, 3 us there
VSRC   dsup  0  pwl(0 0  0.5u 0  2.5u {vddd}
+                   20u {vddd}  21u 0.3  22u 0.3  23u {vddd}
+                   50u {vddd}  51u 0.3  53u 0.3  54u {vddd}
+                   80u {vddd}  81u 0.4  82u 0.4  83u {vddd}
+                   110u {vddd}  111u 0.45  112u 0.45  113u {vddd}
+                   140u {vddd}  141u 0.3  144u 0.3  145u {vddd}  170u {vddd})
RSRC   dsup  vddd  10
CSRC   vddd  0     100p

* register's reset net
XPOR   vddd  0  porn  por_vddd
CPORN  porn  0  30f

.control
set num_threads=1
option method=gear
tran 1n 170u 0 5n
let margin = v(porn) - 0.5 * v(vddd)

* lowest PORN against half of VDDD through each dip and its return
meas tran dip1 min margin from=20u to=35u
meas tran dip2 min margin from=50u to=65u
meas tran dip3 min margin from=80u to=95u
meas tran dip4 min margin from=110u to=125u
meas tran dip5 min margin from=140u to=155u
let dip_300mv_1us = 1e3 * dip1
let dip_300mv_2us = 1e3 * dip2
let dip_400mv_1us = 1e3 * dip3
let dip_450mv_1us = 1e3 * dip4
let dip_300mv_3us = 1e3 * dip5

* checks: PORN asserted in every dip
let asserted_ok = (dip1 lt -0.1) & (dip2 lt -0.1) & (dip3 lt -0.1) & (dip4 lt -0.1) & (dip5 lt -0.1)
print dip_300mv_1us dip_300mv_2us dip_400mv_1us dip_450mv_1us dip_300mv_3us asserted_ok
.endc

.end

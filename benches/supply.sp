supply: VREF recovery after the supply ramp and a dip to 1 V
* ---------------------------------------------------------------------------
* supply.sp    VREF recovery after the supply ramp and a dip
* ---------------------------------------------------------------------------
.include cells/amber_ref.sp

* supply ramp and 10 us dip to 1 V, real source impedance
VSUP  sup  0    pwl(0 0  10u {vdd}  50u {vdd}  51u 1.0  61u 1.0  62u {vdd}  102u {vdd})
RSUP  sup  vdd  10
CSUP  vdd  0    100p

* EN tied high
REN   vdd  en   1k

XDUT  vdd 0 en vref amber_ref
CL    vref 0    2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref)
tran 10n 102u
wrdata supply.txt v(vdd) v(vref)
.endc
.end

vref27: VREF at 27 C after EN rises, one mismatch sample
* ---------------------------------------------------------------------------
* vref27.sp    VREF at 27 C after EN rises, one mismatch sample
* ---------------------------------------------------------------------------
.include cells/amber_ref.sp

* supply and enable, real source impedances
VSUP  sup  0    {vdd}
RSUP  sup  vdd  10
CSUP  vdd  0    100p
VENS  ens  0    pulse(0 {vdd} 1u 10n 10n 1 2)
REN   ens  en   1k

XDUT  vdd 0 en vref amber_ref
CL    vref 0    2p

.control
set num_threads=1
save v(vref)
tran 20n 40u
meas tran vref avg v(vref) from=36u to=40u
.endc
.end

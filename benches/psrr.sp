psrr: supply rejection, 20*log10(dVDD/dVREF)
* ---------------------------------------------------------------------------
* psrr.sp    supply rejection, 20*log10(dVDD/dVREF)
* ---------------------------------------------------------------------------
.include cells/amber_ref.sp

* supply and enable, real source impedances
VSUP  sup  0    {vdd} ac 1
RSUP  sup  vdd  10
CSUP  vdd  0    100p
VENS  ens  0    {vdd}
REN   ens  en   1k

XDUT  vdd 0 en vref amber_ref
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

* response to 1 V on the supply
ac dec 20 1 10meg
wrdata psrr.txt v(vref)
.endc
.end

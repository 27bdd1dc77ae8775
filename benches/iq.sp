iq: supply current, enabled and disabled, from a transient
* ---------------------------------------------------------------------------
* iq.sp    supply current, enabled and disabled, from a transient
* ---------------------------------------------------------------------------
.include cells/amber_ref.sp

* supply and enable, real source impedances
VDD   sup  0    {vdd}
RSUP  sup  vdd  10
CSUP  vdd  0    100p
VENS  ens  0    pwl(0 0  1u 0  1.01u {vdd}  41u {vdd}  41.01u 0  81u 0)
REN   ens  en   1k

XDUT  vdd 0 en vref amber_ref
CL    vref 0    2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) i(vdd)
tran 20n 81u

wrdata iq.txt i(vdd) v(en)
.endc
.end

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

* trim code, the middle code unless a run alters it
* Each pin is driven from VDD or ground through 10 kOhm, with 100 fF of wire.
.param trim_code = 64
.func bit(n) {floor(trim_code / 2**n) - 2 * floor(trim_code / 2**(n + 1))}
ETRIM0 code0 0 vdd 0 {bit(0)}
ETRIM1 code1 0 vdd 0 {bit(1)}
ETRIM2 code2 0 vdd 0 {bit(2)}
ETRIM3 code3 0 vdd 0 {bit(3)}
ETRIM4 code4 0 vdd 0 {bit(4)}
ETRIM5 code5 0 vdd 0 {bit(5)}
ETRIM6 code6 0 vdd 0 {bit(6)}
RTRIM0 code0 trim0 10k
RTRIM1 code1 trim1 10k
RTRIM2 code2 trim2 10k
RTRIM3 code3 trim3 10k
RTRIM4 code4 trim4 10k
RTRIM5 code5 trim5 10k
RTRIM6 code6 trim6 10k
CTRIM0 trim0 0    100f
CTRIM1 trim1 0    100f
CTRIM2 trim2 0    100f
CTRIM3 trim3 0    100f
CTRIM4 trim4 0    100f
CTRIM5 trim5 0    100f
CTRIM6 trim6 0    100f

XDUT  vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 amber_ref
CL    vref 0    2p

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
save v(en) i(vdd)
* Steps of at most 200 ns under gear; the currents are read in the quiet end
* of each EN interval. Trapezoidal steps of that size stalled in an npn13G2 on
* the EN edge at slow and 125 C. Against 20 ns trapezoidal steps, IDD was the
* same within 1 nA and the disabled IDD up to 1.2% higher (slow, 125 C).
option method=gear
tran 20n 81u 0 200n

wrdata iq.txt i(vdd) v(en)
.endc
.end

iq: supply current, enabled and disabled, from a transient
* ---------------------------------------------------------------------------
* iq.sp    supply current, enabled and disabled, from a transient
* ---------------------------------------------------------------------------
.include cells/amber_core.sp
.include cells/trim_reg_bridge.sp
.include cells/amber_ref.sp

* supplies, real source impedances
* VDDD comes up at 0.5 to 2.5 us, so the register's power-on reset gives the
* middle code while EN is low.
VDD   sup  0    {vdd}
RSUP  sup  vdd  10
CSUP  vdd  0    100p
VDDS  dsup 0    pwl(0 0  0.5u 0  2.5u {vddd})
RDDS  dsup vddd 10
CDDS  vddd 0    100p
VENS  ens  0    pwl(0 0  5u 0  5.01u {vdd}  45u {vdd}  45.01u 0  85u 0)
REN   ens  en   1k

* serial port idle, RSTN high once VDDD is there
VRST  rsts 0    pwl(0 0  3u 0  3.001u {vddd})
RRST  rsts rstn 1k
RTCK  0    tck  1k
RTDI  0    tdi  1k
RTLD  0    tld  1k
CRST  rstn 0    100f
CTCK  tck  0    100f
CTDI  tdi  0    100f
CTLD  tld  0    100f

XDUT  vdd 0 en vref vddd tck tdi tld rstn tdo amber_ref
CTDO  tdo  0    100f
CL    vref 0    2p

* the hold latches at the middle code, as VDD's power-up leaves them
* Held by .ic through the operating point, which a nodeset would not do:
* gmin stepping let every latch fall to the same state.
.ic      v(xdut.xhold0.state)=0 v(xdut.xhold1.state)=0 v(xdut.xhold2.state)=0
+        v(xdut.xhold3.state)=0 v(xdut.xhold4.state)=0 v(xdut.xhold5.state)=0
+        v(xdut.xhold6.state)={vdd} v(xdut.xhold0.stateb)={vdd} v(xdut.xhold1.stateb)={vdd}
+        v(xdut.xhold2.stateb)={vdd} v(xdut.xhold3.stateb)={vdd} v(xdut.xhold4.stateb)={vdd}
+        v(xdut.xhold5.stateb)={vdd} v(xdut.xhold6.stateb)=0

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
save v(en) i(vdd) i(vdds)
* Steps of at most 100 ns under gear; the currents are read in the quiet end
* of each EN interval. Trapezoidal steps of 200 ns stalled in an npn13G2 on
* the EN edge at slow and 125 C. Against 20 ns trapezoidal steps, IDD was the
* same within 1 nA and the disabled IDD up to 1.2% higher (slow, 125 C).
* Steps of 200 ns under gear stalled on the VDDD ramp at -40 C, where the
* power-on reset's load chain turns on.
option method=gear

* ngspice cuts the truncation tolerance to 1 for a deck with XSPICE devices,
* which made every analog step of the register's testbenches about twice as
* short. The register's edges set breakpoints of their own.
option xtrtol=7
tran 20n 85u 0 100n

wrdata iq.txt i(vdd) i(vdds) v(en)
.endc
.end

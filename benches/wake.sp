wake: EN rising to VREF within 1%, with short EN-low pulses
* ---------------------------------------------------------------------------
* wake.sp    EN rising to VREF within 1%, with short EN-low pulses
* ---------------------------------------------------------------------------
.include cells/amber_ref.sp

* supply, real source impedance
VSUP  sup  0    {vdd}
RSUP  sup  vdd  10
CSUP  vdd  0    100p

* EN: off, on at 2 us; low for 1 us at 32 us; low for 10 us at 63 us
VENS  ens  0    pwl(0 0  2u 0  2.01u {vdd}  32u {vdd}  32.01u 0  33u 0  33.01u {vdd}
+                   63u {vdd}  63.01u 0  73u 0  73.01u {vdd}  103u {vdd})
REN   ens  en   1k

XDUT  vdd 0 en vref amber_ref
CL    vref 0    2p

* Trapezoidal steps can stall in QY's thermal node on an EN edge, as at tt MOS
* with bcs HBTs and wcs resistors. Gear runs through with its step held to
* 20 ns, without which it stalls in the start-up's sense node at fast.
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(vref) v(xdut.e1) v(xdut.b2)
tran 10n 103u 0 20n
wrdata wake.txt v(en) v(vref) v(xdut.e1) v(xdut.b2)
.endc
.end

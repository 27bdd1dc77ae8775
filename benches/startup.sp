startup: VDD ramp from zero in 1 ms with EN tied high
* ---------------------------------------------------------------------------
* startup.sp    VDD ramp from zero in 1 ms with EN tied high
* ---------------------------------------------------------------------------
.include cells/amber_ref.sp

* supply ramp, real source impedance; EN follows VDD through 1 kOhm
VSUP  sup  0    pwl(0 0  1m {vdd})
RSUP  sup  vdd  10
CSUP  vdd  0    100p
REN   vdd  en   1k

XDUT  vdd 0 en vref amber_ref
CL    vref 0    2p

* Trapezoidal steps stall in the HBT thermal nodes while the supply passes
* 1 V, where the start-up and the core cycle until the amplifiers have
* headroom. Gear with a 50 ns step limit runs through, where 0.1 us stalled
* in a QZ thermal node at tt MOS with bcs HBTs and wcs resistors.
.option method=gear
.control
set num_threads=1
save v(vref)
tran 1u 1.1m 0 50n
meas tran vref_ramp avg v(vref) from=1.08m to=1.1m
.endc
.end

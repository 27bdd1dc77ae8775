model_circuit: VREF of the whole circuit over temperature, and its noise
* ---------------------------------------------------------------------------
* model_circuit.sp    whole circuit against the model
* ---------------------------------------------------------------------------
* model/bench.py puts the corner's header and the cells after the title line.

* supply and enable, as in the drift testbench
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

* spot noise at 1 kHz, at the corner's temperature, with each device's share
noise v(vref) vsup dec 1 1k 1k 1
setplot noise1
wrdata model_noise.txt onoise_spectrum

* sweeps from 25 C, up and down, at the drift testbench's tolerances
option reltol=1e-4 vntol=1e-6 abstol=1e-14
save v(vref) v(xdut.e1) v(xdut.bz) v(xdut.b2) v(xdut.x) v(xdut.vbg) v(xdut.rt)
dc temp 25 125 5
wrdata model_circuit_hot.txt v(vref) v(xdut.e1) v(xdut.bz) v(xdut.b2) v(xdut.x)
+ v(xdut.vbg) v(xdut.rt)
dc temp 25 -40 -5
wrdata model_circuit_cold.txt v(vref) v(xdut.e1) v(xdut.bz) v(xdut.b2) v(xdut.x)
+ v(xdut.vbg) v(xdut.rt)

.endc

.end

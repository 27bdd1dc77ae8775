hbt_dvbe: delta-VBE of QY against QZ in hbt_array
* ---------------------------------------------------------------------------
* hbt_dvbe.sp    delta-VBE of QY against QZ, hbt_array alone
* ---------------------------------------------------------------------------

* 42 uA over all QY (24 mirror units) and 1.75 uA over all QZ, as in ptat_core
* measure.py dvbe takes the QY and QZ counts of the netlist for the density ratio.
.param qy_total = 42u
.param qz_total = 1.75u
.csparam current_ratio = {qy_total / qz_total}

* QY and QZ as diodes with EZ on VSS, BJT2 at I2 with VCB = 0
IQY   0   e1  {qy_total}
IQZ   0   bz  {qz_total}
IC2   0   c2  150n
VCB2  c2  b2  0
XDUT  e1 bz 0 c2 b2 0 0 0 hbt_array

* thermal voltage at the run's temperature
BVT   vt  0   v = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
op
let vbe_qy = v(e1)
let vbe_qz = v(bz)
let vbe2 = v(b2)
let dvbe_mv = (v(e1) - v(bz)) * 1e3
let dvbe_vt = (v(e1) - v(bz)) / v(vt)
print vbe_qy
print vbe_qz
print vbe2
print dvbe_mv
print dvbe_vt
print current_ratio
.endc

.end

model_devices: npn13G2 and rppd over temperature, for the model's fit
* ---------------------------------------------------------------------------
* model_devices.sp    npn13G2 and rppd sweeps for the model
* ---------------------------------------------------------------------------
* model/bench.py puts the corner's header after the title line.

* QY and QZ roles, diode-connected, emitter current forced
* The base is reached through a 0 V source, so its current is measured. The
* levels span each role's current over temperature, corners and area draws:
* QY 6 to 26 uA around 14 uA, QZ 0.10 to 0.47 uA around 0.22 uA.
iy1  0   dy1  6u
vby1 dy1  by1  0
vsy1 sy1  0    0
xy1  dy1  by1  0  sy1  npn13G2 Nx=1 selft=0
iy2  0   dy2  9u
vby2 dy2  by2  0
vsy2 sy2  0    0
xy2  dy2  by2  0  sy2  npn13G2 Nx=1 selft=0
iy3  0   dy3  13u
vby3 dy3  by3  0
vsy3 sy3  0    0
xy3  dy3  by3  0  sy3  npn13G2 Nx=1 selft=0
iy4  0   dy4  18u
vby4 dy4  by4  0
vsy4 sy4  0    0
xy4  dy4  by4  0  sy4  npn13G2 Nx=1 selft=0
iy5  0   dy5  26u
vby5 dy5  by5  0
vsy5 sy5  0    0
xy5  dy5  by5  0  sy5  npn13G2 Nx=1 selft=0

iz1  0   dz1  0.10u
vbz1 dz1  bz1  0
vsz1 sz1  0    0
xz1  dz1  bz1  0  sz1  npn13G2 Nx=1 selft=0
iz2  0   dz2  0.15u
vbz2 dz2  bz2  0
vsz2 sz2  0    0
xz2  dz2  bz2  0  sz2  npn13G2 Nx=1 selft=0
iz3  0   dz3  0.22u
vbz3 dz3  bz3  0
vsz3 sz3  0    0
xz3  dz3  bz3  0  sz3  npn13G2 Nx=1 selft=0
iz4  0   dz4  0.32u
vbz4 dz4  bz4  0
vsz4 sz4  0    0
xz4  dz4  bz4  0  sz4  npn13G2 Nx=1 selft=0
iz5  0   dz5  0.47u
vbz5 dz5  bz5  0
vsz5 sz5  0    0
xz5  dz5  bz5  0  sz5  npn13G2 Nx=1 selft=0

* QY role with self-heating, as in the array
ih1  0   dh1  6u
xh1  dh1  dh1  0  0  npn13G2 Nx=1 selft=1
ih2  0   dh2  9u
xh2  dh2  dh2  0  0  npn13G2 Nx=1 selft=1
ih3  0   dh3  13u
xh3  dh3  dh3  0  0  npn13G2 Nx=1 selft=1
ih4  0   dh4  18u
xh4  dh4  dh4  0  0  npn13G2 Nx=1 selft=1
ih5  0   dh5  26u
xh5  dh5  dh5  0  0  npn13G2 Nx=1 selft=1

* BJT2 role, collector current forced at VCB = 0, 10 to 36 nA around 18.2 nA
it1  0   ct1  10n
et1  bt1  0  ct1  0  1
vst1 st1  0    0
xt1  ct1  bt1  0  st1  npn13G2 Nx=1 selft=0
it2  0   ct2  14n
et2  bt2  0  ct2  0  1
vst2 st2  0    0
xt2  ct2  bt2  0  st2  npn13G2 Nx=1 selft=0
it3  0   ct3  19n
et3  bt3  0  ct3  0  1
vst3 st3  0    0
xt3  ct3  bt3  0  st3  npn13G2 Nx=1 selft=0
it4  0   ct4  26n
et4  bt4  0  ct4  0  1
vst4 st4  0    0
xt4  ct4  bt4  0  st4  npn13G2 Nx=1 selft=0
it5  0   ct5  36n
et5  bt5  0  ct5  0  1
vst5 st5  0    0
xt5  ct5  bt5  0  st5  npn13G2 Nx=1 selft=0

* unit resistor and fine-segment tap at the common mode of R3 and R4
* The tap sees 5 mV, the same field as the unit at 0.1 V.
vra  ra  0  0.70
vrb  rb  0  0.60
xr   ra  rb  0  rppd w=1u l=48.4u b=0
vta  ta  0  0.745
vtb  tb  0  0.740
xtap ta  tb  0  rppd w=2u l=2.75u b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-8 abstol=1e-16

* sweep
dc temp -40 125 5
wrdata model_devices.txt v(by1) i(vby1) i(vsy1) v(by2) i(vby2) i(vsy2) v(by3) i(vby3)
+ i(vsy3) v(by4) i(vby4) i(vsy4) v(by5) i(vby5) i(vsy5) v(bz1) i(vbz1) i(vsz1) v(bz2)
+ i(vbz2) i(vsz2) v(bz3) i(vbz3) i(vsz3) v(bz4) i(vbz4) i(vsz4) v(bz5) i(vbz5) i(vsz5)
+ v(dh1) v(dh2) v(dh3) v(dh4) v(dh5) v(bt1) i(et1) i(vst1) v(bt2) i(et2) i(vst2) v(bt3)
+ i(et3) i(vst3) v(bt4) i(et4) i(vst4) v(bt5) i(et5) i(vst5) i(vra) i(vta)
.endc

.end

model_blocks: amplifier offsets, mirror ratios and resistor ratios over temperature
* ---------------------------------------------------------------------------
* model_blocks.sp    offsets and ratios of the blocks for the model
* ---------------------------------------------------------------------------
* model/bench.py puts the corner's header and the cells after the title line.

* supply and power-down lines
VSUP  vdd  0  {vdd}
VENH  enh  0  {vdd}
VENB  enb  0  0

* PTAT core with its devices
* Ammeters in E1 and BZ give the 24:1 ratio and the current through RPTAT.
XSU   pg   e1   enh  enb  vdd 0                startup
XPTAT e1m  bzm  pg   pg  enh enb vdd 0         ptat_core
VIY   e1m  e1   0
VIZ   bzm  bz   0
XHBT  e1   bz   ez   0   0   0   0   0         hbt_array
XRP   ez   0    0    0   0   0   0   0   0   0 res_array

* scaling network on the real VBE1, BJT2 replaced by a source
* VBE2 follows a straight line through its tt values, close enough for the
* operating points of amp_sum and gm_ref.
BB2   b2   0    v = {0.5545 - 2.06e-3*(temper - 27)}
XSUM  e1   x    vbg  pg  enh enb vdd 0         amp_sum
XRES  0    b2   x    vbg vref rt  0   0   0   0 res_array
XGM   vref rtm  gate gate c2 pg enh enb vdd 0  gm_ref
VIT   rtm  rt   0
EC2   c2   0    b2   0   1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1e-7 abstol=1e-14

* sweeps from 25 C, up and down
dc temp 25 125 5
wrdata model_blocks_hot.txt v(e1) v(bz) v(ez) i(viy) i(viz) v(x) v(vbg) v(vref) v(b2)
+ v(rt) i(vit) i(ec2)
dc temp 25 -40 -5
wrdata model_blocks_cold.txt v(e1) v(bz) v(ez) i(viy) i(viz) v(x) v(vbg) v(vref) v(b2)
+ v(rt) i(vit) i(ec2)
.endc

.end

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
XRP   ez   0    0    0   0   0   0   0   0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 res_array

* scaling network on the real VBE1, BJT2 replaced by a source
* VBE2 follows a straight line through its tt values, close enough for the
* operating points of amp_sum and gm_ref. X is the middle tap T64, tied
* without the switch tree, which carries no DC current.
BB2   b2   0    v = {0.5545 - 2.06e-3*(temper - 27)}
XSUM  e1   x    vbg  pg  enh enb vdd 0         amp_sum
XRES  0    b2   vbg  vref rt  0   0   0   0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ x t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 res_array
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

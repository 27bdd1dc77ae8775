res_ratio: R4/R3 and R1/R2 of res_array at DC
* ---------------------------------------------------------------------------
* res_ratio.sp    R4/R3 and R1/R2 of res_array at DC
* ---------------------------------------------------------------------------
.include cells/res_array.sp

* string ends held by sources, the returns on VVSS
VEZ   ez    0  0
VB2   b2    0  0
VVBG  vbg   0  0
VVREF vref  0  0
VRT   rt    0  0
VVSS  vss   0  0

* Each code's tap is driven by a current source, so every other tap floats.
* The current splits between R3 and R4 in the inverse ratio of the two.
ITAP0   0  t0    0
ITAP64  0  t64   1u
ITAP127 0  t127  0

XDUT  ez b2 vbg vref rt vss vss vss vss
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ res_array

.control
set num_threads=1

* code 64: R3 returns through VB2, R4 through VVBG
op
let r3_kohm = v(t64) / i(vb2) / 1e3
let r4_kohm = v(t64) / i(vvbg) / 1e3
let r4_r3 = i(vb2) / i(vvbg)
print r3_kohm r4_kohm r4_r3

* codes 0 and 127
alter itap64 dc=0
alter itap0 dc=1u
op
let r4_r3_code0 = i(vb2) / i(vvbg)
print r4_r3_code0
alter itap0 dc=0
alter itap127 dc=1u
op
let r4_r3_code127 = i(vb2) / i(vvbg)
print r4_r3_code127

* VREF raised: R1 returns through VVBG, R2 through VVSS
alter itap127 dc=0
alter vvref dc=0.1
op
let r1_kohm = 0.1 / i(vvbg) / 1e3
let r2_kohm = 0.1 / i(vvss) / 1e3
let r1_r2 = r1_kohm / r2_kohm
print r1_kohm r2_kohm r1_r2
.endc

.end

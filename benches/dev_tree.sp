dev_tree: error at X from the switch tree's leakage
* ---------------------------------------------------------------------------
* dev_tree.sp    error at X from the switch tree's leakage
* ---------------------------------------------------------------------------

* string at its working levels, one copy with the tree and one without
* B2 and VBG sit near their 27 C levels, so the string carries about 0.9 uA.
VB2   b2   0  0.555
VVBG  vbg  0  1.0
VSUP  vdd  0  {vdd}

.param trim_code = 64
.func bit(n) {floor(trim_code / 2**n) - 2 * floor(trim_code / 2**(n + 1))}
ETRIM0 trim0 0 vdd 0 {bit(0)}
ETRIM1 trim1 0 vdd 0 {bit(1)}
ETRIM2 trim2 0 vdd 0 {bit(2)}
ETRIM3 trim3 0 vdd 0 {bit(3)}
ETRIM4 trim4 0 vdd 0 {bit(4)}
ETRIM5 trim5 0 vdd 0 {bit(5)}
ETRIM6 trim6 0 vdd 0 {bit(6)}

XRES  0 b2 vbg 0 0 0 0 0 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 res_array
XTRIM x trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 trim_tree
XBARE 0 b2 vbg 0 0 0 0 0 0
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31
+ u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47
+ u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63
+ u64 u65 u66 u67 u68 u69 u70 u71 u72 u73 u74 u75 u76 u77 u78 u79
+ u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94 u95
+ u96 u97 u98 u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111
+ u112 u113 u114 u115 u116 u117 u118 u119 u120 u121 u122 u123 u124 u125 u126 u127 res_array

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9 abstol=1e-15

* both end codes and the middle, in plots op1 to op3
alterparam trim_code = 0
reset
op
alterparam trim_code = 64
reset
op
alterparam trim_code = 127
reset
op
let error_0_uv = (op1.v(x) - op1.v(u0)) * 1e6
let error_64_uv = (op2.v(x) - op2.v(u64)) * 1e6
let error_127_uv = (op3.v(x) - op3.v(u127)) * 1e6
let low = abs(error_0_uv)
let middle = abs(error_64_uv)
let high = abs(error_127_uv)
let ends = (low + high + abs(low - high)) / 2
let tree_error_uv = (ends + middle + abs(ends - middle)) / 2
print error_0_uv error_64_uv error_127_uv tree_error_uv
.endc

.end

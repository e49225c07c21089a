* tap8 is not a net of the core
.subckt core
+ vdd vss vin refp refn clk cal t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69
+ t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94
+ t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
rs1 refn tap1 62.5
rs2 tap1 tap2 62.5
rs3 tap2 tap3 62.5
rs4 tap3 tap4 62.5
rs5 tap4 tap5 62.5
rs6 tap5 tap6 62.5
rs7 tap6 tap7 62.5
rs8 tap7 open 62.5
rs9 open tap9 62.5
rs10 tap9 tap10 62.5
rs11 tap10 tap11 62.5
rs12 tap11 tap12 62.5
rs13 tap12 tap13 62.5
rs14 tap13 tap14 62.5
rs15 tap14 tap15 62.5
rs16 tap15 refp 62.5
rbias vdd nbias 10k
rdiode nbias vss 10k
.ends core

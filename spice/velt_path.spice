* velt analog path
* fb is the buffer's feedback input: velt_analog ties it to out, the loop-gain bench drives it.
.subckt velt_path vdd vss vrefh vrefl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bb9 bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 fast fastb out fb

* global string, taps t0 = vrefl and t64 = vrefh
xgs vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss gstring

* tap pair decoders on code bits 9..4
xvl vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vl b4 b5 b6 b7 b8 b9 bb4 bb5 bb6 bb7 bb8 bb9 vdd vss dec6
xvh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vrefh
+ vh b4 b5 b6 b7 b8 b9 bb4 bb5 bb6 bb7 bb8 bb9 vdd vss dec6

* channel string, fine decoder and compensation outputs
xcore vh vl dac b0 b1 b2 b3 bb0 bb1 bb2 bb3 pg pcg ng ncg vdd vss core

* compensation current source and bias
xcomp vrefh vrefl pg pcg ng ncg icomp vdd vss foot foot comp
xbias ibuf icomp vdd vss bias

* output buffer
xbuf dac fb out fast fastb ibuf vdd vss buffer

* estimated wire loads, 0.1 fF/um, until the macro is drawn
Cw_vh vh vss 40f
Cw_vl vl vss 40f
Cw_dac dac vss 30f
Cw_pg pg vss 30f
Cw_pcg pcg vss 30f
Cw_ng ng vss 30f
Cw_ncg ncg vss 30f
Cw_fb fb vss 10f
.ends velt_path

* velt global string

* 64 x R1 = 1.0 kohm, vrefl (t0) up to vrefh (t64)
* rppd w=4u l=15.16u: 64.9 ohm/um plus 2 x 8.8 ohm heads gives 1.000 kohm at typ (tables/rppd.csv);
* w=4u keeps sigma(dR/R) near 0.2 % for the string's INL walk
.subckt gstring vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss
xr1 t1 vrefl vss rppd w=4u l=15.16u
xr2 t2 t1 vss rppd w=4u l=15.16u
xr3 t3 t2 vss rppd w=4u l=15.16u
xr4 t4 t3 vss rppd w=4u l=15.16u
xr5 t5 t4 vss rppd w=4u l=15.16u
xr6 t6 t5 vss rppd w=4u l=15.16u
xr7 t7 t6 vss rppd w=4u l=15.16u
xr8 t8 t7 vss rppd w=4u l=15.16u
xr9 t9 t8 vss rppd w=4u l=15.16u
xr10 t10 t9 vss rppd w=4u l=15.16u
xr11 t11 t10 vss rppd w=4u l=15.16u
xr12 t12 t11 vss rppd w=4u l=15.16u
xr13 t13 t12 vss rppd w=4u l=15.16u
xr14 t14 t13 vss rppd w=4u l=15.16u
xr15 t15 t14 vss rppd w=4u l=15.16u
xr16 t16 t15 vss rppd w=4u l=15.16u
xr17 t17 t16 vss rppd w=4u l=15.16u
xr18 t18 t17 vss rppd w=4u l=15.16u
xr19 t19 t18 vss rppd w=4u l=15.16u
xr20 t20 t19 vss rppd w=4u l=15.16u
xr21 t21 t20 vss rppd w=4u l=15.16u
xr22 t22 t21 vss rppd w=4u l=15.16u
xr23 t23 t22 vss rppd w=4u l=15.16u
xr24 t24 t23 vss rppd w=4u l=15.16u
xr25 t25 t24 vss rppd w=4u l=15.16u
xr26 t26 t25 vss rppd w=4u l=15.16u
xr27 t27 t26 vss rppd w=4u l=15.16u
xr28 t28 t27 vss rppd w=4u l=15.16u
xr29 t29 t28 vss rppd w=4u l=15.16u
xr30 t30 t29 vss rppd w=4u l=15.16u
xr31 t31 t30 vss rppd w=4u l=15.16u
xr32 t32 t31 vss rppd w=4u l=15.16u
xr33 t33 t32 vss rppd w=4u l=15.16u
xr34 t34 t33 vss rppd w=4u l=15.16u
xr35 t35 t34 vss rppd w=4u l=15.16u
xr36 t36 t35 vss rppd w=4u l=15.16u
xr37 t37 t36 vss rppd w=4u l=15.16u
xr38 t38 t37 vss rppd w=4u l=15.16u
xr39 t39 t38 vss rppd w=4u l=15.16u
xr40 t40 t39 vss rppd w=4u l=15.16u
xr41 t41 t40 vss rppd w=4u l=15.16u
xr42 t42 t41 vss rppd w=4u l=15.16u
xr43 t43 t42 vss rppd w=4u l=15.16u
xr44 t44 t43 vss rppd w=4u l=15.16u
xr45 t45 t44 vss rppd w=4u l=15.16u
xr46 t46 t45 vss rppd w=4u l=15.16u
xr47 t47 t46 vss rppd w=4u l=15.16u
xr48 t48 t47 vss rppd w=4u l=15.16u
xr49 t49 t48 vss rppd w=4u l=15.16u
xr50 t50 t49 vss rppd w=4u l=15.16u
xr51 t51 t50 vss rppd w=4u l=15.16u
xr52 t52 t51 vss rppd w=4u l=15.16u
xr53 t53 t52 vss rppd w=4u l=15.16u
xr54 t54 t53 vss rppd w=4u l=15.16u
xr55 t55 t54 vss rppd w=4u l=15.16u
xr56 t56 t55 vss rppd w=4u l=15.16u
xr57 t57 t56 vss rppd w=4u l=15.16u
xr58 t58 t57 vss rppd w=4u l=15.16u
xr59 t59 t58 vss rppd w=4u l=15.16u
xr60 t60 t59 vss rppd w=4u l=15.16u
xr61 t61 t60 vss rppd w=4u l=15.16u
xr62 t62 t61 vss rppd w=4u l=15.16u
xr63 t63 t62 vss rppd w=4u l=15.16u
xr64 vrefh t63 vss rppd w=4u l=15.16u
.ends gstring

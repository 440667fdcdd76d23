* Reference ladder, 66 rppd segments of 6.25 mV from vrefn (t0) to vrefp (t66)

.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 vss

* segments
* w=4u l=0.5u: about 50 ohm with contacts, 3.3 kohm in all (125 uA from the
* system). The middle tap then has about 0.8 kohm of source resistance, which
* returns a MUX kick of a few fF to 0.1 LSB well inside a phase.
* 4 um width keeps the segment's rsh and width mismatch near 0.1%.
xr1 vrefn t1 vss rppd w=4u l=0.5u b=0
xr2 t1 t2 vss rppd w=4u l=0.5u b=0
xr3 t2 t3 vss rppd w=4u l=0.5u b=0
xr4 t3 t4 vss rppd w=4u l=0.5u b=0
xr5 t4 t5 vss rppd w=4u l=0.5u b=0
xr6 t5 t6 vss rppd w=4u l=0.5u b=0
xr7 t6 t7 vss rppd w=4u l=0.5u b=0
xr8 t7 t8 vss rppd w=4u l=0.5u b=0
xr9 t8 t9 vss rppd w=4u l=0.5u b=0
xr10 t9 t10 vss rppd w=4u l=0.5u b=0
xr11 t10 t11 vss rppd w=4u l=0.5u b=0
xr12 t11 t12 vss rppd w=4u l=0.5u b=0
xr13 t12 t13 vss rppd w=4u l=0.5u b=0
xr14 t13 t14 vss rppd w=4u l=0.5u b=0
xr15 t14 t15 vss rppd w=4u l=0.5u b=0
xr16 t15 t16 vss rppd w=4u l=0.5u b=0
xr17 t16 t17 vss rppd w=4u l=0.5u b=0
xr18 t17 t18 vss rppd w=4u l=0.5u b=0
xr19 t18 t19 vss rppd w=4u l=0.5u b=0
xr20 t19 t20 vss rppd w=4u l=0.5u b=0
xr21 t20 t21 vss rppd w=4u l=0.5u b=0
xr22 t21 t22 vss rppd w=4u l=0.5u b=0
xr23 t22 t23 vss rppd w=4u l=0.5u b=0
xr24 t23 t24 vss rppd w=4u l=0.5u b=0
xr25 t24 t25 vss rppd w=4u l=0.5u b=0
xr26 t25 t26 vss rppd w=4u l=0.5u b=0
xr27 t26 t27 vss rppd w=4u l=0.5u b=0
xr28 t27 t28 vss rppd w=4u l=0.5u b=0
xr29 t28 t29 vss rppd w=4u l=0.5u b=0
xr30 t29 t30 vss rppd w=4u l=0.5u b=0
xr31 t30 t31 vss rppd w=4u l=0.5u b=0
xr32 t31 t32 vss rppd w=4u l=0.5u b=0
xr33 t32 t33 vss rppd w=4u l=0.5u b=0
xr34 t33 t34 vss rppd w=4u l=0.5u b=0
xr35 t34 t35 vss rppd w=4u l=0.5u b=0
xr36 t35 t36 vss rppd w=4u l=0.5u b=0
xr37 t36 t37 vss rppd w=4u l=0.5u b=0
xr38 t37 t38 vss rppd w=4u l=0.5u b=0
xr39 t38 t39 vss rppd w=4u l=0.5u b=0
xr40 t39 t40 vss rppd w=4u l=0.5u b=0
xr41 t40 t41 vss rppd w=4u l=0.5u b=0
xr42 t41 t42 vss rppd w=4u l=0.5u b=0
xr43 t42 t43 vss rppd w=4u l=0.5u b=0
xr44 t43 t44 vss rppd w=4u l=0.5u b=0
xr45 t44 t45 vss rppd w=4u l=0.5u b=0
xr46 t45 t46 vss rppd w=4u l=0.5u b=0
xr47 t46 t47 vss rppd w=4u l=0.5u b=0
xr48 t47 t48 vss rppd w=4u l=0.5u b=0
xr49 t48 t49 vss rppd w=4u l=0.5u b=0
xr50 t49 t50 vss rppd w=4u l=0.5u b=0
xr51 t50 t51 vss rppd w=4u l=0.5u b=0
xr52 t51 t52 vss rppd w=4u l=0.5u b=0
xr53 t52 t53 vss rppd w=4u l=0.5u b=0
xr54 t53 t54 vss rppd w=4u l=0.5u b=0
xr55 t54 t55 vss rppd w=4u l=0.5u b=0
xr56 t55 t56 vss rppd w=4u l=0.5u b=0
xr57 t56 t57 vss rppd w=4u l=0.5u b=0
xr58 t57 t58 vss rppd w=4u l=0.5u b=0
xr59 t58 t59 vss rppd w=4u l=0.5u b=0
xr60 t59 t60 vss rppd w=4u l=0.5u b=0
xr61 t60 t61 vss rppd w=4u l=0.5u b=0
xr62 t61 t62 vss rppd w=4u l=0.5u b=0
xr63 t62 t63 vss rppd w=4u l=0.5u b=0
xr64 t63 t64 vss rppd w=4u l=0.5u b=0
xr65 t64 t65 vss rppd w=4u l=0.5u b=0
xr66 t65 vrefp vss rppd w=4u l=0.5u b=0

* tap wiring, estimates: 12 fF of wire and switch junctions a tap
xcw1 t1 vss cparasitic c=12f
xcw2 t2 vss cparasitic c=12f
xcw3 t3 vss cparasitic c=12f
xcw4 t4 vss cparasitic c=12f
xcw5 t5 vss cparasitic c=12f
xcw6 t6 vss cparasitic c=12f
xcw7 t7 vss cparasitic c=12f
xcw8 t8 vss cparasitic c=12f
xcw9 t9 vss cparasitic c=12f
xcw10 t10 vss cparasitic c=12f
xcw11 t11 vss cparasitic c=12f
xcw12 t12 vss cparasitic c=12f
xcw13 t13 vss cparasitic c=12f
xcw14 t14 vss cparasitic c=12f
xcw15 t15 vss cparasitic c=12f
xcw16 t16 vss cparasitic c=12f
xcw17 t17 vss cparasitic c=12f
xcw18 t18 vss cparasitic c=12f
xcw19 t19 vss cparasitic c=12f
xcw20 t20 vss cparasitic c=12f
xcw21 t21 vss cparasitic c=12f
xcw22 t22 vss cparasitic c=12f
xcw23 t23 vss cparasitic c=12f
xcw24 t24 vss cparasitic c=12f
xcw25 t25 vss cparasitic c=12f
xcw26 t26 vss cparasitic c=12f
xcw27 t27 vss cparasitic c=12f
xcw28 t28 vss cparasitic c=12f
xcw29 t29 vss cparasitic c=12f
xcw30 t30 vss cparasitic c=12f
xcw31 t31 vss cparasitic c=12f
xcw32 t32 vss cparasitic c=12f
xcw33 t33 vss cparasitic c=12f
xcw34 t34 vss cparasitic c=12f
xcw35 t35 vss cparasitic c=12f
xcw36 t36 vss cparasitic c=12f
xcw37 t37 vss cparasitic c=12f
xcw38 t38 vss cparasitic c=12f
xcw39 t39 vss cparasitic c=12f
xcw40 t40 vss cparasitic c=12f
xcw41 t41 vss cparasitic c=12f
xcw42 t42 vss cparasitic c=12f
xcw43 t43 vss cparasitic c=12f
xcw44 t44 vss cparasitic c=12f
xcw45 t45 vss cparasitic c=12f
xcw46 t46 vss cparasitic c=12f
xcw47 t47 vss cparasitic c=12f
xcw48 t48 vss cparasitic c=12f
xcw49 t49 vss cparasitic c=12f
xcw50 t50 vss cparasitic c=12f
xcw51 t51 vss cparasitic c=12f
xcw52 t52 vss cparasitic c=12f
xcw53 t53 vss cparasitic c=12f
xcw54 t54 vss cparasitic c=12f
xcw55 t55 vss cparasitic c=12f
xcw56 t56 vss cparasitic c=12f
xcw57 t57 vss cparasitic c=12f
xcw58 t58 vss cparasitic c=12f
xcw59 t59 vss cparasitic c=12f
xcw60 t60 vss cparasitic c=12f
xcw61 t61 vss cparasitic c=12f
xcw62 t62 vss cparasitic c=12f
xcw63 t63 vss cparasitic c=12f
xcw64 t64 vss cparasitic c=12f
xcw65 t65 vss cparasitic c=12f

.ends ladder

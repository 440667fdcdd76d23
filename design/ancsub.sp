* Ancsub top level: T/H, followers, swap, ladder, 3 coarse and 20 fine slices, clocks

.subckt ancsub vinp vinn vrefp vrefn clk4x ibias cal
+ trim_c0_0 trim_c0_1 trim_c0_2 trim_c0_3 trim_c0_4 trim_c0_5
+ trim_c1_0 trim_c1_1 trim_c1_2 trim_c1_3 trim_c1_4 trim_c1_5
+ trim_c2_0 trim_c2_1 trim_c2_2 trim_c2_3 trim_c2_4 trim_c2_5
+ trim_f0_0 trim_f0_1 trim_f0_2 trim_f0_3 trim_f0_4 trim_f0_5
+ trim_f1_0 trim_f1_1 trim_f1_2 trim_f1_3 trim_f1_4 trim_f1_5
+ trim_f2_0 trim_f2_1 trim_f2_2 trim_f2_3 trim_f2_4 trim_f2_5
+ trim_f3_0 trim_f3_1 trim_f3_2 trim_f3_3 trim_f3_4 trim_f3_5
+ trim_f4_0 trim_f4_1 trim_f4_2 trim_f4_3 trim_f4_4 trim_f4_5
+ trim_f5_0 trim_f5_1 trim_f5_2 trim_f5_3 trim_f5_4 trim_f5_5
+ trim_f6_0 trim_f6_1 trim_f6_2 trim_f6_3 trim_f6_4 trim_f6_5
+ trim_f7_0 trim_f7_1 trim_f7_2 trim_f7_3 trim_f7_4 trim_f7_5
+ trim_f8_0 trim_f8_1 trim_f8_2 trim_f8_3 trim_f8_4 trim_f8_5
+ trim_f9_0 trim_f9_1 trim_f9_2 trim_f9_3 trim_f9_4 trim_f9_5
+ trim_f10_0 trim_f10_1 trim_f10_2 trim_f10_3 trim_f10_4 trim_f10_5
+ trim_f11_0 trim_f11_1 trim_f11_2 trim_f11_3 trim_f11_4 trim_f11_5
+ trim_f12_0 trim_f12_1 trim_f12_2 trim_f12_3 trim_f12_4 trim_f12_5
+ trim_f13_0 trim_f13_1 trim_f13_2 trim_f13_3 trim_f13_4 trim_f13_5
+ trim_f14_0 trim_f14_1 trim_f14_2 trim_f14_3 trim_f14_4 trim_f14_5
+ trim_f15_0 trim_f15_1 trim_f15_2 trim_f15_3 trim_f15_4 trim_f15_5
+ trim_f16_0 trim_f16_1 trim_f16_2 trim_f16_3 trim_f16_4 trim_f16_5
+ trim_f17_0 trim_f17_1 trim_f17_2 trim_f17_3 trim_f17_4 trim_f17_5
+ trim_f18_0 trim_f18_1 trim_f18_2 trim_f18_3 trim_f18_4 trim_f18_5
+ trim_f19_0 trim_f19_1 trim_f19_2 trim_f19_3 trim_f19_4 trim_f19_5
+ c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19
+ ckd vdda vddd vss

* bias, clocks and MUX selects; the coarse MUXes take their own driver with
* b held low, so they switch only between their pair and VRCM
xbias ibias vbn vbp vdda vss bias
xclock clk4x cal p1 p2 p3 p4 ckc ckf swen ckd vddd vss clockgen
xselfine c0 c2 cal sel0 sel1 selc vdda vss muxdrive
xselcoarse vdda vss cal csel0 csel1 cselc vdda vss muxdrive

* sampling and signal lines
xth vinp vinn holdp holdn p1 cal vdda vss th
xfollowp holdp linep vbp vdda vss follower m=16
xfollown holdn linen vbp vdda vss follower m=16
xswap linep linen finep finen c1 swen cal vdda vss swap

* ladder, t0 = vrefn, t33 = VRCM, t66 = vrefp
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 vss ladder

* wire loads, estimates: signal lines across the slice banks, bias and control lines
xcwlinep linep vss cparasitic c=40f
xcwlinen linen vss cparasitic c=40f
xcwfinep finep vss cparasitic c=120f
xcwfinen finen vss cparasitic c=120f
xcwvbn vbn vss cparasitic c=200f
xcwvbp vbp vss cparasitic c=100f
xcwc0 c0 vss cparasitic c=20f
xcwc2 c2 vss cparasitic c=20f

* coarse slices at -16, 0 and +16 LSB, straight from the followers; each MUX has
* its fixed pair and the VRCM state
xmuxc0 t17 t49 t17 t49 t33 csel0 csel1 cselc mc0p mc0n vdda vss refmux
xrefc0p mc0p rc0p vbp vdda vss follower m=1
xrefc0n mc0n rc0n vbp vdda vss follower m=1
xslicec0 linep linen rc0p rc0n p1 ckc trim_c0_0 trim_c0_1 trim_c0_2 trim_c0_3 trim_c0_4 trim_c0_5 c0 vbn vdda vss slice

xmuxc1 t33 t33 t33 t33 t33 csel0 csel1 cselc mc1p mc1n vdda vss refmux
xrefc1p mc1p rc1p vbp vdda vss follower m=1
xrefc1n mc1n rc1n vbp vdda vss follower m=1
xslicec1 linep linen rc1p rc1n p1 ckc trim_c1_0 trim_c1_1 trim_c1_2 trim_c1_3 trim_c1_4 trim_c1_5 c1 vbn vdda vss slice

xmuxc2 t49 t17 t49 t17 t33 csel0 csel1 cselc mc2p mc2n vdda vss refmux
xrefc2p mc2p rc2p vbp vdda vss follower m=1
xrefc2n mc2n rc2n vbp vdda vss follower m=1
xslicec2 linep linen rc2p rc2n p1 ckc trim_c2_0 trim_c2_1 trim_c2_2 trim_c2_3 trim_c2_4 trim_c2_5 c2 vbn vdda vss slice

* fine slices: slice k compares the folded input with k - 2 LSB (tap pair 0)
* or k + 14 LSB (tap pair 1, when b = c2 or not c0)
xmuxf0 t31 t35 t47 t19 t33 sel0 sel1 selc mf0p mf0n vdda vss refmux
xreff0p mf0p rf0p vbp vdda vss follower m=1
xreff0n mf0n rf0n vbp vdda vss follower m=1
xslicef0 finep finen rf0p rf0n p2 ckf trim_f0_0 trim_f0_1 trim_f0_2 trim_f0_3 trim_f0_4 trim_f0_5 f0 vbn vdda vss slice

xmuxf1 t32 t34 t48 t18 t33 sel0 sel1 selc mf1p mf1n vdda vss refmux
xreff1p mf1p rf1p vbp vdda vss follower m=1
xreff1n mf1n rf1n vbp vdda vss follower m=1
xslicef1 finep finen rf1p rf1n p2 ckf trim_f1_0 trim_f1_1 trim_f1_2 trim_f1_3 trim_f1_4 trim_f1_5 f1 vbn vdda vss slice

xmuxf2 t33 t33 t49 t17 t33 sel0 sel1 selc mf2p mf2n vdda vss refmux
xreff2p mf2p rf2p vbp vdda vss follower m=1
xreff2n mf2n rf2n vbp vdda vss follower m=1
xslicef2 finep finen rf2p rf2n p2 ckf trim_f2_0 trim_f2_1 trim_f2_2 trim_f2_3 trim_f2_4 trim_f2_5 f2 vbn vdda vss slice

xmuxf3 t34 t32 t50 t16 t33 sel0 sel1 selc mf3p mf3n vdda vss refmux
xreff3p mf3p rf3p vbp vdda vss follower m=1
xreff3n mf3n rf3n vbp vdda vss follower m=1
xslicef3 finep finen rf3p rf3n p2 ckf trim_f3_0 trim_f3_1 trim_f3_2 trim_f3_3 trim_f3_4 trim_f3_5 f3 vbn vdda vss slice

xmuxf4 t35 t31 t51 t15 t33 sel0 sel1 selc mf4p mf4n vdda vss refmux
xreff4p mf4p rf4p vbp vdda vss follower m=1
xreff4n mf4n rf4n vbp vdda vss follower m=1
xslicef4 finep finen rf4p rf4n p2 ckf trim_f4_0 trim_f4_1 trim_f4_2 trim_f4_3 trim_f4_4 trim_f4_5 f4 vbn vdda vss slice

xmuxf5 t36 t30 t52 t14 t33 sel0 sel1 selc mf5p mf5n vdda vss refmux
xreff5p mf5p rf5p vbp vdda vss follower m=1
xreff5n mf5n rf5n vbp vdda vss follower m=1
xslicef5 finep finen rf5p rf5n p2 ckf trim_f5_0 trim_f5_1 trim_f5_2 trim_f5_3 trim_f5_4 trim_f5_5 f5 vbn vdda vss slice

xmuxf6 t37 t29 t53 t13 t33 sel0 sel1 selc mf6p mf6n vdda vss refmux
xreff6p mf6p rf6p vbp vdda vss follower m=1
xreff6n mf6n rf6n vbp vdda vss follower m=1
xslicef6 finep finen rf6p rf6n p2 ckf trim_f6_0 trim_f6_1 trim_f6_2 trim_f6_3 trim_f6_4 trim_f6_5 f6 vbn vdda vss slice

xmuxf7 t38 t28 t54 t12 t33 sel0 sel1 selc mf7p mf7n vdda vss refmux
xreff7p mf7p rf7p vbp vdda vss follower m=1
xreff7n mf7n rf7n vbp vdda vss follower m=1
xslicef7 finep finen rf7p rf7n p2 ckf trim_f7_0 trim_f7_1 trim_f7_2 trim_f7_3 trim_f7_4 trim_f7_5 f7 vbn vdda vss slice

xmuxf8 t39 t27 t55 t11 t33 sel0 sel1 selc mf8p mf8n vdda vss refmux
xreff8p mf8p rf8p vbp vdda vss follower m=1
xreff8n mf8n rf8n vbp vdda vss follower m=1
xslicef8 finep finen rf8p rf8n p2 ckf trim_f8_0 trim_f8_1 trim_f8_2 trim_f8_3 trim_f8_4 trim_f8_5 f8 vbn vdda vss slice

xmuxf9 t40 t26 t56 t10 t33 sel0 sel1 selc mf9p mf9n vdda vss refmux
xreff9p mf9p rf9p vbp vdda vss follower m=1
xreff9n mf9n rf9n vbp vdda vss follower m=1
xslicef9 finep finen rf9p rf9n p2 ckf trim_f9_0 trim_f9_1 trim_f9_2 trim_f9_3 trim_f9_4 trim_f9_5 f9 vbn vdda vss slice

xmuxf10 t41 t25 t57 t9 t33 sel0 sel1 selc mf10p mf10n vdda vss refmux
xreff10p mf10p rf10p vbp vdda vss follower m=1
xreff10n mf10n rf10n vbp vdda vss follower m=1
xslicef10 finep finen rf10p rf10n p2 ckf trim_f10_0 trim_f10_1 trim_f10_2 trim_f10_3 trim_f10_4 trim_f10_5 f10 vbn vdda vss slice

xmuxf11 t42 t24 t58 t8 t33 sel0 sel1 selc mf11p mf11n vdda vss refmux
xreff11p mf11p rf11p vbp vdda vss follower m=1
xreff11n mf11n rf11n vbp vdda vss follower m=1
xslicef11 finep finen rf11p rf11n p2 ckf trim_f11_0 trim_f11_1 trim_f11_2 trim_f11_3 trim_f11_4 trim_f11_5 f11 vbn vdda vss slice

xmuxf12 t43 t23 t59 t7 t33 sel0 sel1 selc mf12p mf12n vdda vss refmux
xreff12p mf12p rf12p vbp vdda vss follower m=1
xreff12n mf12n rf12n vbp vdda vss follower m=1
xslicef12 finep finen rf12p rf12n p2 ckf trim_f12_0 trim_f12_1 trim_f12_2 trim_f12_3 trim_f12_4 trim_f12_5 f12 vbn vdda vss slice

xmuxf13 t44 t22 t60 t6 t33 sel0 sel1 selc mf13p mf13n vdda vss refmux
xreff13p mf13p rf13p vbp vdda vss follower m=1
xreff13n mf13n rf13n vbp vdda vss follower m=1
xslicef13 finep finen rf13p rf13n p2 ckf trim_f13_0 trim_f13_1 trim_f13_2 trim_f13_3 trim_f13_4 trim_f13_5 f13 vbn vdda vss slice

xmuxf14 t45 t21 t61 t5 t33 sel0 sel1 selc mf14p mf14n vdda vss refmux
xreff14p mf14p rf14p vbp vdda vss follower m=1
xreff14n mf14n rf14n vbp vdda vss follower m=1
xslicef14 finep finen rf14p rf14n p2 ckf trim_f14_0 trim_f14_1 trim_f14_2 trim_f14_3 trim_f14_4 trim_f14_5 f14 vbn vdda vss slice

xmuxf15 t46 t20 t62 t4 t33 sel0 sel1 selc mf15p mf15n vdda vss refmux
xreff15p mf15p rf15p vbp vdda vss follower m=1
xreff15n mf15n rf15n vbp vdda vss follower m=1
xslicef15 finep finen rf15p rf15n p2 ckf trim_f15_0 trim_f15_1 trim_f15_2 trim_f15_3 trim_f15_4 trim_f15_5 f15 vbn vdda vss slice

xmuxf16 t47 t19 t63 t3 t33 sel0 sel1 selc mf16p mf16n vdda vss refmux
xreff16p mf16p rf16p vbp vdda vss follower m=1
xreff16n mf16n rf16n vbp vdda vss follower m=1
xslicef16 finep finen rf16p rf16n p2 ckf trim_f16_0 trim_f16_1 trim_f16_2 trim_f16_3 trim_f16_4 trim_f16_5 f16 vbn vdda vss slice

xmuxf17 t48 t18 t64 t2 t33 sel0 sel1 selc mf17p mf17n vdda vss refmux
xreff17p mf17p rf17p vbp vdda vss follower m=1
xreff17n mf17n rf17n vbp vdda vss follower m=1
xslicef17 finep finen rf17p rf17n p2 ckf trim_f17_0 trim_f17_1 trim_f17_2 trim_f17_3 trim_f17_4 trim_f17_5 f17 vbn vdda vss slice

xmuxf18 t49 t17 t65 t1 t33 sel0 sel1 selc mf18p mf18n vdda vss refmux
xreff18p mf18p rf18p vbp vdda vss follower m=1
xreff18n mf18n rf18n vbp vdda vss follower m=1
xslicef18 finep finen rf18p rf18n p2 ckf trim_f18_0 trim_f18_1 trim_f18_2 trim_f18_3 trim_f18_4 trim_f18_5 f18 vbn vdda vss slice

xmuxf19 t50 t16 vrefp vrefn t33 sel0 sel1 selc mf19p mf19n vdda vss refmux
xreff19p mf19p rf19p vbp vdda vss follower m=1
xreff19n mf19n rf19n vbp vdda vss follower m=1
xslicef19 finep finen rf19p rf19n p2 ckf trim_f19_0 trim_f19_1 trim_f19_2 trim_f19_3 trim_f19_4 trim_f19_5 f19 vbn vdda vss slice

.ends ancsub

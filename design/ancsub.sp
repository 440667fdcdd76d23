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

* bias, clocks, swap enable and MUX selects; the coarse MUXes take their own
* driver with b held low, so they switch only between their pair and VRCM
xbias ibias vbn vbp vdda vss bias
xclock clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vbd vddd vss clockgen
xswen lc0p lc0n lc1p lc1n lc2p lc2n p1 cal swen vdda vss swenable
xselfine c0 c2 cal sel0 sel0b sel1 sel1b selc selcb vdda vss muxdrive
xselcoarse vdda vss cal csel0 csel0b csel1 csel1b cselc cselcb vdda vss muxdrive

* sampling and signal lines
xth vinp vinn holdp holdn p1t cal t33 vdda vss th
xfollowp holdp linep vbp vdda vss follower m=16
xfollown holdn linen vbp vdda vss follower m=16
xswap linep linen finep finen c1 swen p1 cal vdda vss swap

* ladder, t0 = vrefn, t33 = VRCM, t66 = vrefp
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 vss ladder

* One reference follower a tap, of the signal followers' cell and density, so
* the MUXes switch settled low-impedance nodes and never wait for a follower.
xtap0 vrefn r0 vbp vdda vss follower m=1
xtap1 t1 r1 vbp vdda vss follower m=1
xtap2 t2 r2 vbp vdda vss follower m=1
xtap3 t3 r3 vbp vdda vss follower m=1
xtap4 t4 r4 vbp vdda vss follower m=1
xtap5 t5 r5 vbp vdda vss follower m=1
xtap6 t6 r6 vbp vdda vss follower m=1
xtap7 t7 r7 vbp vdda vss follower m=1
xtap8 t8 r8 vbp vdda vss follower m=1
xtap9 t9 r9 vbp vdda vss follower m=1
xtap10 t10 r10 vbp vdda vss follower m=1
xtap11 t11 r11 vbp vdda vss follower m=1
xtap12 t12 r12 vbp vdda vss follower m=1
xtap13 t13 r13 vbp vdda vss follower m=1
xtap14 t14 r14 vbp vdda vss follower m=1
xtap15 t15 r15 vbp vdda vss follower m=1
xtap16 t16 r16 vbp vdda vss follower m=1
xtap17 t17 r17 vbp vdda vss follower m=1
xtap18 t18 r18 vbp vdda vss follower m=1
xtap19 t19 r19 vbp vdda vss follower m=1
xtap20 t20 r20 vbp vdda vss follower m=1
xtap21 t21 r21 vbp vdda vss follower m=1
xtap22 t22 r22 vbp vdda vss follower m=1
xtap23 t23 r23 vbp vdda vss follower m=1
xtap24 t24 r24 vbp vdda vss follower m=1
xtap25 t25 r25 vbp vdda vss follower m=1
xtap26 t26 r26 vbp vdda vss follower m=1
xtap27 t27 r27 vbp vdda vss follower m=1
xtap28 t28 r28 vbp vdda vss follower m=1
xtap29 t29 r29 vbp vdda vss follower m=1
xtap30 t30 r30 vbp vdda vss follower m=1
xtap31 t31 r31 vbp vdda vss follower m=1
xtap32 t32 r32 vbp vdda vss follower m=1
xtap33 t33 r33 vbp vdda vss follower m=1
xtap34 t34 r34 vbp vdda vss follower m=1
xtap35 t35 r35 vbp vdda vss follower m=1
xtap36 t36 r36 vbp vdda vss follower m=1
xtap37 t37 r37 vbp vdda vss follower m=1
xtap38 t38 r38 vbp vdda vss follower m=1
xtap39 t39 r39 vbp vdda vss follower m=1
xtap40 t40 r40 vbp vdda vss follower m=1
xtap41 t41 r41 vbp vdda vss follower m=1
xtap42 t42 r42 vbp vdda vss follower m=1
xtap43 t43 r43 vbp vdda vss follower m=1
xtap44 t44 r44 vbp vdda vss follower m=1
xtap45 t45 r45 vbp vdda vss follower m=1
xtap46 t46 r46 vbp vdda vss follower m=1
xtap47 t47 r47 vbp vdda vss follower m=1
xtap48 t48 r48 vbp vdda vss follower m=1
xtap49 t49 r49 vbp vdda vss follower m=1
xtap50 t50 r50 vbp vdda vss follower m=1
xtap51 t51 r51 vbp vdda vss follower m=1
xtap52 t52 r52 vbp vdda vss follower m=1
xtap53 t53 r53 vbp vdda vss follower m=1
xtap54 t54 r54 vbp vdda vss follower m=1
xtap55 t55 r55 vbp vdda vss follower m=1
xtap56 t56 r56 vbp vdda vss follower m=1
xtap57 t57 r57 vbp vdda vss follower m=1
xtap58 t58 r58 vbp vdda vss follower m=1
xtap59 t59 r59 vbp vdda vss follower m=1
xtap60 t60 r60 vbp vdda vss follower m=1
xtap61 t61 r61 vbp vdda vss follower m=1
xtap62 t62 r62 vbp vdda vss follower m=1
xtap63 t63 r63 vbp vdda vss follower m=1
xtap64 t64 r64 vbp vdda vss follower m=1
xtap65 t65 r65 vbp vdda vss follower m=1
xtap66 vrefp r66 vbp vdda vss follower m=1

* wire loads, estimates: signal lines across the slice banks, tap lines across
* the MUXes, bias and control lines
xcwlinep linep vss cparasitic c=40f
xcwlinen linen vss cparasitic c=40f
xcwfinep finep vss cparasitic c=120f
xcwfinen finen vss cparasitic c=120f
xcwvbn vbn vss cparasitic c=200f
xcwvbp vbp vss cparasitic c=100f
xcwc0 c0 vss cparasitic c=20f
xcwc1 c1 vss cparasitic c=20f
xcwc2 c2 vss cparasitic c=20f
xcwrstc rstc vss cparasitic c=20f
xcwr0 r0 vss cparasitic c=20f
xcwr1 r1 vss cparasitic c=20f
xcwr2 r2 vss cparasitic c=20f
xcwr3 r3 vss cparasitic c=20f
xcwr4 r4 vss cparasitic c=20f
xcwr5 r5 vss cparasitic c=20f
xcwr6 r6 vss cparasitic c=20f
xcwr7 r7 vss cparasitic c=20f
xcwr8 r8 vss cparasitic c=20f
xcwr9 r9 vss cparasitic c=20f
xcwr10 r10 vss cparasitic c=20f
xcwr11 r11 vss cparasitic c=20f
xcwr12 r12 vss cparasitic c=20f
xcwr13 r13 vss cparasitic c=20f
xcwr14 r14 vss cparasitic c=20f
xcwr15 r15 vss cparasitic c=20f
xcwr16 r16 vss cparasitic c=20f
xcwr17 r17 vss cparasitic c=20f
xcwr18 r18 vss cparasitic c=20f
xcwr19 r19 vss cparasitic c=20f
xcwr20 r20 vss cparasitic c=20f
xcwr21 r21 vss cparasitic c=20f
xcwr22 r22 vss cparasitic c=20f
xcwr23 r23 vss cparasitic c=20f
xcwr24 r24 vss cparasitic c=20f
xcwr25 r25 vss cparasitic c=20f
xcwr26 r26 vss cparasitic c=20f
xcwr27 r27 vss cparasitic c=20f
xcwr28 r28 vss cparasitic c=20f
xcwr29 r29 vss cparasitic c=20f
xcwr30 r30 vss cparasitic c=20f
xcwr31 r31 vss cparasitic c=20f
xcwr32 r32 vss cparasitic c=20f
xcwr33 r33 vss cparasitic c=20f
xcwr34 r34 vss cparasitic c=20f
xcwr35 r35 vss cparasitic c=20f
xcwr36 r36 vss cparasitic c=20f
xcwr37 r37 vss cparasitic c=20f
xcwr38 r38 vss cparasitic c=20f
xcwr39 r39 vss cparasitic c=20f
xcwr40 r40 vss cparasitic c=20f
xcwr41 r41 vss cparasitic c=20f
xcwr42 r42 vss cparasitic c=20f
xcwr43 r43 vss cparasitic c=20f
xcwr44 r44 vss cparasitic c=20f
xcwr45 r45 vss cparasitic c=20f
xcwr46 r46 vss cparasitic c=20f
xcwr47 r47 vss cparasitic c=20f
xcwr48 r48 vss cparasitic c=20f
xcwr49 r49 vss cparasitic c=20f
xcwr50 r50 vss cparasitic c=20f
xcwr51 r51 vss cparasitic c=20f
xcwr52 r52 vss cparasitic c=20f
xcwr53 r53 vss cparasitic c=20f
xcwr54 r54 vss cparasitic c=20f
xcwr55 r55 vss cparasitic c=20f
xcwr56 r56 vss cparasitic c=20f
xcwr57 r57 vss cparasitic c=20f
xcwr58 r58 vss cparasitic c=20f
xcwr59 r59 vss cparasitic c=20f
xcwr60 r60 vss cparasitic c=20f
xcwr61 r61 vss cparasitic c=20f
xcwr62 r62 vss cparasitic c=20f
xcwr63 r63 vss cparasitic c=20f
xcwr64 r64 vss cparasitic c=20f
xcwr65 r65 vss cparasitic c=20f
xcwr66 r66 vss cparasitic c=20f

* coarse slices at -16, 0 and +16 LSB, straight from the followers; each MUX has
* its fixed pair and the VRCM state
xmuxc0 r17 r49 r17 r49 r33 csel0 csel0b csel1 csel1b cselc cselcb rc0p rc0n vdda vss refmux
xslicec0 linep linen rc0p rc0n rstc ckc trim_c0_0 trim_c0_1 trim_c0_2 trim_c0_3 trim_c0_4 trim_c0_5 cal c0 lc0p lc0n vbn vdda vss slice coarse=1

xmuxc1 r33 r33 r33 r33 r33 csel0 csel0b csel1 csel1b cselc cselcb rc1p rc1n vdda vss refmux
xslicec1 linep linen rc1p rc1n rstc ckc trim_c1_0 trim_c1_1 trim_c1_2 trim_c1_3 trim_c1_4 trim_c1_5 cal c1 lc1p lc1n vbn vdda vss slice coarse=1

xmuxc2 r49 r17 r49 r17 r33 csel0 csel0b csel1 csel1b cselc cselcb rc2p rc2n vdda vss refmux
xslicec2 linep linen rc2p rc2n rstc ckc trim_c2_0 trim_c2_1 trim_c2_2 trim_c2_3 trim_c2_4 trim_c2_5 cal c2 lc2p lc2n vbn vdda vss slice coarse=1

* fine slices: slice k compares the folded input with k - 2 LSB (tap pair 0)
* or k + 14 LSB (tap pair 1, when b = c2 or not c0)
xmuxf0 r31 r35 r47 r19 r33 sel0 sel0b sel1 sel1b selc selcb rf0p rf0n vdda vss refmux
xslicef0 finep finen rf0p rf0n rstf ckf trim_f0_0 trim_f0_1 trim_f0_2 trim_f0_3 trim_f0_4 trim_f0_5 cal f0 lf0p lf0n vbn vdda vss slice

xmuxf1 r32 r34 r48 r18 r33 sel0 sel0b sel1 sel1b selc selcb rf1p rf1n vdda vss refmux
xslicef1 finep finen rf1p rf1n rstf ckf trim_f1_0 trim_f1_1 trim_f1_2 trim_f1_3 trim_f1_4 trim_f1_5 cal f1 lf1p lf1n vbn vdda vss slice

xmuxf2 r33 r33 r49 r17 r33 sel0 sel0b sel1 sel1b selc selcb rf2p rf2n vdda vss refmux
xslicef2 finep finen rf2p rf2n rstf ckf trim_f2_0 trim_f2_1 trim_f2_2 trim_f2_3 trim_f2_4 trim_f2_5 cal f2 lf2p lf2n vbn vdda vss slice

xmuxf3 r34 r32 r50 r16 r33 sel0 sel0b sel1 sel1b selc selcb rf3p rf3n vdda vss refmux
xslicef3 finep finen rf3p rf3n rstf ckf trim_f3_0 trim_f3_1 trim_f3_2 trim_f3_3 trim_f3_4 trim_f3_5 cal f3 lf3p lf3n vbn vdda vss slice

xmuxf4 r35 r31 r51 r15 r33 sel0 sel0b sel1 sel1b selc selcb rf4p rf4n vdda vss refmux
xslicef4 finep finen rf4p rf4n rstf ckf trim_f4_0 trim_f4_1 trim_f4_2 trim_f4_3 trim_f4_4 trim_f4_5 cal f4 lf4p lf4n vbn vdda vss slice

xmuxf5 r36 r30 r52 r14 r33 sel0 sel0b sel1 sel1b selc selcb rf5p rf5n vdda vss refmux
xslicef5 finep finen rf5p rf5n rstf ckf trim_f5_0 trim_f5_1 trim_f5_2 trim_f5_3 trim_f5_4 trim_f5_5 cal f5 lf5p lf5n vbn vdda vss slice

xmuxf6 r37 r29 r53 r13 r33 sel0 sel0b sel1 sel1b selc selcb rf6p rf6n vdda vss refmux
xslicef6 finep finen rf6p rf6n rstf ckf trim_f6_0 trim_f6_1 trim_f6_2 trim_f6_3 trim_f6_4 trim_f6_5 cal f6 lf6p lf6n vbn vdda vss slice

xmuxf7 r38 r28 r54 r12 r33 sel0 sel0b sel1 sel1b selc selcb rf7p rf7n vdda vss refmux
xslicef7 finep finen rf7p rf7n rstf ckf trim_f7_0 trim_f7_1 trim_f7_2 trim_f7_3 trim_f7_4 trim_f7_5 cal f7 lf7p lf7n vbn vdda vss slice

xmuxf8 r39 r27 r55 r11 r33 sel0 sel0b sel1 sel1b selc selcb rf8p rf8n vdda vss refmux
xslicef8 finep finen rf8p rf8n rstf ckf trim_f8_0 trim_f8_1 trim_f8_2 trim_f8_3 trim_f8_4 trim_f8_5 cal f8 lf8p lf8n vbn vdda vss slice

xmuxf9 r40 r26 r56 r10 r33 sel0 sel0b sel1 sel1b selc selcb rf9p rf9n vdda vss refmux
xslicef9 finep finen rf9p rf9n rstf ckf trim_f9_0 trim_f9_1 trim_f9_2 trim_f9_3 trim_f9_4 trim_f9_5 cal f9 lf9p lf9n vbn vdda vss slice

xmuxf10 r41 r25 r57 r9 r33 sel0 sel0b sel1 sel1b selc selcb rf10p rf10n vdda vss refmux
xslicef10 finep finen rf10p rf10n rstf ckf trim_f10_0 trim_f10_1 trim_f10_2 trim_f10_3 trim_f10_4 trim_f10_5 cal f10 lf10p lf10n vbn vdda vss slice

xmuxf11 r42 r24 r58 r8 r33 sel0 sel0b sel1 sel1b selc selcb rf11p rf11n vdda vss refmux
xslicef11 finep finen rf11p rf11n rstf ckf trim_f11_0 trim_f11_1 trim_f11_2 trim_f11_3 trim_f11_4 trim_f11_5 cal f11 lf11p lf11n vbn vdda vss slice

xmuxf12 r43 r23 r59 r7 r33 sel0 sel0b sel1 sel1b selc selcb rf12p rf12n vdda vss refmux
xslicef12 finep finen rf12p rf12n rstf ckf trim_f12_0 trim_f12_1 trim_f12_2 trim_f12_3 trim_f12_4 trim_f12_5 cal f12 lf12p lf12n vbn vdda vss slice

xmuxf13 r44 r22 r60 r6 r33 sel0 sel0b sel1 sel1b selc selcb rf13p rf13n vdda vss refmux
xslicef13 finep finen rf13p rf13n rstf ckf trim_f13_0 trim_f13_1 trim_f13_2 trim_f13_3 trim_f13_4 trim_f13_5 cal f13 lf13p lf13n vbn vdda vss slice

xmuxf14 r45 r21 r61 r5 r33 sel0 sel0b sel1 sel1b selc selcb rf14p rf14n vdda vss refmux
xslicef14 finep finen rf14p rf14n rstf ckf trim_f14_0 trim_f14_1 trim_f14_2 trim_f14_3 trim_f14_4 trim_f14_5 cal f14 lf14p lf14n vbn vdda vss slice

xmuxf15 r46 r20 r62 r4 r33 sel0 sel0b sel1 sel1b selc selcb rf15p rf15n vdda vss refmux
xslicef15 finep finen rf15p rf15n rstf ckf trim_f15_0 trim_f15_1 trim_f15_2 trim_f15_3 trim_f15_4 trim_f15_5 cal f15 lf15p lf15n vbn vdda vss slice

xmuxf16 r47 r19 r63 r3 r33 sel0 sel0b sel1 sel1b selc selcb rf16p rf16n vdda vss refmux
xslicef16 finep finen rf16p rf16n rstf ckf trim_f16_0 trim_f16_1 trim_f16_2 trim_f16_3 trim_f16_4 trim_f16_5 cal f16 lf16p lf16n vbn vdda vss slice

xmuxf17 r48 r18 r64 r2 r33 sel0 sel0b sel1 sel1b selc selcb rf17p rf17n vdda vss refmux
xslicef17 finep finen rf17p rf17n rstf ckf trim_f17_0 trim_f17_1 trim_f17_2 trim_f17_3 trim_f17_4 trim_f17_5 cal f17 lf17p lf17n vbn vdda vss slice

xmuxf18 r49 r17 r65 r1 r33 sel0 sel0b sel1 sel1b selc selcb rf18p rf18n vdda vss refmux
xslicef18 finep finen rf18p rf18n rstf ckf trim_f18_0 trim_f18_1 trim_f18_2 trim_f18_3 trim_f18_4 trim_f18_5 cal f18 lf18p lf18n vbn vdda vss slice

xmuxf19 r50 r16 r66 r0 r33 sel0 sel0b sel1 sel1b selc selcb rf19p rf19n vdda vss refmux
xslicef19 finep finen rf19p rf19n rstf ckf trim_f19_0 trim_f19_1 trim_f19_2 trim_f19_3 trim_f19_4 trim_f19_5 cal f19 lf19p lf19n vbn vdda vss slice

* the clock generator's delay sink takes vbn through its own low-pass; last in
* the netlist, so that every block above keeps its mismatch draw
xdelayfilter vbn vbd vss delayfilter

.ends ancsub

ref_settle: fine reference path after a change of the sub-range bit

.options method=gear reltol=1e-4 klu
.include $ROOT/design/slice.sp

* Times from p1 rising, as the whole converter makes them (hand runs of
* doc/notes/adc-fine-timing.md, schematic). The coarse SR outputs change about
* 1.78 ns after p1 rises at tt, 2.07 ns at ss_cold and 1.62 ns at ff_hot, and the
* selects follow about 0.41, 0.75 and 0.30 ns later. The fine reset (rstf) runs from
* 0.94, 1.45 and 0.99 ns to 4.06, 3.92 and 4.12 ns, and the fine latch clock
* (ckf) rises at 4.80, 4.66 and 4.85 ns. A deck sees only its corner's supply,
* so each time is picked from vdd.
.param tc = {vdd < 1.14 ? 2.07n : (vdd > 1.26 ? 1.62n : 1.78n)}
.param tsel = {vdd < 1.14 ? 0.75n : (vdd > 1.26 ? 0.30n : 0.41n)}
.param trst = {vdd < 1.14 ? 1.45n : (vdd > 1.26 ? 0.99n : 0.94n)}
.param wrst = {vdd < 1.14 ? 2.47n : (vdd > 1.26 ? 3.14n : 3.12n)}
.param tckf = {vdd < 1.14 ? 4.66n : (vdd > 1.26 ? 4.85n : 4.80n)}

* preamplifier and trim DAC of a slice whose latch is left out
.subckt preload sigp sign refp refn rst vbn vdda vss params: coarse=0
xpre sigp sign refp refn outp outn trima trimb rst vbn vdda vss preamp coarse={coarse}
xdac vss vss vss vss vss vdda vss trima trimb vbn vdda vss trimdac coarse={coarse}
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
.ends preload

* supply and bias
vdda vdda 0 {vdd}
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* ladder and one follower per tap
vrefp t66 0 0.41625
vrefn t0 0 0.00375
xladder t66 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ t65
+ 0 ladder
xf0 t0 f0 vbp vdda 0 follower m=1
xf1 t1 f1 vbp vdda 0 follower m=1
xf2 t2 f2 vbp vdda 0 follower m=1
xf3 t3 f3 vbp vdda 0 follower m=1
xf4 t4 f4 vbp vdda 0 follower m=1
xf5 t5 f5 vbp vdda 0 follower m=1
xf6 t6 f6 vbp vdda 0 follower m=1
xf7 t7 f7 vbp vdda 0 follower m=1
xf8 t8 f8 vbp vdda 0 follower m=1
xf9 t9 f9 vbp vdda 0 follower m=1
xf10 t10 f10 vbp vdda 0 follower m=1
xf11 t11 f11 vbp vdda 0 follower m=1
xf12 t12 f12 vbp vdda 0 follower m=1
xf13 t13 f13 vbp vdda 0 follower m=1
xf14 t14 f14 vbp vdda 0 follower m=1
xf15 t15 f15 vbp vdda 0 follower m=1
xf16 t16 f16 vbp vdda 0 follower m=1
xf17 t17 f17 vbp vdda 0 follower m=1
xf18 t18 f18 vbp vdda 0 follower m=1
xf19 t19 f19 vbp vdda 0 follower m=1
xf20 t20 f20 vbp vdda 0 follower m=1
xf21 t21 f21 vbp vdda 0 follower m=1
xf22 t22 f22 vbp vdda 0 follower m=1
xf23 t23 f23 vbp vdda 0 follower m=1
xf24 t24 f24 vbp vdda 0 follower m=1
xf25 t25 f25 vbp vdda 0 follower m=1
xf26 t26 f26 vbp vdda 0 follower m=1
xf27 t27 f27 vbp vdda 0 follower m=1
xf28 t28 f28 vbp vdda 0 follower m=1
xf29 t29 f29 vbp vdda 0 follower m=1
xf30 t30 f30 vbp vdda 0 follower m=1
xf31 t31 f31 vbp vdda 0 follower m=1
xf32 t32 f32 vbp vdda 0 follower m=1
xf33 t33 f33 vbp vdda 0 follower m=1
xf34 t34 f34 vbp vdda 0 follower m=1
xf35 t35 f35 vbp vdda 0 follower m=1
xf36 t36 f36 vbp vdda 0 follower m=1
xf37 t37 f37 vbp vdda 0 follower m=1
xf38 t38 f38 vbp vdda 0 follower m=1
xf39 t39 f39 vbp vdda 0 follower m=1
xf40 t40 f40 vbp vdda 0 follower m=1
xf41 t41 f41 vbp vdda 0 follower m=1
xf42 t42 f42 vbp vdda 0 follower m=1
xf43 t43 f43 vbp vdda 0 follower m=1
xf44 t44 f44 vbp vdda 0 follower m=1
xf45 t45 f45 vbp vdda 0 follower m=1
xf46 t46 f46 vbp vdda 0 follower m=1
xf47 t47 f47 vbp vdda 0 follower m=1
xf48 t48 f48 vbp vdda 0 follower m=1
xf49 t49 f49 vbp vdda 0 follower m=1
xf50 t50 f50 vbp vdda 0 follower m=1
xf51 t51 f51 vbp vdda 0 follower m=1
xf52 t52 f52 vbp vdda 0 follower m=1
xf53 t53 f53 vbp vdda 0 follower m=1
xf54 t54 f54 vbp vdda 0 follower m=1
xf55 t55 f55 vbp vdda 0 follower m=1
xf56 t56 f56 vbp vdda 0 follower m=1
xf57 t57 f57 vbp vdda 0 follower m=1
xf58 t58 f58 vbp vdda 0 follower m=1
xf59 t59 f59 vbp vdda 0 follower m=1
xf60 t60 f60 vbp vdda 0 follower m=1
xf61 t61 f61 vbp vdda 0 follower m=1
xf62 t62 f62 vbp vdda 0 follower m=1
xf63 t63 f63 vbp vdda 0 follower m=1
xf64 t64 f64 vbp vdda 0 follower m=1
xf65 t65 f65 vbp vdda 0 follower m=1
xf66 t66 f66 vbp vdda 0 follower m=1

* held input of 15.5 LSB, T/H in hold
vhp hp 0 {0.21 + 15.5 * 0.00625}
vhn hn 0 {0.21 - 15.5 * 0.00625}
rhp hp holdp 75
rhn hn holdn 75
chp holdp 0 0.8p
chn holdn 0 0.8p
xfollowp holdp finep vbp vdda 0 follower m=16
xfollown holdn finen vbp vdda 0 follower m=16

* estimates: signal lines across both banks, bias lines, coarse outputs
xcwfp finep 0 cparasitic c=160f
xcwfn finen 0 cparasitic c=160f
xcwvbn vbn 0 cparasitic c=200f
xcwvbp vbp 0 cparasitic c=100f
xcwc0 c0 0 cparasitic c=20f
xcwc2 c2 0 cparasitic c=20f

* b by period: 0, 0 to 1 by c2, 1, 1 to 0 by c2, 0 to 1 by c0, 1 to 0 by c0.
* The coarse outputs come from SR latch cells, so that c0 and c2 have their
* real edges into the select driver; set and reset lead by the latch's delay.
* Both latches start from an asserted input, which defines their state.
.param tsr = {vdd < 1.14 ? 0.28n : (vdd > 1.26 ? 0.14n : 0.19n)}
.param t2 = {tc - tsr}
vs2 s2 0 pwl(0 {vdd} {5n+t2} {vdd} {5n+t2+50p} 0 {5n+t2+1000p} 0 {5n+t2+1050p} {vdd})
vr2 r2 0 pwl(0 0 100p 0 150p {vdd} {15n+t2} {vdd} {15n+t2+50p} 0 {15n+t2+1000p} 0 {15n+t2+1050p} {vdd})
vs0 s0 0 pwl(0 0 100p 0 150p {vdd} {25n+t2} {vdd} {25n+t2+50p} 0 {25n+t2+1000p} 0 {25n+t2+1050p} {vdd})
vr0 r0 0 pwl(0 {vdd} {20n+t2} {vdd} {20n+t2+50p} 0 {20n+t2+1000p} 0 {20n+t2+1050p} {vdd})
xsr2 s2 r2 c2 c2n vdda 0 srlatch
xsr0 s0 r0 c0 c0n vdda 0 srlatch
xcwq2 c2 0 cparasitic c=10f
xcwq0 c0 0 cparasitic c=10f
vcal cal 0 0

* fine preamplifier reset (rstf) and fine latch clock (ckf, high for 2.35 ns)
vrst p2 0 pulse(0 {vdd} {trst-25p} 50p 50p {wrst} 5n)
vckf ckf 0 pulse(0 {vdd} {tckf-25p} 50p 50p 2.3n 5n)

* select drivers; the coarse one holds b low
xselfine c0 c2 cal sel0 sel0b sel1 sel1b selc selcb vdda 0 muxdrive
xselcoarse vdda 0 cal csel0 csel0b csel1 csel1b cselc cselcb vdda 0 muxdrive

* coarse MUXes at -16, 0 and +16 LSB with their preamplifiers
xmuxc0 f17 f49 f17 f49 f33 csel0 csel0b csel1 csel1b cselc cselcb rc0p rc0n vdda 0 refmux
xc0 finep finen rc0p rc0n 0 vbn vdda 0 preload coarse=1
xmuxc1 f33 f33 f33 f33 f33 csel0 csel0b csel1 csel1b cselc cselcb rc1p rc1n vdda 0 refmux
xc1 finep finen rc1p rc1n 0 vbn vdda 0 preload coarse=1
xmuxc2 f49 f17 f49 f17 f33 csel0 csel0b csel1 csel1b cselc cselcb rc2p rc2n vdda 0 refmux
xc2 finep finen rc2p rc2n 0 vbn vdda 0 preload coarse=1

* fine MUXes and slices at trim code 32: whole slices at both ends, in the
* middle and next to the input's thresholds, preamplifiers elsewhere
xmux0 f31 f35 f47 f19 f33 sel0 sel0b sel1 sel1b selc selcb rp0 rn0 vdda 0 refmux
xs0 finep finen rp0 rn0 p2 ckf 0 0 0 0 0 vdda cal q0 lp0 ln0 vbn vdda 0 slice
xmux1 f32 f34 f48 f18 f33 sel0 sel0b sel1 sel1b selc selcb rp1 rn1 vdda 0 refmux
xs1 finep finen rp1 rn1 p2 ckf 0 0 0 0 0 vdda cal q1 lp1 ln1 vbn vdda 0 slice
xmux2 f33 f33 f49 f17 f33 sel0 sel0b sel1 sel1b selc selcb rp2 rn2 vdda 0 refmux
xs2 finep finen rp2 rn2 p2 ckf 0 0 0 0 0 vdda cal q2 lp2 ln2 vbn vdda 0 slice
xmux3 f34 f32 f50 f16 f33 sel0 sel0b sel1 sel1b selc selcb rp3 rn3 vdda 0 refmux
xs3 finep finen rp3 rn3 p2 vbn vdda 0 preload
xmux4 f35 f31 f51 f15 f33 sel0 sel0b sel1 sel1b selc selcb rp4 rn4 vdda 0 refmux
xs4 finep finen rp4 rn4 p2 vbn vdda 0 preload
xmux5 f36 f30 f52 f14 f33 sel0 sel0b sel1 sel1b selc selcb rp5 rn5 vdda 0 refmux
xs5 finep finen rp5 rn5 p2 vbn vdda 0 preload
xmux6 f37 f29 f53 f13 f33 sel0 sel0b sel1 sel1b selc selcb rp6 rn6 vdda 0 refmux
xs6 finep finen rp6 rn6 p2 vbn vdda 0 preload
xmux7 f38 f28 f54 f12 f33 sel0 sel0b sel1 sel1b selc selcb rp7 rn7 vdda 0 refmux
xs7 finep finen rp7 rn7 p2 vbn vdda 0 preload
xmux8 f39 f27 f55 f11 f33 sel0 sel0b sel1 sel1b selc selcb rp8 rn8 vdda 0 refmux
xs8 finep finen rp8 rn8 p2 vbn vdda 0 preload
xmux9 f40 f26 f56 f10 f33 sel0 sel0b sel1 sel1b selc selcb rp9 rn9 vdda 0 refmux
xs9 finep finen rp9 rn9 p2 vbn vdda 0 preload
xmux10 f41 f25 f57 f9 f33 sel0 sel0b sel1 sel1b selc selcb rp10 rn10 vdda 0 refmux
xs10 finep finen rp10 rn10 p2 ckf 0 0 0 0 0 vdda cal q10 lp10 ln10 vbn vdda 0 slice
xmux11 f42 f24 f58 f8 f33 sel0 sel0b sel1 sel1b selc selcb rp11 rn11 vdda 0 refmux
xs11 finep finen rp11 rn11 p2 vbn vdda 0 preload
xmux12 f43 f23 f59 f7 f33 sel0 sel0b sel1 sel1b selc selcb rp12 rn12 vdda 0 refmux
xs12 finep finen rp12 rn12 p2 vbn vdda 0 preload
xmux13 f44 f22 f60 f6 f33 sel0 sel0b sel1 sel1b selc selcb rp13 rn13 vdda 0 refmux
xs13 finep finen rp13 rn13 p2 vbn vdda 0 preload
xmux14 f45 f21 f61 f5 f33 sel0 sel0b sel1 sel1b selc selcb rp14 rn14 vdda 0 refmux
xs14 finep finen rp14 rn14 p2 vbn vdda 0 preload
xmux15 f46 f20 f62 f4 f33 sel0 sel0b sel1 sel1b selc selcb rp15 rn15 vdda 0 refmux
xs15 finep finen rp15 rn15 p2 vbn vdda 0 preload
xmux16 f47 f19 f63 f3 f33 sel0 sel0b sel1 sel1b selc selcb rp16 rn16 vdda 0 refmux
xs16 finep finen rp16 rn16 p2 vbn vdda 0 preload
xmux17 f48 f18 f64 f2 f33 sel0 sel0b sel1 sel1b selc selcb rp17 rn17 vdda 0 refmux
xs17 finep finen rp17 rn17 p2 ckf 0 0 0 0 0 vdda cal q17 lp17 ln17 vbn vdda 0 slice
xmux18 f49 f17 f65 f1 f33 sel0 sel0b sel1 sel1b selc selcb rp18 rn18 vdda 0 refmux
xs18 finep finen rp18 rn18 p2 ckf 0 0 0 0 0 vdda cal q18 lp18 ln18 vbn vdda 0 slice
xmux19 f50 f16 f66 f0 f33 sel0 sel0b sel1 sel1b selc selcb rp19 rn19 vdda 0 refmux
xs19 finep finen rp19 rn19 p2 ckf 0 0 0 0 0 vdda cal q19 lp19 ln19 vbn vdda 0 slice

* Slices 2 and 18 once more, with ideal reference steps between the levels of
* unloaded tap followers at the time the selects switch, so that the
* preamplifier's own recovery can be told from that of the reference path
xg1 t1 g1 vbp vdda 0 follower m=1
xg17 t17 g17 vbp vdda 0 follower m=1
xg33 t33 g33 vbp vdda 0 follower m=1
xg49 t49 g49 vbp vdda 0 follower m=1
xg65 t65 g65 vbp vdda 0 follower m=1
vstep u 0 pwl(0 0 {5n+tc+tsel-50p} 0 {5n+tc+tsel+50p} 1 {15n+tc+tsel-50p} 1 {15n+tc+tsel+50p} 0
+ {20n+tc+tsel-50p} 0 {20n+tc+tsel+50p} 1 {25n+tc+tsel-50p} 1 {25n+tc+tsel+50p} 0)
bi2p ri2p 0 v = v(g33) + (v(g49) - v(g33)) * v(u)
bi2n ri2n 0 v = v(g33) + (v(g17) - v(g33)) * v(u)
bi18p ri18p 0 v = v(g49) + (v(g65) - v(g49)) * v(u)
bi18n ri18n 0 v = v(g17) + (v(g1) - v(g17)) * v(u)
xi2 finep finen ri2p ri2n p2 vbn vdda 0 preload
xi18 finep finen ri18p ri18n p2 vbn vdda 0 preload

.save v(vdda) v(c0) v(c2) v(rp0) v(rp1) v(rp2) v(rp3) v(rp4) v(rp5) v(rp6) v(rp7) v(rp8) v(rp9) v(rp10) v(rp11) v(rp12)
+ v(rp13) v(rp14) v(rp15) v(rp16) v(rp17) v(rp18) v(rp19) v(rn0) v(rn1) v(rn2) v(rn3) v(rn4) v(rn5) v(rn6) v(rn7) v(rn8)
+ v(rn9) v(rn10) v(rn11) v(rn12) v(rn13) v(rn14) v(rn15) v(rn16) v(rn17) v(rn18) v(rn19) v(xs0.outp) v(xs1.outp) v(xs2.outp) v(xs3.outp) v(xs4.outp)
+ v(xs5.outp) v(xs6.outp) v(xs7.outp) v(xs8.outp) v(xs9.outp) v(xs10.outp) v(xs11.outp) v(xs12.outp) v(xs13.outp) v(xs14.outp) v(xs15.outp) v(xs16.outp) v(xs17.outp) v(xs18.outp) v(xs19.outp) v(xs0.outn)
+ v(xs1.outn) v(xs2.outn) v(xs3.outn) v(xs4.outn) v(xs5.outn) v(xs6.outn) v(xs7.outn) v(xs8.outn) v(xs9.outn) v(xs10.outn) v(xs11.outn) v(xs12.outn) v(xs13.outn) v(xs14.outn) v(xs15.outn) v(xs16.outn)
+ v(xs17.outn) v(xs18.outn) v(xs19.outn) v(q1) v(q2) v(q17) v(q18) v(xi2.outp) v(xi2.outn) v(xi18.outp) v(xi18.outn)

.control
tran 10p 31n 0 10p
linearize

* Everything is read on the linearized 10 ps grid, 500 points a period; the
* fine latch fires at point lp of each period (480 at tt, 466 at ss_cold and
* 485 at ff_hot, as tckf above). The c edges are the first
* points past mid-supply, and each c line must cross exactly once each way.
let n = length(time)
let lp = 480
if v(vdda)[100] lt 1.14
  let lp = 466
end
if v(vdda)[100] gt 1.26
  let lp = 485
end
let half = v(vdda)[100] / 2
let later = time[1,n-1]
let high2 = v(c2) gt half
let high0 = v(c0) gt half
let moved2 = high2[1,n-1] - high2[0,n-2]
let moved0 = high0[1,n-1] - high0[0,n-2]
let edge_0 = vecmax((moved2 gt 0.5) * later)
let edge_1 = vecmax((moved2 lt -0.5) * later)
let edge_2 = vecmax((moved0 lt -0.5) * later)
let edge_3 = vecmax((moved0 gt 0.5) * later)
let crossings = (moved2 gt 0.5) + (moved2 lt -0.5) + (moved0 gt 0.5) + (moved0 lt -0.5)
let edge_errors = abs(mean(crossings) * length(crossings) - 4) + (edge_0 eq 0) + (edge_1 eq 0)
let edge_errors = edge_errors + (edge_2 eq 0) + (edge_3 eq 0)

* the changes, the periods they happen in and a period with the same b and no change
let edges = vector(4)
let edges[0] = edge_0
let edges[1] = edge_1
let edges[2] = edge_2
let edges[3] = edge_3
let period = vector(4)
let period[0] = 1
let period[1] = 3
let period[2] = 4
let period[3] = 5
let reference = vector(4)
let reference[0] = 2
let reference[1] = 0
let reference[2] = 2
let reference[3] = 0

* Reference difference at each slice's gates against the same phase of the
* reference period, up to the end of the changing period
let ref_settle_rise_mv = 0
let ref_settle_fall_mv = 0
let ref_settle_ns = 0
let ref_settle_05_ns = 0
let ref_cm_kick_mv = 0
let available_ns = 5
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let dif = v(rp$k) - v(rn$k)
  let cm = (v(rp$k) + v(rn$k)) / 2
  let j = 0
  while j < 4
    let start = floor(edges[j] / 10e-12)
    let stop = period[j] * 500 + 499
    let shift = (reference[j] - period[j]) * 500
    let rstart = start + shift
    let rstop = stop + shift
    let away = abs(dif[$&start,$&stop] - dif[$&rstart,$&rstop])
    let kick = abs(cm[$&start,$&stop] - cm[$&rstart,$&rstop])
    let after = time[$&start,$&stop] - edges[j]
    let latch = period[j] * 500 + lp
    let error_mv = 1e3 * (away[latch - start] + away[latch - start + 1]) / 2
    if j eq 0 or j eq 2
      let ref_settle_rise_mv = max(ref_settle_rise_mv, error_mv)
    else
      let ref_settle_fall_mv = max(ref_settle_fall_mv, error_mv)
    end
    let ref_settle_ns = max(ref_settle_ns, 1e9 * vecmax((away gt 1.25e-3) * after))
    let ref_settle_05_ns = max(ref_settle_05_ns, 1e9 * vecmax((away gt 0.5e-3) * after))
    let ref_cm_kick_mv = max(ref_cm_kick_mv, 1e3 * vecmax(kick))
    let available_ns = min(available_ns, 1e9 * ((latch + 0.5) * 10e-12 - edges[j]))
    let j = j + 1
  end
end
let ref_settle_mv = max(ref_settle_rise_mv, ref_settle_fall_mv)
let ref_time_margin_pct = 100 * (available_ns / ref_settle_ns - 1)

* Preamplifier outputs at the fine latch of the slices within 0.5 LSB of their
* threshold after the change (1 and 2 for b = 1, 17 and 18 for b = 0), against
* the same slice in the reference period. The input-referred figure divides by
* the slice's own output at 0.5 LSB in that period. The latches' decisions are
* read 1.1 ns after the clock.
let preamp_kick_mv = 0
let preamp_kick_lsb = 0
let decision_errors = 0
foreach k 1 2 17 18
  let out = v(xs{$k}.outp) - v(xs{$k}.outn)
  let j = 0
  while j < 4
    if ((j eq 0) or (j eq 2)) eq ($k lt 10)
      let latch = period[j] * 500 + lp
      let rlatch = reference[j] * 500 + lp
      let change = (out[latch] + out[latch + 1]) / 2
      let steady = (out[rlatch] + out[rlatch + 1]) / 2
      let preamp_kick_mv = max(preamp_kick_mv, 1e3 * abs(change - steady))
      let preamp_kick_lsb = max(preamp_kick_lsb, 0.5 * abs(change - steady) / abs(steady))
      let decided = v(q$k)[latch + 113] gt half
      let expected = v(q$k)[rlatch + 113] gt half
      let decision_errors = decision_errors + (decided ne expected)
    end
    let j = j + 1
  end
end

* the same for ideal reference steps on slices 2 and 18
let preamp_step_lsb = 0
foreach k 2 18
  let out = v(xi{$k}.outp) - v(xi{$k}.outn)
  let j = 0
  while j < 4
    if ((j eq 0) or (j eq 2)) eq ($k lt 10)
      let latch = period[j] * 500 + lp
      let rlatch = reference[j] * 500 + lp
      let change = (out[latch] + out[latch + 1]) / 2
      let steady = (out[rlatch] + out[rlatch + 1]) / 2
      let preamp_step_lsb = max(preamp_step_lsb, 0.5 * abs(change - steady) / abs(steady))
    end
    let j = j + 1
  end
end

print ref_settle_mv ref_settle_rise_mv ref_settle_fall_mv ref_settle_ns ref_settle_05_ns
print available_ns ref_time_margin_pct ref_cm_kick_mv
print preamp_kick_mv preamp_kick_lsb preamp_step_lsb decision_errors edge_errors
.endc
.end

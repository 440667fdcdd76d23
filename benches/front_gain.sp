front_gain: differential gain of the track-and-hold from DC levels

.param half_step=0.195
.options method=gear reltol=1e-4

* supply and bias
vdda vdda 0 {vdd}
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* Input levels 0, +0.39, -0.39, 0, +0.39, 0, -0.39 V differential, one a
* period, through 50 ohm. Each level is set in the previous hold phase, so
* every sample starts from a different held value.
vsp sp 0 pwl(0 0.21
+ 2.5n 0.21 2.55n {0.21+half_step}
+ 7.5n {0.21+half_step} 7.55n {0.21-half_step}
+ 12.5n {0.21-half_step} 12.55n 0.21
+ 17.5n 0.21 17.55n {0.21+half_step}
+ 22.5n {0.21+half_step} 22.55n 0.21
+ 27.5n 0.21 27.55n {0.21-half_step})
vsn sn 0 pwl(0 0.21
+ 2.5n 0.21 2.55n {0.21-half_step}
+ 7.5n {0.21-half_step} 7.55n {0.21+half_step}
+ 12.5n {0.21+half_step} 12.55n 0.21
+ 17.5n 0.21 17.55n {0.21-half_step}
+ 22.5n {0.21-half_step} 22.55n 0.21
+ 27.5n 0.21 27.55n {0.21+half_step})
rsp sp vinp 50
rsn sn vinn 50

* VRCM, the ladder midpoint through its source resistance
vmid mid 0 0.21
rmid mid vrcm 800

* phases as in th_thd, sign low only for the negative levels
vp1 p1 0 pulse(0 {vdd} 0.5n 50p 50p 1.15n 5n)
vswen swen 0 pulse(0 {vdd} 2.35n 50p 50p 3.05n 5n)
vcal cal 0 0
vsign sign 0 pwl(0 {vdd}
+ 12.15n {vdd} 12.17n 0
+ 17.15n 0 17.17n {vdd}
+ 32.15n {vdd} 32.17n 0)

xth vinp vinn holdp holdn p1 cal vrcm vdda 0 th
xfp holdp outp vbp vdda 0 follower m=16
xfn holdn outn vbp vdda 0 follower m=16
xswap outp outn finep finen sign swen p1 cal vdda 0 swap

* estimates: 3 coarse slices and wire on each follower output, 20 fine slices on each fine line
xcop outp 0 cparasitic c=95f
xcon outn 0 cparasitic c=95f
xcfp finep 0 cparasitic c=300f
xcfn finen 0 cparasitic c=300f

.save v(holdp) v(holdn) v(sp) v(sn)

.control
tran 5p 35n 0 20p

* hold differential at p2 + 0.4 ns and at p4 of periods 1 to 6
let level = 0 * vector(7)
let level[1] = 0.39
let level[2] = -0.39
let level[4] = 0.39
let level[6] = -0.39
let coarse = 0 * vector(7)
let fine = 0 * vector(7)
let common = 0 * vector(7)
let k = 1
while k < 7
  let tc = 2.15e-9 + k * 5e-9
  let tf = 4.25e-9 + k * 5e-9
  meas tran hp find v(holdp) at=$&tc
  meas tran hn find v(holdn) at=$&tc
  meas tran fp find v(holdp) at=$&tf
  meas tran fn find v(holdn) at=$&tf
  meas tran ip find v(sp) at=$&tc
  meas tran in find v(sn) at=$&tc
  if abs(ip - in - level[k]) > 1e-3
    echo "front_gain: input level of period $&k is wrong"
    quit 1
  end
  let coarse[k] = hp - hn
  let fine[k] = fp - fn
  let common[k] = (hp + hn) / 2
  let k = k + 1
end

* Every pair of periods at different levels gives one gain, both halves of
* the range and the full range, each from two different histories.
let worst = 0
compose first values 1 4 1 4 3 5
compose second values 3 5 2 6 2 6
let j = 0
while j < 6
  let a = first[j]
  let b = second[j]
  let span = level[a] - level[b]
  let gc = (coarse[a] - coarse[b]) / span
  let gf = (fine[a] - fine[b]) / span
  if abs(gc - 1) > worst
    let worst = abs(gc - 1)
  end
  if abs(gf - 1) > worst
    let worst = abs(gf - 1)
  end
  let j = j + 1
end
let gain_coarse_read = (coarse[1] + coarse[4] - coarse[2] - coarse[6]) / 1.56
let gain_fine_read = (fine[1] + fine[4] - fine[2] - fine[6]) / 1.56
let center_offset_mv = 1e3 * (coarse[3] + coarse[5]) / 2
let pedestal_full_scale_mv = 1e3 * (0.21 - (common[1] + common[4]) / 2)
let pedestal_zero_mv = 1e3 * (0.21 - (common[3] + common[5]) / 2)
let th_gain_error_pct = 100 * worst
print gain_coarse_read gain_fine_read center_offset_mv pedestal_full_scale_mv pedestal_zero_mv
print th_gain_error_pct
.endc
.end

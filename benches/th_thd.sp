th_thd: track-and-hold, signal followers and swap at 96.875 MHz

.param fin=96.875e6
.options method=gear reltol=1e-4

* supply and bias
vdda vdda 0 {vdd}
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* input, 0.8 Vpp differential through 50 ohm
vsp sp 0 sin(0.21 0.2 {fin})
vsn sn 0 sin(0.21 -0.2 {fin})
rsp sp vinp 50
rsn sn vinn 50

* VRCM, the ladder midpoint through its source resistance
vmid mid 0 0.21
rmid mid vrcm 800

* phases: p1 high 1.2 ns, swen from the coarse decision (about p2 + 0.75 ns)
* until just after the next p1 rises
vp1 p1 0 pulse(0 {vdd} 0.5n 50p 50p 1.15n 5n)
vswen swen 0 pulse(0 {vdd} 2.5n 50p 50p 3.05n 5n)
vcal cal 0 0

* sign as the coarse slice sets it, about 0.5 ns after the sampling instant
vsign sign 0 pwl(0 0
+ 2.15n 0 2.17n {vdd}
+ 7.15n {vdd} 7.17n 0
+ 12.15n 0 12.17n {vdd}
+ 17.15n {vdd} 17.17n 0
+ 22.15n 0 22.17n {vdd}
+ 27.15n {vdd} 27.17n 0
+ 32.15n 0 32.17n {vdd}
+ 37.15n {vdd} 37.17n 0
+ 42.15n 0 42.17n {vdd}
+ 47.15n {vdd} 47.17n 0
+ 52.15n 0 52.17n {vdd}
+ 62.15n {vdd} 62.17n 0
+ 67.15n 0 67.17n {vdd}
+ 72.15n {vdd} 72.17n 0
+ 77.15n 0 77.17n {vdd}
+ 82.15n {vdd} 82.17n 0
+ 87.15n 0 87.17n {vdd}
+ 92.15n {vdd} 92.17n 0
+ 97.15n 0 97.17n {vdd}
+ 102.15n {vdd} 102.17n 0
+ 107.15n 0 107.17n {vdd}
+ 112.15n {vdd} 112.17n 0
+ 117.15n 0 117.17n {vdd}
+ 122.15n {vdd} 122.17n 0
+ 127.15n 0 127.17n {vdd}
+ 132.15n {vdd} 132.17n 0
+ 137.15n 0 137.17n {vdd}
+ 142.15n {vdd} 142.17n 0
+ 147.15n 0 147.17n {vdd}
+ 152.15n {vdd} 152.17n 0
+ 157.15n 0 157.17n {vdd}
+ 162.15n {vdd} 162.17n 0
+ 167.15n 0 167.17n {vdd}
+ 172.15n {vdd} 172.17n 0
+ 177.15n 0 177.17n {vdd}
+ 182.15n {vdd} 182.17n 0
+ 187.15n 0 187.17n {vdd}
+ 192.15n {vdd} 192.17n 0
+ 197.15n 0 197.17n {vdd}
+ 202.15n {vdd} 202.17n 0
+ 207.15n 0 207.17n {vdd}
+ 212.15n {vdd} 212.17n 0
+ 222.15n 0 222.17n {vdd}
+ 227.15n {vdd} 227.17n 0
+ 232.15n 0 232.17n {vdd}
+ 237.15n {vdd} 237.17n 0
+ 242.15n 0 242.17n {vdd}
+ 247.15n {vdd} 247.17n 0
+ 252.15n 0 252.17n {vdd}
+ 257.15n {vdd} 257.17n 0
+ 262.15n 0 262.17n {vdd}
+ 267.15n {vdd} 267.17n 0
+ 272.15n 0 272.17n {vdd}
+ 277.15n {vdd} 277.17n 0
+ 282.15n 0 282.17n {vdd}
+ 287.15n {vdd} 287.17n 0
+ 292.15n 0 292.17n {vdd}
+ 297.15n {vdd} 297.17n 0
+ 302.15n 0 302.17n {vdd}
+ 307.15n {vdd} 307.17n 0
+ 312.15n 0 312.17n {vdd}
+ 317.15n {vdd} 317.17n 0
+ 322.15n 0 322.17n {vdd}
+ 327.15n {vdd} 327.17n 0)

xth vinp vinn holdp holdn p1 cal vrcm vdda 0 th
xfp holdp outp vbp vdda 0 follower m=16
xfn holdn outn vbp vdda 0 follower m=16
xswap outp outn finep finen sign swen p1 cal vdda 0 swap

* estimates: 3 coarse slices and wire on each follower output, 20 fine slices on each fine line
xcop outp 0 cparasitic c=95f
xcon outn 0 cparasitic c=95f
xcfp finep 0 cparasitic c=300f
xcfn finen 0 cparasitic c=300f

.save v(holdp) v(holdn) v(outp) v(outn) v(finep) v(finen) v(sign) v(vdda)

.control
tran 5p 330n 0 20p

* 64 samples after two warm-up periods, just after the coarse latch fires
* (about p2 + 0.15 ns) and at the fine latch (p4 + 0.4 ns)
let half = mean(v(vdda)) / 2
let hold = vector(64)
let coarse = vector(64)
let fine = vector(64)
let swapped = vector(64)
let k = 0
while k < 64
  let tc = 2.15e-9 + (k + 2) * 5e-9
  let tf = 4.65e-9 + (k + 2) * 5e-9
  meas tran hp find v(holdp) at=$&tc
  meas tran hn find v(holdn) at=$&tc
  meas tran cp find v(outp) at=$&tc
  meas tran cn find v(outn) at=$&tc
  meas tran fp find v(finep) at=$&tf
  meas tran fn find v(finen) at=$&tf
  meas tran sg find v(sign) at=$&tf
  let hold[k] = hp - hn
  let coarse[k] = cp - cn
  let fine[k] = fp - fn
  let swapped[k] = sg lt half
  let k = k + 1
end

* least-squares slope of the follower output against the hold voltage
let cov = mean(hold * coarse) - mean(hold) * mean(coarse)
let var = mean(hold * hold) - mean(hold) * mean(hold)
let follower_gain = cov / var
print follower_gain

* a fresh plot, so that the sample number becomes the scale column
set tranplot = $curplot
setplot new
let sample = vector(64)
let hold = {$tranplot}.hold
let coarse = {$tranplot}.coarse
let fine = {$tranplot}.fine
let swapped = {$tranplot}.swapped
set wr_singlescale
set wr_vecnames
wrdata th_thd_samples.txt hold coarse fine swapped
.endc
.end

startup: clock phases and hold nodes after a supply ramp from 0 V

.options method=gear reltol=1e-4

* supplies, 0 V to full over 20 ns
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vddd})
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* clock from the start, 50 ps edges through 50 ohm
vclk clks 0 pulse(0 {vddd} 0.2n 50p 50p 575p 1.25n)
rclk clks clk4x 50
vcal cal 0 0

* DC input, 0.21 V common mode and +50 mV differential through 50 ohm
vsp sp 0 0.235
vsn sn 0 0.185
rsp sp vinp 50
rsn sn vinn 50

* VRCM, the ladder midpoint through its source resistance
vmid mid 0 0.21
rmid mid vrcm 800

xclk clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vbd vddd 0 clockgen
xth vinp vinn holdp holdn p1t cal vrcm vdda 0 th
xfp holdp outp vbp vdda 0 follower m=16
xfn holdn outn vbp vdda 0 follower m=16

* loads of the blocks that are left out (estimates)
xlop outp 0 cparasitic c=0.5p
xlon outn 0 cparasitic c=0.5p
xlckf ckf 0 cparasitic c=400f
xlp1 p1 0 cparasitic c=50f
xlp2 p2 0 cparasitic c=30f
xlrstf rstf 0 cparasitic c=200f
xlp3 p3 0 cparasitic c=30f
xlp4 p4 0 cparasitic c=30f
xlckc ckc 0 cparasitic c=60f
xlrstc rstc 0 cparasitic c=120f
xlckd ckd 0 cparasitic c=50f

* the delay sink's low-pass from vbn, after every other block so that they
* keep their mismatch draws
xdelayfilter vbn vbd 0 delayfilter

.ic v(holdp)=0 v(holdn)=0

.control
save p1 p2 p3 p4 holdp holdn sp sn vddd
tran 5p 63n 0 20p

meas tran supply find v(vddd) at=59n
let half = supply / 2
let n = length(time)
let t = time[1,n-1]

* phase windows of one sample period, starting 0.5 ns before the first p1 after the ramp
meas tran p1first when v(p1)=half rise=1 from=20n
let start = p1first - 0.5e-9
let windows = 6
let startup_phase_errors = 0
let on1 = v(p1) gt half
let on2 = v(p2) gt half
let on3 = v(p3) gt half
let on4 = v(p4) gt half
let up1 = (on1[1,n-1] - on1[0,n-2]) gt 0.5
let up2 = (on2[1,n-1] - on2[0,n-2]) gt 0.5
let up3 = (on3[1,n-1] - on3[0,n-2]) gt 0.5
let up4 = (on4[1,n-1] - on4[0,n-2]) gt 0.5
let both = on1 * on2 + on1 * on3 + on1 * on4 + on2 * on3 + on2 * on4 + on3 * on4
let both = both[1,n-1]
let k = 0
while k < windows
  let inside = (t ge start + k * 5e-9) * (t lt start + (k + 1) * 5e-9)
  let rises1 = floor(mean(up1 * inside) * length(t) + 0.5)
  let rises2 = floor(mean(up2 * inside) * length(t) + 0.5)
  let rises3 = floor(mean(up3 * inside) * length(t) + 0.5)
  let rises4 = floor(mean(up4 * inside) * length(t) + 0.5)
  let wrong = abs(rises1 - 1) + abs(rises2 - 1) + abs(rises3 - 1) + abs(rises4 - 1)
  let overlap = vecmax(both * inside) gt 0
  let startup_phase_errors = startup_phase_errors + wrong + overlap
  let k = k + 1
end
print startup_phase_errors

* Hold nodes at each sampling instant, just before p1 starts to fall. The
* charge injected when p1 falls is a steady pedestal, not a start-up error,
* so it is taken apart as hold_pedestal_mv.
let nearly = 0.9 * supply
let samples = 8
let settled = 0
let k = 1
while k le samples
  meas tran tsample when v(p1)=nearly fall=$&k from=20n
  meas tran hp find v(holdp) at=tsample
  meas tran hn find v(holdn) at=tsample
  meas tran inputp find v(sp) at=tsample
  meas tran inputn find v(sn) at=tsample
  if (abs(hp - inputp) ge 0.005) or (abs(hn - inputn) ge 0.005)
    let settled = 0
  else
    if settled eq 0
      let settled = tsample
    end
  end
  let k = k + 1
end
let hold_settle_periods = 99
if settled gt 0
  let hold_settle_periods = (settled - 20e-9) / 5e-9
end
let held = tsample + 1e-9
meas tran hp find v(holdp) at=$&held
meas tran hn find v(holdn) at=$&held
let hold_pedestal_mv = 1000 * ((inputp + inputn) - (hp + hn)) / 2
print hold_pedestal_mv
print hold_settle_periods
.endc
.end

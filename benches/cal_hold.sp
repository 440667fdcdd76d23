cal_hold: hold nodes on VRCM with cal high and a full-scale input

.options method=gear reltol=1e-4

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda ibias 20u
* compliance of the reference current, which keeps gmin stepping in range
dcomply ibias vdda dcomply
.model dcomply d(is=1e-15)
xbias ibias vbn vbp vdda 0 bias

* 800 MHz clock, 50 ps edges through 50 ohm
vclk clks 0 pulse(0 {vddd} 0.2n 50p 50p 575p 1.25n)
rclk clks clk4x 50
vcal cal 0 {vddd}
xclock clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vbd vddd 0 clockgen

* +0.4 V and -0.4 V differential in turn, one a sample period, with 0.1 ns
* edges through 50 ohm. The open sampling switches feed each edge through
* their gates onto the hold nodes, about 0.14 mV apart for 0.3 ns, which the
* row allows as a quarter of a trim step.
vsp sp 0 pulse(0.41 0.01 5n 0.1n 0.1n 4.9n 10n)
vsn sn 0 pulse(0.01 0.41 5n 0.1n 0.1n 4.9n 10n)
rsp sp vinp 50
rsn sn vinn 50

* VRCM, the ladder midpoint through its source resistance
vmid mid 0 0.21
rmid mid vrcm 800

* T/H and signal followers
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

* Counter from a defined state. The hold nodes start on a full-scale sample
* with its 40 mV pedestal, as calibration finds them after conversion.
.ic v(xclock.a)=0 v(xclock.b)=0 v(holdp)=0.37 v(holdn)=-0.03

.control
save p1 holdp holdn outp outn vdda
tran 5p 82n 0 20p

* eight sample periods from 40 ns
let t = time
let n = length(t)
let window = (t ge 40e-9) * (t le 80e-9)
let points = floor(mean(window) * n + 0.5)
if (vecmax(t) lt 80e-9) or (points lt 1000)
  echo "cal_hold: the transient does not cover 40 ns to 80 ns"
  quit 1
end

* the clock must run, one p1 a period, or quiet hold nodes prove nothing
let half = v(vdda)[0] / 2
let on1 = v(p1) gt half
let up1 = (on1[1,n-1] - on1[0,n-2]) gt 0.5
let rises = floor(mean(up1 * window[1,n-1]) * (n - 1) + 0.5)
if rises ne 8
  echo "cal_hold: $&rises p1 pulses between 40 ns and 80 ns, not 8"
  quit 1
end

* largest departures from VRCM
let cal_hold_diff_mv = 1000 * vecmax(abs(v(holdp) - v(holdn)) * window)
let cal_hold_cm_mv = 1000 * vecmax(abs((v(holdp) + v(holdn)) / 2 - 0.21) * window)
let cal_line_diff_mv = 1000 * vecmax(abs(v(outp) - v(outn)) * window)
print cal_hold_diff_mv cal_hold_cm_mv cal_line_diff_mv
.endc
.end

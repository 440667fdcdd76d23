swap_timing: swap enable from the coarse decisions, coarse slices to fine lines

.options method=gear reltol=1e-4 klu

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* 800 MHz clock, 50 ps edges through 50 ohm
vclk clks 0 pulse(0 {vddd} 0.2n 50p 50p 575p 1.25n)
rclk clks clk4x 50
vcal cal 0 0
xclock clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vbd vddd 0 clockgen

* Held inputs in LSB: +-31.5, +-0.5 and near +-16, the sign changing every
* sample. Each value is set 4.15 ns into the period before the one that
* samples it, during the hold, with 0.1 ns edges, and one LSB is 6.25 mV on
* each input.
.param side=0.00625
vsp sp 0 pwl(
+ 0 {0.21+31.5*side} 4.15n {0.21+31.5*side} 4.25n {0.21-31.5*side} 9.15n {0.21-31.5*side} 9.25n {0.21+0.5*side}
+ 14.15n {0.21+0.5*side} 14.25n {0.21-0.5*side} 19.15n {0.21-0.5*side} 19.25n {0.21+31.5*side} 24.15n {0.21+31.5*side} 24.25n {0.21-0.5*side}
+ 29.15n {0.21-0.5*side} 29.25n {0.21+0.5*side} 34.15n {0.21+0.5*side} 34.25n {0.21-31.5*side} 39.15n {0.21-31.5*side} 39.25n {0.21+16.5*side}
+ 44.15n {0.21+16.5*side} 44.25n {0.21-15.5*side} 49.15n {0.21-15.5*side} 49.25n {0.21+15.5*side} 54.15n {0.21+15.5*side} 54.25n {0.21-16.5*side}
+ 59.15n {0.21-16.5*side} 59.25n {0.21+0.5*side} 64.15n {0.21+0.5*side} 64.25n {0.21-31.5*side})
vsn sn 0 pwl(
+ 0 {0.21-31.5*side} 4.15n {0.21-31.5*side} 4.25n {0.21+31.5*side} 9.15n {0.21+31.5*side} 9.25n {0.21-0.5*side}
+ 14.15n {0.21-0.5*side} 14.25n {0.21+0.5*side} 19.15n {0.21+0.5*side} 19.25n {0.21-31.5*side} 24.15n {0.21-31.5*side} 24.25n {0.21+0.5*side}
+ 29.15n {0.21+0.5*side} 29.25n {0.21-0.5*side} 34.15n {0.21-0.5*side} 34.25n {0.21+31.5*side} 39.15n {0.21+31.5*side} 39.25n {0.21-16.5*side}
+ 44.15n {0.21-16.5*side} 44.25n {0.21+15.5*side} 49.15n {0.21+15.5*side} 49.25n {0.21-15.5*side} 54.15n {0.21-15.5*side} 54.25n {0.21+16.5*side}
+ 59.15n {0.21+16.5*side} 59.25n {0.21-0.5*side} 64.15n {0.21-0.5*side} 64.25n {0.21+31.5*side})
rsp sp vinp 50
rsn sn vinn 50

* VRCM, the ladder midpoint through its source resistance
vmid mid 0 0.21
rmid mid vrcm 800

.include $ROOT/design/slice.sp

* T/H and signal followers
xth vinp vinn holdp holdn p1t cal vrcm vdda 0 th
xfollowp holdp linep vbp vdda 0 follower m=16
xfollown holdn linen vbp vdda 0 follower m=16

* coarse references, t_k = 0.00375 + k * 6.25 mV
vt17 t17 0 {0.00375 + 17 * 0.00625}
vt33 t33 0 {0.00375 + 33 * 0.00625}
vt49 t49 0 {0.00375 + 49 * 0.00625}
xrefc0p t17 rc0p vbp vdda 0 follower m=1
xrefc0n t49 rc0n vbp vdda 0 follower m=1
xrefc1p t33 rc1p vbp vdda 0 follower m=1
xrefc1n t33 rc1n vbp vdda 0 follower m=1
xrefc2p t49 rc2p vbp vdda 0 follower m=1
xrefc2n t17 rc2n vbp vdda 0 follower m=1

* coarse slices at -16, 0 and +16 LSB, trim code 32
vtrimlo tlo 0 0
vtrimhi thi 0 {vdd}
xc0 linep linen rc0p rc0n rstc ckc tlo tlo tlo tlo tlo thi cal c0 c0p c0n vbn vdda 0 slice coarse=1
xc1 linep linen rc1p rc1n rstc ckc tlo tlo tlo tlo tlo thi cal c1 c1p c1n vbn vdda 0 slice coarse=1
xc2 linep linen rc2p rc2n rstc ckc tlo tlo tlo tlo tlo thi cal c2 c2p c2n vbn vdda 0 slice coarse=1

* swap enable and swap
xswe c0p c0n c1p c1n c2p c2n p1 cal swen vdda 0 swenable
xswap linep linen finep finen c1 swen p1 cal vdda 0 swap

* the MUX select driver loads c0 and c2 as in the converter
xselect c0 c2 cal sel0 sel0b sel1 sel1b selc selcb vdda 0 muxdrive

* estimates: wire on the lines and on c0, c1, c2 and swen, the 20 fine
* slices on each fine line, and the clock loads of the blocks left out
xcwlinep linep 0 cparasitic c=40f
xcwlinen linen 0 cparasitic c=40f
xcwfinep finep 0 cparasitic c=120f
xcwfinen finen 0 cparasitic c=120f
xcfinep finep 0 cparasitic c=300f
xcfinen finen 0 cparasitic c=300f
xcwvbn vbn 0 cparasitic c=200f
xcwc0 c0 0 cparasitic c=20f
xcwc1 c1 0 cparasitic c=20f
xcwc2 c2 0 cparasitic c=20f
xcwswen swen 0 cparasitic c=20f
xlckf ckf 0 cparasitic c=400f
xlp2 p2 0 cparasitic c=30f
xlrstf rstf 0 cparasitic c=200f
xlp3 p3 0 cparasitic c=30f
xlp4 p4 0 cparasitic c=30f
xlckd ckd 0 cparasitic c=50f

* the delay sink's low-pass from vbn, after every other block so that they
* keep their mismatch draws
xdelayfilter vbn vbd 0 delayfilter

* counter, latches and hold nodes from a defined state
.ic v(xclock.a)=0 v(xclock.b)=0 v(holdp)=0.21 v(holdn)=0.21
.ic v(c0)=0 v(xc0.qb)={vdd} v(c1)=0 v(xc1.qb)={vdd} v(c2)=0 v(xc2.qb)={vdd}

.control
save ckc ckf swen c1 linep linen finep finen vdda
+ xswap.selpb xswap.selxb xswap.selnb xswap.gsp xswap.gsn xswap.gxp xswap.gxn
tran 5p 71n 0 5p

let supply = v(vdda)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let t = time
let n = length(t)

* sign and its decoded selects, unsettled while between 10 % and 90 % of the supply
let unsettled = (v(c1) gt low) * (v(c1) lt high)
let unsettled = unsettled + (v(xswap.selpb) gt low) * (v(xswap.selpb) lt high)
let unsettled = unsettled + (v(xswap.selxb) gt low) * (v(xswap.selxb) lt high)
let unsettled = unsettled + (v(xswap.selnb) gt low) * (v(xswap.selnb) lt high)
let unsettled = unsettled gt 0

* A switch conducts once its gate is 0.3 V above the lower of its two terminals.
let vt = 0.3
let lowsp = (v(linep) + v(finep) - abs(v(linep) - v(finep))) / 2
let lowsn = (v(linen) + v(finen) - abs(v(linen) - v(finen))) / 2
let lowxp = (v(linep) + v(finen) - abs(v(linep) - v(finen))) / 2
let lowxn = (v(linen) + v(finep) - abs(v(linen) - v(finep))) / 2
let straight = ((v(xswap.gsp) - lowsp gt vt) + (v(xswap.gsn) - lowsn gt vt)) gt 0
let crossed = ((v(xswap.gxp) - lowxp gt vt) + (v(xswap.gxn) - lowxn gt vt)) gt 0
let conducting = (straight + crossed) gt 0
let both = straight * crossed

* a select or the sign crossing half the supply between two time points while swen is high
let s1 = v(c1) gt half
let s2 = v(xswap.selpb) gt half
let s3 = v(xswap.selxb) gt half
let s4 = v(xswap.selnb) gt half
let moved = abs(s1[1,n-1] - s1[0,n-2]) + abs(s2[1,n-1] - s2[0,n-2])
let moved = moved + abs(s3[1,n-1] - s3[0,n-2]) + abs(s4[1,n-1] - s4[0,n-2])
let swenon = v(swen) gt half
let movedon = (moved gt 0.5) * swenon[1,n-1]
let ckfon = v(ckf) gt half
let ckcon = v(ckc) gt half

* Samples 2 to 13, each read from 1 ns after its period starts until swen
* falls, which p1 brings about 0.35 ns after it rises (5.61 ns into the
* period at ss_cold), so each search spans 4.9 ns and ends before the next
* ckc. Times are taken at simulated points, 5 ps apart at most.
let swen_margin_ps = 1e6
let swap_overlap_errors = 0
let fine_line_error_mv = 0
let swen_rise_ps = 0
let select_settle_ps = 0
let conduct_ps = 0
let fine_window_ps = 1e6
let missing = 0
let k = 2
while k le 13
  let start = k * 5e-9 + 1e-9
  let inside = (t ge start) * (t lt start + 4.9e-9)
  let first = ckcon * inside
  let tckc = vecmin(t * first + (1 - first))
  let first = swenon * inside
  let tswen = vecmin(t * first + (1 - first))
  let first = (1 - swenon) * inside * (t gt tswen)
  let tswenfall = vecmin(t * first + (1 - first))
  let window = (t ge start) * (t le tswenfall)
  let tsettle = vecmax(t * unsettled * window)
  let first = conducting * window
  let tconduct = vecmin(t * first + (1 - first))
  let first = ckfon * (t ge k * 5e-9 + 3.2e-9) * (t lt k * 5e-9 + 5.4e-9)
  let tckf = vecmin(t * first + (1 - first))
  if (tckc ge 1) or (tswen ge 1) or (tswenfall ge 1) or (tconduct ge 1) or (tckf ge 1)
    let missing = missing + 1
  else
    let atckf = t eq tckf
    let atswen = t eq tswen
    let fine = mean((v(finep) - v(finen)) * atckf) / mean(atckf)
    let line = mean((v(linep) - v(linen)) * atswen) / mean(atswen)
    let sign = mean(v(c1) * atckf) / mean(atckf)
    let polarity = 2 * (sign gt half) - 1
    let error = 1000 * abs(fine - polarity * line)
    let margin = 1e12 * (tconduct - tsettle)
    let errors = (vecmax(both * window) gt 0) + (vecmax(movedon * window[1,n-1]) gt 0)
    echo sample $&k: swen $&tswen conduct $&tconduct settled $&tsettle ckc $&tckc margin $&margin ps error $&error mV
    let swap_overlap_errors = swap_overlap_errors + errors
    if margin lt swen_margin_ps
      let swen_margin_ps = margin
    end
    if error gt fine_line_error_mv
      let fine_line_error_mv = error
    end
    if 1e12 * (tswen - tckc) gt swen_rise_ps
      let swen_rise_ps = 1e12 * (tswen - tckc)
    end
    if 1e12 * (tsettle - tckc) gt select_settle_ps
      let select_settle_ps = 1e12 * (tsettle - tckc)
    end
    if 1e12 * (tconduct - tckc) gt conduct_ps
      let conduct_ps = 1e12 * (tconduct - tckc)
    end
    if 1e12 * (tckf - tconduct) lt fine_window_ps
      let fine_window_ps = 1e12 * (tckf - tconduct)
    end
  end
  let k = k + 1
end

* a sample without one of its events fails every figure
if missing gt 0
  let swen_margin_ps = -1e4
  let swap_overlap_errors = swap_overlap_errors + missing
  let fine_line_error_mv = 1e3
end
print swen_margin_ps swap_overlap_errors fine_line_error_mv
print swen_rise_ps select_settle_ps conduct_ps fine_window_ps
.endc
.end

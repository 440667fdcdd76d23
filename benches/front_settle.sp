front_settle: fine lines after the swap closes, full-scale held input

.options method=gear reltol=1e-4

* supply and bias
vdda vdda 0 {vdd}
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* full-scale DC input through 50 ohm
vsp sp 0 0.41
vsn sn 0 0.01
rsp sp vinp 50
rsn sn vinn 50

* VRCM, the ladder midpoint through its source resistance
vmid mid 0 0.21
rmid mid vrcm 800

* phases as in th_thd; straight, crossed, straight in periods 1 to 3
vp1 p1 0 pulse(0 {vdd} 0.5n 50p 50p 1.15n 5n)
vswen swen 0 pulse(0 {vdd} 2.35n 50p 50p 3.05n 5n)
vcal cal 0 0
vsign sign 0 pwl(0 {vdd} 7.15n {vdd} 7.17n 0 12.15n 0 12.17n {vdd})

xth vinp vinn holdp holdn p1 cal vrcm vdda 0 th
xfp holdp outp vbp vdda 0 follower m=16
xfn holdn outn vbp vdda 0 follower m=16
xswap outp outn finep finen sign swen p1 cal vdda 0 swap

* estimates: 3 coarse slices and wire on each follower output, 20 fine slices on each fine line
xcop outp 0 cparasitic c=95f
xcon outn 0 cparasitic c=95f
xcfp finep 0 cparasitic c=300f
xcfn finen 0 cparasitic c=300f

* Start the hold nodes near their sampled values. From the floating
* operating point the followers start in triode, and vbp then takes some
* 50 ns to recover, which reads as a follower drift that the converter in
* steady state does not have.
.ic v(holdp)=0.375 v(holdn)=-0.025

.save v(outp) v(outn) v(finep) v(finen)

.control
tran 5p 20n 0 5p

* Change over the last 0.8 ns before p4, on the fine lines and on the
* follower outputs that feed them
let fine_settle_mv = 0
let follower_creep_mv = 0
let k = 1
while k < 4
  let early = 3.45e-9 + k * 5e-9
  let late = 4.25e-9 + k * 5e-9
  meas tran fpa find v(finep) at=$&early
  meas tran fpb find v(finep) at=$&late
  meas tran fna find v(finen) at=$&early
  meas tran fnb find v(finen) at=$&late
  meas tran opa find v(outp) at=$&early
  meas tran opb find v(outp) at=$&late
  meas tran ona find v(outn) at=$&early
  meas tran onb find v(outn) at=$&late
  if 1e3 * abs(fpb - fpa) > fine_settle_mv
    let fine_settle_mv = 1e3 * abs(fpb - fpa)
  end
  if 1e3 * abs(fnb - fna) > fine_settle_mv
    let fine_settle_mv = 1e3 * abs(fnb - fna)
  end
  if 1e3 * abs(opb - opa) > follower_creep_mv
    let follower_creep_mv = 1e3 * abs(opb - opa)
  end
  if 1e3 * abs(onb - ona) > follower_creep_mv
    let follower_creep_mv = 1e3 * abs(onb - ona)
  end
  let k = k + 1
end
print fine_settle_mv follower_creep_mv
.endc
.end

* Swap enable from the completion of the three coarse latches

.subckt swenable c0p c0n c1p c1n c2p c2n p1 cal swen vdda vss
* all three latches decided, done = not (c0p c0n + c1p c1n + c2p c2n)
* done rises when the last latch output falls, as the SR latch's qb would,
* so it is also the first stage of the replica below.
xd0n1 done c0p d0m vss sg13_lv_nmos w=1u l=0.13u
xd0n2 d0m c0n vss vss sg13_lv_nmos w=1u l=0.13u
xd1n1 done c1p d1m vss sg13_lv_nmos w=1u l=0.13u
xd1n2 d1m c1n vss vss sg13_lv_nmos w=1u l=0.13u
xd2n1 done c2p d2m vss sg13_lv_nmos w=1u l=0.13u
xd2n2 d2m c2n vss vss sg13_lv_nmos w=1u l=0.13u
xd0p1 dp0 c0p vdda vdda sg13_lv_pmos w=2u l=0.13u
xd0p2 dp0 c0n vdda vdda sg13_lv_pmos w=2u l=0.13u
xd1p1 dp1 c1p dp0 vdda sg13_lv_pmos w=2u l=0.13u
xd1p2 dp1 c1n dp0 vdda sg13_lv_pmos w=2u l=0.13u
xd2p1 done c2p dp1 vdda sg13_lv_pmos w=2u l=0.13u
xd2p2 done c2n dp1 vdda sg13_lv_pmos w=2u l=0.13u

* Replica of the sign path, so that the delay tracks it at every corner: the
* q side of the slice's SR latch loaded like c1 (the swap's sign input and
* 20 fF of wire), then an inverter in place of the swap's select decode. The
* latch and the driver below stand for the swap's last select inverter. The
* replica must follow any change of the sign load or of the swap's decode.
xr2n1 rq vdda rqm vss sg13_lv_nmos w=1u l=0.13u  $ SR latch, q side
xr2n2 rqm done vss vss sg13_lv_nmos w=1u l=0.13u
xr2p1 rq vdda vdda vdda sg13_lv_pmos w=1u l=0.13u
xr2p2 rq done vdda vdda sg13_lv_pmos w=1u l=0.13u
xr2ln vss rq vss vss sg13_lv_nmos w=7u l=0.13u  $ sign load
xr2lp vdda rq vdda vdda sg13_lv_pmos w=13u l=0.13u
xr2lw rq vss cap_cmim w=3.7u l=3.7u  $ c1 wire, 20 fF
xr3n1 rsel rq vss vss sg13_lv_nmos w=1u l=0.13u
xr3p1 rsel rq vdda vdda sg13_lv_pmos w=2u l=0.13u

* Set-reset latch, swenb = not ((rsel or swen or cal) and not p1). p1 wins,
* because with cal high the replica is still set when p1 rises. In calibration
* the coarse inputs are nulled and decide late, so cal sets swen right after p1.
xpn p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp p1b p1 vdda vdda sg13_lv_pmos w=1u l=0.13u
xln1 swenb rsel lm vss sg13_lv_nmos w=2u l=0.13u
xln2 swenb swen lm vss sg13_lv_nmos w=1u l=0.13u
xln3 lm p1b vss vss sg13_lv_nmos w=2u l=0.13u
xlp1 swenb rsel lq vdda sg13_lv_pmos w=2u l=0.13u
xlp2 lq swen lr vdda sg13_lv_pmos w=2u l=0.13u
xlp4 lr cal vdda vdda sg13_lv_pmos w=2u l=0.13u
xln4 swenb cal lm vss sg13_lv_nmos w=1u l=0.13u
xlp3 swenb p1b vdda vdda sg13_lv_pmos w=2u l=0.13u

* driver, the swap's swen input and wire
xon swen swenb vss vss sg13_lv_nmos w=4u l=0.13u
xop swen swenb vdda vdda sg13_lv_pmos w=8u l=0.13u
.ends swenable

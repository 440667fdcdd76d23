* Sign swap onto the fine lines, break-before-make, with equalizer

.subckt swap inp inn finep finen sign swen p1 cal vdda vss
* swen delayed by four inverters, which holds the equalizer off after swen falls
xd1n d1 swen vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1p d1 swen vdda vdda sg13_lv_pmos w=1u l=0.13u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2p d2 d1 vdda vdda sg13_lv_pmos w=1u l=0.13u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd3p d3 d2 vdda vdda sg13_lv_pmos w=1u l=0.13u
xd4n swend d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd4p swend d3 vdda vdda sg13_lv_pmos w=1u l=0.13u

* The switches follow swen without delay, because the settling window
* starts at swen. The bootstrap's own turn-on delay lets the equalizer
* open first.
xc1n closeb swen vss vss sg13_lv_nmos w=4u l=0.13u
xc1p closeb swen vdda vdda sg13_lv_pmos w=8u l=0.13u

xkn calb cal vss vss sg13_lv_nmos w=1u l=0.13u
xkp calb cal vdda vdda sg13_lv_pmos w=2u l=0.13u

* Switch selection from sign and cal. Both settle before swen rises, so
* only swen's path through closeb is timing-critical, and each switch
* gate below is a two-high NOR with wide PMOS that drives its bootstrap's
* clock input quickly.
* selpb = nor(sign, cal), low for straight positive
xp1n selpb sign vss vss sg13_lv_nmos w=2u l=0.13u
xp2n selpb cal vss vss sg13_lv_nmos w=2u l=0.13u
xp1p selpb sign pstack vdda sg13_lv_pmos w=8u l=0.13u
xp2p pstack cal vdda vdda sg13_lv_pmos w=8u l=0.13u
* selxb = sign or cal, low for crossed
xx0n selxb selpb vss vss sg13_lv_nmos w=2u l=0.13u
xx0p selxb selpb vdda vdda sg13_lv_pmos w=4u l=0.13u
* selnb = nand(sign, not cal), low for straight negative
xn1n selnb sign n1 vss sg13_lv_nmos w=4u l=0.13u
xn2n n1 calb vss vss sg13_lv_nmos w=4u l=0.13u
xn1p selnb sign vdda vdda sg13_lv_pmos w=4u l=0.13u
xn2p selnb calb vdda vdda sg13_lv_pmos w=4u l=0.13u

* Straight positive. It opens in p1 even in calibration, because its
* bootstrap recharges only while open.
xs1n ckspos closeb vss vss sg13_lv_nmos w=2u l=0.13u
xs2n ckspos selpb vss vss sg13_lv_nmos w=2u l=0.13u
xs1p ckspos closeb s1 vdda sg13_lv_pmos w=16u l=0.13u ng=2
xs2p s1 selpb vdda vdda sg13_lv_pmos w=16u l=0.13u ng=2

* straight negative
xt1n cksneg closeb vss vss sg13_lv_nmos w=2u l=0.13u
xt2n cksneg selnb vss vss sg13_lv_nmos w=2u l=0.13u
xt1p cksneg closeb t1 vdda sg13_lv_pmos w=16u l=0.13u ng=2
xt2p t1 selnb vdda vdda sg13_lv_pmos w=16u l=0.13u ng=2

* crossed
xx1n ckx closeb vss vss sg13_lv_nmos w=2u l=0.13u
xx2n ckx selxb vss vss sg13_lv_nmos w=2u l=0.13u
xx1p ckx closeb x1 vdda sg13_lv_pmos w=16u l=0.13u ng=2
xx2p x1 selxb vdda vdda sg13_lv_pmos w=16u l=0.13u ng=2

* Equalize: opens with swen, closes after swend and after p1, always on in
* calibration. The fine latches are still resolving when the next p1 opens
* the swap, so the fine lines are left floating at their values until the
* sampling instant and only then tied.
xq1n eqb swen vss vss sg13_lv_nmos w=1u l=0.13u
xq2n eqb swend vss vss sg13_lv_nmos w=1u l=0.13u
xq0n eqb p1 vss vss sg13_lv_nmos w=1u l=0.13u
xq1p eqb swen q1 vdda sg13_lv_pmos w=3u l=0.13u
xq2p q1 swend q0 vdda sg13_lv_pmos w=3u l=0.13u
xq0p q0 p1 vdda vdda sg13_lv_pmos w=3u l=0.13u
xq3n eqnb eqb vss vss sg13_lv_nmos w=1u l=0.13u
xq4n eqnb cal vss vss sg13_lv_nmos w=1u l=0.13u
xq3p eqnb eqb q3 vdda sg13_lv_pmos w=4u l=0.13u
xq4p q3 cal vdda vdda sg13_lv_pmos w=4u l=0.13u
xq5n eq eqnb vss vss sg13_lv_nmos w=1u l=0.13u
xq5p eq eqnb vdda vdda sg13_lv_pmos w=2u l=0.13u

* Bootstrapped switches. Wider ones add more line capacitance than they
* save in R_on.
xbsp inp gsp ckspos vdda vss bootstrap
xbsn inn gsn cksneg vdda vss bootstrap
xbxp inp gxp ckx vdda vss bootstrap
xbxn inn gxn ckx vdda vss bootstrap
xmsp inp gsp finep vss sg13_lv_nmos w=16u l=0.13u ng=2
xmsn inn gsn finen vss sg13_lv_nmos w=16u l=0.13u ng=2
xmxp inp gxp finen vss sg13_lv_nmos w=16u l=0.13u ng=2
xmxn inn gxn finep vss sg13_lv_nmos w=16u l=0.13u ng=2

* Equalizer. In calibration only inp to finep conducts, and finen follows
* through this gate, so it is sized to settle within 0.6 mV by p4.
xeqn finep eq finen vss sg13_lv_nmos w=8u l=0.13u
xeqp finep eqnb finen vdda sg13_lv_pmos w=24u l=0.13u ng=3

* wire estimate, each fine line across the fine bank
xcwp finep vss cparasitic c=50f
xcwn finen vss cparasitic c=50f
.ends swap

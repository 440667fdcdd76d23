* Select driver for the reference MUXes, complementary selects

.subckt muxdrive c0 c2 cal sel0 sel0b sel1 sel1b selc selcb vdda vss
* The MUXes switch tap followers, not the ladder, so a short overlap of two
* tap pairs only loads two followers for a few tens of ps. The selects are
* therefore not break-before-make, which keeps the decode path to four gates.

* input inverters
xic0n c0b c0 vss vss sg13_lv_nmos w=3u l=0.13u
xic0p c0b c0 vdda vdda sg13_lv_pmos w=6u l=0.13u
xic2n c2b c2 vss vss sg13_lv_nmos w=3u l=0.13u
xic2p c2b c2 vdda vdda sg13_lv_pmos w=6u l=0.13u
xicn calb cal vss vss sg13_lv_nmos w=1u l=0.13u
xicp calb cal vdda vdda sg13_lv_pmos w=2u l=0.13u

* a1 = sel1 = not (c0 and c2b or cal), that is b and not cal
xa1n1 a1 c0 a1m vss sg13_lv_nmos w=8u l=0.13u
xa1n2 a1m c2b vss vss sg13_lv_nmos w=8u l=0.13u
xa1n3 a1 cal vss vss sg13_lv_nmos w=2u l=0.13u
xa1p1 a1p c0 vdda vdda sg13_lv_pmos w=12u l=0.13u
xa1p2 a1p c2b vdda vdda sg13_lv_pmos w=12u l=0.13u
xa1p3 a1 cal a1p vdda sg13_lv_pmos w=12u l=0.13u

* a0 = sel0 = nor(c0b, c2, cal), that is not b and not cal
xa0n1 a0 c0b vss vss sg13_lv_nmos w=4u l=0.13u
xa0n2 a0 c2 vss vss sg13_lv_nmos w=4u l=0.13u
xa0n3 a0 cal vss vss sg13_lv_nmos w=2u l=0.13u
xa0p1 a0p c0b vdda vdda sg13_lv_pmos w=24u l=0.13u ng=3
xa0p2 a0q c2 a0p vdda sg13_lv_pmos w=24u l=0.13u ng=3
xa0p3 a0 cal a0q vdda sg13_lv_pmos w=24u l=0.13u ng=3

* Each select and its complement come from one node m, through an inverter
* and through an always-on pass gate of the same delay, so the NMOS and PMOS
* edges of every MUX switch coincide and their injected charges cancel.
xm1n m1 a1 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xm1p m1 a1 vdda vdda sg13_lv_pmos w=32u l=0.13u ng=4
xo1n sel1 m1 vss vss sg13_lv_nmos w=48u l=0.13u ng=6
xo1p sel1 m1 vdda vdda sg13_lv_pmos w=96u l=0.13u ng=12
xg1n m1 vdda sel1b vss sg13_lv_nmos w=48u l=0.13u ng=6
xg1p m1 vss sel1b vdda sg13_lv_pmos w=96u l=0.13u ng=12
xm0n m0 a0 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xm0p m0 a0 vdda vdda sg13_lv_pmos w=32u l=0.13u ng=4
xo0n sel0 m0 vss vss sg13_lv_nmos w=48u l=0.13u ng=6
xo0p sel0 m0 vdda vdda sg13_lv_pmos w=96u l=0.13u ng=12
xg0n m0 vdda sel0b vss sg13_lv_nmos w=48u l=0.13u ng=6
xg0p m0 vss sel0b vdda sg13_lv_pmos w=96u l=0.13u ng=12

* calibration select, static in conversion
xc1n selcb cal vss vss sg13_lv_nmos w=4u l=0.13u
xc1p selcb cal vdda vdda sg13_lv_pmos w=8u l=0.13u
xc2n selc selcb vss vss sg13_lv_nmos w=8u l=0.13u
xc2p selc selcb vdda vdda sg13_lv_pmos w=16u l=0.13u

* wire loads
xcw0 sel0 vss cparasitic c=150f  $ wire estimate
xcw0b sel0b vss cparasitic c=150f  $ wire estimate
xcw1 sel1 vss cparasitic c=150f  $ wire estimate
xcw1b sel1b vss cparasitic c=150f  $ wire estimate
xcwc selc vss cparasitic c=150f  $ wire estimate
xcwcb selcb vss cparasitic c=150f  $ wire estimate
.ends muxdrive

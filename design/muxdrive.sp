* Select driver for the reference MUXes, complementary selects

.subckt muxdrive c0p c0n c2p c2n cal sel0 sel0b sel1 sel1b selc selcb vdda vss
* The MUXes switch tap followers, not the ladder, so a short overlap of two
* tap pairs only loads two followers for a few tens of ps. The selects are
* therefore not break-before-make.

* b is latched from the StrongARM outputs of the c0 and c2 slices (latn falls
* on a high decision, latp on a low one) and changes only once both have
* decided. Decoded from the SR outputs, b can glitch when c0 and c2 both
* change in one sample, because the latch with the smaller input decides
* later. c0 low with c2 high, which the thermometer code never gives, leaves
* b as it was.
* set = not((c0p + c2p) (c0n + c2n)), both decided and equal
xsn1 set c0p sx vss sg13_lv_nmos w=0.5u l=0.13u
xsn2 set c2p sx vss sg13_lv_nmos w=0.5u l=0.13u
xsn3 sx c0n vss vss sg13_lv_nmos w=0.5u l=0.13u
xsn4 sx c2n vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp1 sa c0p vdda vdda sg13_lv_pmos w=1u l=0.13u
xsp2 set c2p sa vdda sg13_lv_pmos w=1u l=0.13u
xsp3 sb c0n vdda vdda sg13_lv_pmos w=1u l=0.13u
xsp4 set c2n sb vdda sg13_lv_pmos w=1u l=0.13u

* reset = nor(c0n, c2p), c0 high and c2 low
xrn1 reset c0n vss vss sg13_lv_nmos w=0.75u l=0.13u
xrn2 reset c2p vss vss sg13_lv_nmos w=0.75u l=0.13u
xrp1 ra c0n vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xrp2 reset c2p ra vdda sg13_lv_pmos w=1.5u l=0.13u

* b latch, holds while both StrongARMs are in reset
xln1 bb set vss vss sg13_lv_nmos w=1.5u l=0.13u
xln2 bb b vss vss sg13_lv_nmos w=1u l=0.13u
xlp1 la set vdda vdda sg13_lv_pmos w=4u l=0.13u
xlp2 bb b la vdda sg13_lv_pmos w=4u l=0.13u
xln3 b reset vss vss sg13_lv_nmos w=3u l=0.13u
xln4 b bb vss vss sg13_lv_nmos w=2u l=0.13u
xlp3 lb reset vdda vdda sg13_lv_pmos w=8u l=0.13u
xlp4 b bb lb vdda sg13_lv_pmos w=8u l=0.13u

* Both decode inputs come from b, one through an inverter and one through a
* pass gate of the same delay. Taken from b and bb, one select would turn on
* about 0.15 ns before the other turned off, because bb moves first when b
* is set and b moves first when it is reset.
xbin bi b vss vss sg13_lv_nmos w=3u l=0.13u
xbip bi b vdda vdda sg13_lv_pmos w=6u l=0.13u
xbgn b vdda bd vss sg13_lv_nmos w=3u l=0.13u
xbgp b vss bd vdda sg13_lv_pmos w=6u l=0.13u

* decode, a1 = sel1 = nor(bi, cal), a0 = sel0 = nor(bd, cal)
xa1n1 a1 bi vss vss sg13_lv_nmos w=3u l=0.13u
xa1n2 a1 cal vss vss sg13_lv_nmos w=2u l=0.13u
xa1p1 a1p cal vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2
xa1p2 a1 bi a1p vdda sg13_lv_pmos w=12u l=0.13u ng=2
xa0n1 a0 bd vss vss sg13_lv_nmos w=3u l=0.13u
xa0n2 a0 cal vss vss sg13_lv_nmos w=2u l=0.13u
xa0p1 a0p cal vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2
xa0p2 a0 bd a0p vdda sg13_lv_pmos w=12u l=0.13u ng=2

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

* Shared select driver for the 20 fine reference MUXes

.subckt muxdrive c0 c2 cal sel0 sel1 selc vdda vss
* input inverters
xic0n c0b c0 vss vss sg13_lv_nmos w=1u l=0.13u
xic0p c0b c0 vdda vdda sg13_lv_pmos w=2u l=0.13u
xic2n c2b c2 vss vss sg13_lv_nmos w=1u l=0.13u
xic2p c2b c2 vdda vdda sg13_lv_pmos w=2u l=0.13u

* Each select is decoded and gated by the other in one complex gate, so a
* select turns on only after the other has fallen below the wide feedback
* NMOS's threshold (break-before-make).

* en1 = not (c2b and c0 or cal or sel0), that is b and not cal
xe1n1 en1 c2b e1m vss sg13_lv_nmos w=3u l=0.13u
xe1n2 e1m c0 vss vss sg13_lv_nmos w=3u l=0.13u
xe1nc en1 cal vss vss sg13_lv_nmos w=1u l=0.13u
xe1nf en1 sel0 vss vss sg13_lv_nmos w=3u l=0.13u
xe1p1 e1p c2b vdda vdda sg13_lv_pmos w=6u l=0.13u
xe1p2 e1p c0 vdda vdda sg13_lv_pmos w=6u l=0.13u
xe1pc e1q cal e1p vdda sg13_lv_pmos w=6u l=0.13u
xe1pf en1 sel0 e1q vdda sg13_lv_pmos w=6u l=0.13u

* en0 = not (c2 or c0b or cal or sel1), that is not b and not cal
xe0n1 en0 c2 vss vss sg13_lv_nmos w=2u l=0.13u
xe0n2 en0 c0b vss vss sg13_lv_nmos w=2u l=0.13u
xe0nc en0 cal vss vss sg13_lv_nmos w=1u l=0.13u
xe0nf en0 sel1 vss vss sg13_lv_nmos w=3u l=0.13u
xe0p1 e0p c2 vdda vdda sg13_lv_pmos w=8u l=0.13u
xe0p2 e0q c0b e0p vdda sg13_lv_pmos w=8u l=0.13u
xe0pc e0r cal e0q vdda sg13_lv_pmos w=8u l=0.13u
xe0pf en0 sel1 e0r vdda sg13_lv_pmos w=8u l=0.13u

* drivers, 40 switch gates and wire on each select
xd1an sel1b en1 vss vss sg13_lv_nmos w=6u l=0.13u
xd1ap sel1b en1 vdda vdda sg13_lv_pmos w=12u l=0.13u
xd1bn sel1 sel1b vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xd1bp sel1 sel1b vdda vdda sg13_lv_pmos w=48u l=0.13u ng=8
xd0an sel0b en0 vss vss sg13_lv_nmos w=6u l=0.13u
xd0ap sel0b en0 vdda vdda sg13_lv_pmos w=12u l=0.13u
xd0bn sel0 sel0b vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xd0bp sel0 sel0b vdda vdda sg13_lv_pmos w=48u l=0.13u ng=8
xdcan calb cal vss vss sg13_lv_nmos w=6u l=0.13u
xdcap calb cal vdda vdda sg13_lv_pmos w=12u l=0.13u
xdcbn selc calb vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xdcbp selc calb vdda vdda sg13_lv_pmos w=48u l=0.13u ng=8

* wire loads
xcw0 sel0 vss cparasitic c=150f  $ wire estimate
xcw1 sel1 vss cparasitic c=150f  $ wire estimate
xcwc selc vss cparasitic c=150f  $ wire estimate
.ends muxdrive

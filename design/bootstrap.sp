* Bootstrapped gate drive for an NMOS sampling switch

.subckt bootstrap in gate ck vdda vss
* clock inverter, and a copy delayed by two stages
xinvn ckb ck vss vss sg13_lv_nmos w=2u l=0.13u
xinvp ckb ck vdda vdda sg13_lv_pmos w=4u l=0.13u
xdel1n ckbn ckb vss vss sg13_lv_nmos w=1u l=0.13u
xdel1p ckbn ckb vdda vdda sg13_lv_pmos w=2u l=0.13u
xdel2n ckbd ckbn vss vss sg13_lv_nmos w=1u l=0.13u
xdel2p ckbd ckbn vdda vdda sg13_lv_pmos w=2u l=0.13u

* boost capacitor, 1.35 pF, so the gate keeps about 0.95 V over the input at ss_cold
xcb top bot cap_cmim w=30u l=30u

* Hold: the bottom plate goes to vss only once ckbd is high as well. While
* the gate is still falling, xinn ties the bottom plate to the input, and
* an early pull-down drew the input down through the 50 ohm source by an
* amount that grew with the input.
xbotn bot ckb botm vss sg13_lv_nmos w=8u l=0.13u
xbotd botm ckbd vss vss sg13_lv_nmos w=8u l=0.13u
xtopp top gate vdda top sg13_lv_pmos w=4u l=0.13u
* gate pull-down in two steps so that no device sees more than vdda
xoffa gate vdda mid vss sg13_lv_nmos w=8u l=0.13u
xoffb mid ckb vss vss sg13_lv_nmos w=8u l=0.13u

* track: top plate onto the gate, bottom plate onto the input
xonp gate pg top top sg13_lv_pmos w=16u l=0.13u ng=2
xinn bot gate in vss sg13_lv_nmos w=4u l=0.13u
* pg starts at the discharged bottom plate, then rides on the input
xpgn pg ck bot vss sg13_lv_nmos w=4u l=0.13u
* fast release of xonp, so the pull-down does not drain the boost capacitor
xpgp pg ck vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends bootstrap

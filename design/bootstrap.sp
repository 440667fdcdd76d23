* Bootstrapped gate drive for an NMOS sampling switch

.subckt bootstrap in gate ck vdda vss
* clock inverter
xinvn ckb ck vss vss sg13_lv_nmos w=2u l=0.13u
xinvp ckb ck vdda vdda sg13_lv_pmos w=4u l=0.13u

* boost capacitor, 0.94 pF, several times the gate load it drives
xcb top bot cap_cmim w=25u l=25u

* hold: bottom plate to vss, top plate to vdda, gate low
xbotn bot ckb vss vss sg13_lv_nmos w=4u l=0.13u
xtopp top gate vdda top sg13_lv_pmos w=4u l=0.13u
* gate pull-down in two steps so that no device sees more than vdda
xoffa gate vdda mid vss sg13_lv_nmos w=4u l=0.13u
xoffb mid ckb vss vss sg13_lv_nmos w=4u l=0.13u

* track: top plate onto the gate, bottom plate onto the input
xonp gate pg top top sg13_lv_pmos w=16u l=0.13u ng=2
xinn bot gate in vss sg13_lv_nmos w=4u l=0.13u
* pg starts at the discharged bottom plate, then rides on the input
xpgn pg ck bot vss sg13_lv_nmos w=4u l=0.13u
xpgp pg ck vdda vdda sg13_lv_pmos w=1u l=0.13u
.ends bootstrap

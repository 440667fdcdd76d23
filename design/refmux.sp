* Reference MUX at ladder level, driving the gates of two reference followers

.subckt refmux tap0p tap0n tap1p tap1n vrcm c0 c2 cal refp refn vdda vss
* decoder, b = c2 or not c0
xic2p c2b c2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xic2n c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 b c2b vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xbp2 b c0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xbn1 b c2b bmid vss sg13_lv_nmos w=0.5u l=0.13u
xbn2 bmid c0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xibp bb b vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xibn bb b vss vss sg13_lv_nmos w=0.5u l=0.13u

* selects, each a NOR with cal
xs1p1 s1mid bb vdda vdda sg13_lv_pmos w=1u l=0.13u
xs1p2 sel1 cal s1mid vdda sg13_lv_pmos w=1u l=0.13u
xs1n1 sel1 bb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1n2 sel1 cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xs0p1 s0mid b vdda vdda sg13_lv_pmos w=1u l=0.13u
xs0p2 sel0 cal s0mid vdda sg13_lv_pmos w=1u l=0.13u
xs0n1 sel0 b vss vss sg13_lv_nmos w=0.5u l=0.13u
xs0n2 sel0 cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xicp calb cal vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xicn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xscp selc calb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xscn selc calb vss vss sg13_lv_nmos w=0.5u l=0.13u

* switches
* l=0.5u so that the top tap (0.416 V) still conducts at ss_cold
xsw0p refp sel0 tap0p vss sg13_lv_nmos w=2u l=0.5u
xsw1p refp sel1 tap1p vss sg13_lv_nmos w=2u l=0.5u
xswcp refp selc vrcm vss sg13_lv_nmos w=2u l=0.5u
xsw0n refn sel0 tap0n vss sg13_lv_nmos w=2u l=0.5u
xsw1n refn sel1 tap1n vss sg13_lv_nmos w=2u l=0.5u
xswcn refn selc vrcm vss sg13_lv_nmos w=2u l=0.5u
.ends refmux

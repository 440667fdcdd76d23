* Reference MUX at ladder level, driving the gates of two reference followers

.subckt refmux tap0p tap0n tap1p tap1n vrcm sel0 sel1 selc refp refn vdda vss
* l=0.5u so that the top tap (0.416 V) still conducts at ss_cold
xsw0p refp sel0 tap0p vss sg13_lv_nmos w=2u l=0.5u
xsw1p refp sel1 tap1p vss sg13_lv_nmos w=2u l=0.5u
xswcp refp selc vrcm vss sg13_lv_nmos w=2u l=0.5u
xsw0n refn sel0 tap0n vss sg13_lv_nmos w=2u l=0.5u
xsw1n refn sel1 tap1n vss sg13_lv_nmos w=2u l=0.5u
xswcn refn selc vrcm vss sg13_lv_nmos w=2u l=0.5u
.ends refmux

* Reference MUX between the tap followers and a slice's stage-1 reference gates

.subckt refmux tap0p tap0n tap1p tap1n vrcm sel0 sel0b sel1 sel1b selc selcb refp refn vdda vss
* Transmission gates. The taps arrive 0.35 V to 0.92 V up, where at ss_cold
* neither device conducts well on its own. Each PMOS sits in its own well on
* its tap, which removes its body effect, and the NMOS uses l=0.3u for its
* lower threshold. refp's taps lie in the upper half, so its PMOS carries
* most; refn's lie in the lower half, around the dead zone of both devices.
xsw0pn refp sel0 tap0p vss sg13_lv_nmos w=4u l=0.3u
xsw0pp refp sel0b tap0p tap0p sg13_lv_pmos w=6u l=0.13u ng=2
xsw1pn refp sel1 tap1p vss sg13_lv_nmos w=4u l=0.3u
xsw1pp refp sel1b tap1p tap1p sg13_lv_pmos w=6u l=0.13u ng=2
xsw0nn refn sel0 tap0n vss sg13_lv_nmos w=8u l=0.3u ng=2
xsw0np refn sel0b tap0n tap0n sg13_lv_pmos w=8u l=0.13u ng=2
xsw1nn refn sel1 tap1n vss sg13_lv_nmos w=8u l=0.3u ng=2
xsw1np refn sel1b tap1n tap1n sg13_lv_pmos w=8u l=0.13u ng=2

* VRCM, static in calibration
xswcpn refp selc vrcm vss sg13_lv_nmos w=1u l=0.3u
xswcpp refp selcb vrcm vrcm sg13_lv_pmos w=2u l=0.13u
xswcnn refn selc vrcm vss sg13_lv_nmos w=1u l=0.3u
xswcnp refn selcb vrcm vrcm sg13_lv_pmos w=2u l=0.13u

* Step assist. A change of b always moves refp by +16 taps and refn by -16
* taps for b rising, and back for b falling. These caps couple the select
* edges that go the same way into the reference gates, about 3.4 fF each, so
* that most of the 6 fC a gate needs arrives with the edges and the tap
* followers supply only the rest. refp and refn get opposite charges, so the
* common mode is not kicked.
xasp1 sel1 refp cap_cmim w=1.45u l=1.45u
xasp0 sel0b refp cap_cmim w=1.45u l=1.45u
xasn1 sel1b refn cap_cmim w=1.45u l=1.45u
xasn0 sel0 refn cap_cmim w=1.45u l=1.45u

* estimates: PMOS wells on the taps, wire to the slice
xcw0p tap0p vss cparasitic c=4f
xcw1p tap1p vss cparasitic c=4f
xcw0n tap0n vss cparasitic c=4f
xcw1n tap1n vss cparasitic c=4f
xcwc vrcm vss cparasitic c=4f
xcwrp refp vss cparasitic c=5f
xcwrn refn vss cparasitic c=5f
.ends refmux

* Differential bootstrapped track-and-hold

.subckt th vinp vinn holdp holdn p1t cal vrcm vdda vss
* sampling switches, R_on*C_H 22 ps at tt and up to 31 ps at ss_cold
* p1t is p1 held low in calibration, gated in the clock generator so that
* the sampling edge keeps the timing of p1
xbsp vinp gatep p1t vdda vss bootstrap
xbsn vinn gaten p1t vdda vss bootstrap
xswp vinp gatep holdp vss sg13_lv_nmos w=64u l=0.13u ng=8
xswn vinn gaten holdn vss sg13_lv_nmos w=64u l=0.13u ng=8

* Cross-coupled dummies, a quarter of the switch with the same fingers.
* After turn-off each gate still falls by the input plus a threshold, so
* the overlap charge on a hold node grows with its own input, which took
* 2% off the differential gain. A dummy on the other side's gate injects
* the mirror image, and its channel charge adds to the correction.
xdmp holdp gaten holdp vss sg13_lv_nmos w=16u l=0.13u ng=2
xdmn holdn gatep holdn vss sg13_lv_nmos w=16u l=0.13u ng=2

* 1.6 pF hold capacitors. They are four times the follower's gate
* capacitance, so a load step on the follower output pulls the hold node
* little and the fine lines settle in time.
xchp holdp vss cap_cmim w=32.7u l=32.7u
xchn holdn vss cap_cmim w=32.7u l=32.7u

* Pedestal compensation. The switches' turn-off lowers both hold nodes by
* 31 mV to 54 mV (ss_cold to ff_hot), which put the signal pairs at another
* common mode than the reference pairs and than in calibration. A delayed
* inverse of p1t kicks both hold nodes back up through 66 fF once the switches
* are off, which leaves -1 mV, +4 mV and -9 mV at tt, ss_cold and ff_hot.
xk1n k1 p1t vss vss sg13_lv_nmos w=0.5u l=0.13u
xk1p k1 p1t vdda vdda sg13_lv_pmos w=1u l=0.13u
xk2n k2 k1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk2p k2 k1 vdda vdda sg13_lv_pmos w=1u l=0.13u
xk3n kick k2 vss vss sg13_lv_nmos w=1u l=0.13u
xk3p kick k2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xckp holdp kick cap_cmim w=6.6u l=6.6u
xckn holdn kick cap_cmim w=6.6u l=6.6u

* cal buffers
xcinvn calb cal vss vss sg13_lv_nmos w=1u l=0.13u
xcinvp calb cal vdda vdda sg13_lv_pmos w=2u l=0.13u
xtinvn tie calb vss vss sg13_lv_nmos w=2u l=0.13u
xtinvp tie calb vdda vdda sg13_lv_pmos w=4u l=0.13u  $ 16 um of tie gates

* calibration: both hold nodes on VRCM in every phase
xtie holdp tie holdn vss sg13_lv_nmos w=8u l=0.13u
xtiep holdp tie vrcm vss sg13_lv_nmos w=4u l=0.13u  $ 230 ohm at tt, so the tap's 0.8 kohm sets the settling
xtien holdn tie vrcm vss sg13_lv_nmos w=4u l=0.13u
.ends th

* Differential bootstrapped track-and-hold

.subckt th vinp vinn holdp holdn p1 cal vdda vss
* sampling switches, R_on*C_H 22 ps at tt and up to 31 ps at ss_cold
xbsp vinp gatep p1 vdda vss bootstrap
xbsn vinn gaten p1 vdda vss bootstrap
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

* calibration: tie the hold nodes while p1 is low
xnorn1 tie p1 vss vss sg13_lv_nmos w=1u l=0.13u
xnorn2 tie calb vss vss sg13_lv_nmos w=1u l=0.13u
xnorp1 norm p1 vdda vdda sg13_lv_pmos w=4u l=0.13u
xnorp2 tie calb norm vdda sg13_lv_pmos w=4u l=0.13u
xcinvn calb cal vss vss sg13_lv_nmos w=1u l=0.13u
xcinvp calb cal vdda vdda sg13_lv_pmos w=2u l=0.13u
xtie holdp tie holdn vss sg13_lv_nmos w=8u l=0.13u
.ends th

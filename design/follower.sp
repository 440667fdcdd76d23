* PMOS source follower, signal line (m=16) or reference follower (m=1)

* Every PMOS finger is 8 um wide, because the sg13_lv_pmos model loses most
* of its current above about 12 um a finger. m scales the finger count, so
* every copy runs at the same density.
.subckt follower in out vbp vdda vss params: m=16
* the kit cells have their own m, which would shadow ours in their lines
.param units={m}
* 30 uA a unit, 1.25 uA per square at l=1u as the vbp mirror
xsrc out vbp vdda vdda sg13_lv_pmos w={24u*units} l=1u ng={3*units}
* 160 squares, so |VGS| is 0.51 V at ss_cold and the source keeps 0.16 V.
* l=0.2u rather than 0.3u cuts the gate load on the hold node by a third,
* which the fine-line settling needs.
xin vss in out out sg13_lv_pmos w={32u*units} l=0.2u ng={4*units}
.ends follower

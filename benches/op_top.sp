* Operating point of a fine slice's preamplifier at the top threshold (33 LSB)

vdda vdda 0 {vdd}
vbiassrc biassrc 0 {vdd}
ibias biassrc ibias 20u
xbias ibias vbn vbp vdda 0 bias

* hold nodes at the trip point of 33 LSB, ladder ends on the tap1 pair
vholdp holdp 0 {0.21 + 33 * 0.00625}
vholdn holdn 0 {0.21 - 33 * 0.00625}
vtapp tapp 0 0.41625
vtapn tapn 0 0.00375
vrcm vrcm 0 0.21
xfollowp holdp linep vbp vdda 0 follower m=16
xfollown holdn linen vbp vdda 0 follower m=16

* b = 1 selects the tap1 pair, the top one
vc0 c0 0 0
vc2 c2 0 0
vcal cal 0 0
xselect c0 c2 cal sel0 sel1 selc vdda 0 muxdrive
xmux vrcm vrcm tapp tapn vrcm sel0 sel1 selc mp mn vdda 0 refmux
xrefp mp rp vbp vdda 0 follower m=1
xrefn mn rn vbp vdda 0 follower m=1

vrst rst 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
* preamplifier and trim DAC only: the latches add no bias point
xpre linep linen rp rn outp outn trima trimb rst vbn vdda 0 preamp
xdac d0 d1 d2 d3 d4 d5 trima trimb vbn vdda 0 trimdac

.control
op
print v(linep) v(linen) v(rp) v(rn) v(vbp) v(vbn)
print v(trima) v(trimb) v(xpre.refa) v(xpre.refb)
print v(xpre.s1p) v(xpre.s1n) v(xpre.tail2) v(mp) v(sel1)
let follower_vgs_mv = 1000 * (v(linep) - v(holdp))
let follower_source_headroom_mv = 1000 * (v(vdda) - v(linep))
let low_gate_vgs_mv = 1000 * (v(linen) - v(trimb))
let low_tail_vds_mv = 1000 * min(v(trimb), v(xpre.refb))
let mux_top_drop_uv = 1e6 * (v(tapp) - v(mp))
let mux_top_vgs_mv = 1000 * (v(sel1) - v(tapp))
print follower_vgs_mv follower_source_headroom_mv low_gate_vgs_mv low_tail_vds_mv mux_top_drop_uv mux_top_vgs_mv
.endc
.end

* Operating point of a fine slice's preamplifier at the top threshold (33 LSB)

* The select driver's operating point needs KLU at ss_cold
.options klu

vdda vdda 0 {vdd}
vbiassrc biassrc 0 {vdd}
ibias biassrc ibias 20u
xbias ibias vbn vbp vdda 0 bias

* hold nodes at the trip point of 33 LSB, ladder ends through their tap followers
vholdp holdp 0 {0.21 + 33 * 0.00625}
vholdn holdn 0 {0.21 - 33 * 0.00625}
vtapp tapp 0 0.41625
vtapn tapn 0 0.00375
vrcm vrcm 0 0.21
xfollowp holdp linep vbp vdda 0 follower m=16
xfollown holdn linen vbp vdda 0 follower m=16
xtapp tapp ftapp vbp vdda 0 follower m=1
xtapn tapn ftapn vbp vdda 0 follower m=1
xtapc vrcm fvrcm vbp vdda 0 follower m=1

* b = 1 selects the tap1 pair, the top one
vc0 c0 0 0
vc2 c2 0 0
vcal cal 0 0
xselect c0 c2 cal sel0 sel0b sel1 sel1b selc selcb vdda 0 muxdrive
xmux fvrcm fvrcm ftapp ftapn fvrcm sel0 sel0b sel1 sel1b selc selcb rp rn vdda 0 refmux

* test currents for the switch resistances, off in the first operating point
itestp rp 0 0
itestn 0 rn 0

vrst rst 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
* preamplifier and trim DAC only: the latches add no bias point
xpre linep linen rp rn outp outn trima trimb rst vbn vdda 0 preamp
xdac d0 d1 d2 d3 d4 d5 cal trima trimb vbn vdda 0 trimdac

.control
op
print v(linep) v(linen) v(rp) v(rn) v(ftapp) v(ftapn) v(vbp) v(vbn)
print v(trima) v(trimb) v(xpre.refa) v(xpre.refb)
print v(xpre.s1p) v(xpre.s1n) v(xpre.tail2) v(sel1) v(sel1b)
let follower_vgs_mv = 1000 * (v(linep) - v(holdp))
let follower_source_headroom_mv = 1000 * (v(vdda) - v(linep))
let tap_follower_headroom_mv = 1000 * (v(vdda) - v(ftapp))
let low_gate_vgs_mv = 1000 * (v(linen) - v(trimb))
let low_tail_vds_mv = 1000 * min(v(trimb), v(xpre.refb))
let mux_top_drop_uv = 1e6 * (v(ftapp) - v(rp))
let mux_top_nmos_vgs_mv = 1000 * (v(sel1) - v(ftapp))
let mux_top_pmos_vsg_mv = 1000 * (v(ftapp) - v(sel1b))
let mux_bottom_nmos_vgs_mv = 1000 * (v(sel1) - v(ftapn))
let mux_bottom_pmos_vsg_mv = 1000 * (v(ftapn) - v(sel1b))
print follower_vgs_mv follower_source_headroom_mv tap_follower_headroom_mv low_gate_vgs_mv low_tail_vds_mv
print mux_top_drop_uv mux_top_nmos_vgs_mv mux_top_pmos_vsg_mv mux_bottom_nmos_vgs_mv mux_bottom_pmos_vsg_mv
let top_drop = v(ftapp) - v(rp)
let bottom_drop = v(rn) - v(ftapn)
set top_drop = $&top_drop
set bottom_drop = $&bottom_drop

* 1 uA through each switch gives its on-resistance
alter itestp dc = 1u
alter itestn dc = 1u
op
let mux_top_ron_ohm = (v(ftapp) - v(rp) - $top_drop) / 1u
let mux_bottom_ron_ohm = (v(rn) - v(ftapn) - $bottom_drop) / 1u
print mux_top_ron_ohm mux_bottom_ron_ohm
.endc
.end

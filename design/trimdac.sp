* 6-bit trim current DAC, steers units between the signal pair's sources

* A higher code pulls more current from outb (the sign device's source), which
* raises the trip point. The fixed unit on outa makes code 32 balanced.
.subckt trimdac d0 d1 d2 d3 d4 d5 cal outa outb vbn vdda vss params: coarse=0
* local reference, 0.8 uA into 16 units (3.04 uA coarse)
xsink pref vbn vss vss sg13_lv_nmos w=1.6u l=2u ng=2
xpdio pref pref vdda vdda sg13_lv_pmos w=2u l=1u
xpcopy nref pref vdda vdda sg13_lv_pmos w={coarse ? 6.08u : 1.6u} l=1u
* 50 nA a unit, so a step is 1 mV on the 20 kohm degeneration. A coarse slice
* latches 0.44 ns after its reset ends, so its stage-2 and latch offsets reach
* the input at about 10 mV rms (12 mV at ff_hot): 190 nA units on its 10 kohm
* give 1.9 mV steps and a range of about +-61 mV at tt (+-64 mV at ff_hot),
* which takes an offset before trim of 57 mV with a quarter LSB to spare
* (coarse_reach). The residual is not monotonic in the step: one ss_cold
* sample left -3.4 mV with 1.75 mV steps and -2.6 mV with 1.9 mV
* (doc/notes/coarse-slice-offset.md). At 190 nA the same devices stay
* saturated, with the same drain capacitance on the preamplifier's source
* nodes; units twice as wide moved the coarse trip after a full-scale step
* from -0.80 LSB to -2.11 LSB at ss_cold (coarse_step).
xndio nref nref vss vss sg13_lv_nmos w=16u l=16u ng=16

* bit complements
xinvp0 d0b d0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xinvn0 d0b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp1 d1b d1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xinvn1 d1b d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp2 d2b d2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xinvn2 d2b d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp3 d3b d3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xinvn3 d3b d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp4 d4b d4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xinvn4 d4b d4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp5 d5b d5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xinvn5 d5b d5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvpc calb cal vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xinvnc calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u

* unit sources, w=1u l=16u each: 16 um2 holds the major carry within 0.5 step at 3 sigma
* Every bit is one device of 1 um fingers. The kit draws one mismatch value over
* the whole area, which gives a bit the same current error as its units drawn
* apart, and equal finger widths keep the narrow-width effect out of the carry.
xdummy outa nref vss vss sg13_lv_nmos w=1u l=16u
xbit0 src0 nref vss vss sg13_lv_nmos w=1u l=16u
xbit1 src1 nref vss vss sg13_lv_nmos w=2u l=16u ng=2
xbit2 src2 nref vss vss sg13_lv_nmos w=4u l=16u ng=4
xbit3 src3 nref vss vss sg13_lv_nmos w=8u l=16u ng=8
xbit4 src4 nref vss vss sg13_lv_nmos w=16u l=16u ng=16
xbit5 src5 nref vss vss sg13_lv_nmos w=32u l=16u ng=32

* Half units, each two unit devices in series so that it tracks the units. One
* sits on outa, the other goes to outb in conversion and to outa while cal is
* high. The trim search then sees the trip point half a step lower than
* conversion does, which centres the step that the search leaves
* (doc/notes/slice-trim-centring.md).
xhalfa1 outa nref halfa vss sg13_lv_nmos w=1u l=16u
xhalfa2 halfa nref vss vss sg13_lv_nmos w=1u l=16u
xhalfb1 srch nref halfb vss sg13_lv_nmos w=1u l=16u
xhalfb2 halfb nref vss vss sg13_lv_nmos w=1u l=16u

* steering switches, bit high to outb
xona0 outa d0b src0 vss sg13_lv_nmos w=1u l=0.13u
xonb0 outb d0 src0 vss sg13_lv_nmos w=1u l=0.13u
xona1 outa d1b src1 vss sg13_lv_nmos w=1u l=0.13u
xonb1 outb d1 src1 vss sg13_lv_nmos w=1u l=0.13u
xona2 outa d2b src2 vss sg13_lv_nmos w=1u l=0.13u
xonb2 outb d2 src2 vss sg13_lv_nmos w=1u l=0.13u
xona3 outa d3b src3 vss sg13_lv_nmos w=1u l=0.13u
xonb3 outb d3 src3 vss sg13_lv_nmos w=1u l=0.13u
xona4 outa d4b src4 vss sg13_lv_nmos w=1u l=0.13u
xonb4 outb d4 src4 vss sg13_lv_nmos w=1u l=0.13u
xona5 outa d5b src5 vss sg13_lv_nmos w=1u l=0.13u
xonb5 outb d5 src5 vss sg13_lv_nmos w=1u l=0.13u
xonah outa cal srch vss sg13_lv_nmos w=1u l=0.13u
xonbh outb calb srch vss sg13_lv_nmos w=1u l=0.13u
.ends trimdac

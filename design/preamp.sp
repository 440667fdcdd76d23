* Two-stage comparator preamplifier, differential difference first stage

* coarse=1 doubles the stage-1 current on half the degeneration, which keeps
* the stage-1 gain and halves the time that a source turned off by a
* full-scale step needs to catch up (doc/notes/preamp-source-memory.md); its
* trim DAC steps 1.9 mV rather than 1 mV.
.subckt preamp sigp sign refp refn outp outn trima trimb rst vbn vdda vss params: coarse=0
* signal pair, sources at trima and trimb
* l=1u in weak inversion keeps VGS near 0.4 V at ss_cold under the low gate.
* The coarse pair is twice as wide for the same density, so its half tails
* keep their headroom at ff_hot.
xsig1 s1n sigp trima vss sg13_lv_nmos w={coarse ? 32u : 16u} l=1u ng={coarse ? 4 : 2}
xsig2 s1p sign trimb vss sg13_lv_nmos w={coarse ? 32u : 16u} l=1u ng={coarse ? 4 : 2}
* 20 kohm degeneration (10 kohm coarse), about 0.6 V across it at full
* current, so the pair stays linear past 0.41 V
xdegsig trima trimb vss rppd w={coarse ? 1u : 2u} l={coarse ? 37.5u : 150u} b=0
* Fine: l=2u for four times the area of an l=1u mirror, because half-tail
* mismatch times the degeneration is the largest raw offset term. Coarse:
* l=1u, which puts less drain capacitance on the source node per amp, and a
* trim range 1.9 times the fine one covers the larger offset. w=45.85u rather
* than 48u hands the trim DAC's 190 nA units their current: a deck of the three
* coarse slices drew 10 uA less from VDDA at tt than with 150 nA units and
* w=46.8u (transient over four periods).
xtail1 trima vbn vss vss sg13_lv_nmos w={coarse ? 45.85u : 32u} l={coarse ? 1u : 2u} ng={coarse ? 6 : 4}
xtail2 trimb vbn vss vss sg13_lv_nmos w={coarse ? 45.85u : 32u} l={coarse ? 1u : 2u} ng={coarse ? 6 : 4}

* reference pair, identical
xref1 s1p refp refa vss sg13_lv_nmos w={coarse ? 32u : 16u} l=1u ng={coarse ? 4 : 2}
xref2 s1n refn refb vss sg13_lv_nmos w={coarse ? 32u : 16u} l=1u ng={coarse ? 4 : 2}
xdegref refa refb vss rppd w={coarse ? 1u : 2u} l={coarse ? 37.5u : 150u} b=0
xtail3 refa vbn vss vss sg13_lv_nmos w={coarse ? 45.85u : 32u} l={coarse ? 1u : 2u} ng={coarse ? 6 : 4}
xtail4 refb vbn vss vss sg13_lv_nmos w={coarse ? 45.85u : 32u} l={coarse ? 1u : 2u} ng={coarse ? 6 : 4}

* The trim DAC adds 32.5 units to each signal half tail at mid-code in
* conversion. A replica of its reference adds the same to each reference half
* tail, so the two pairs carry equal currents at every corner. A 1% difference
* moves the trip point at the top threshold by about 2.5 mV.
xrsink rpref vbn vss vss sg13_lv_nmos w=1.6u l=2u ng=2
xrpdio rpref rpref vdda vdda sg13_lv_pmos w=2u l=1u
xrpcopy rnref rpref vdda vdda sg13_lv_pmos w={coarse ? 6.08u : 1.6u} l=1u
xrndio rnref rnref vss vss sg13_lv_nmos w=16u l=16u ng=16
xrunit1 refa rnref vss vss sg13_lv_nmos w=32u l=16u ng=32
xrunit2 refb rnref vss vss sg13_lv_nmos w=32u l=16u ng=32
* half units as in the trim DAC, two units in series
xrhalf1a refa rnref rhalf1 vss sg13_lv_nmos w=1u l=16u
xrhalf1b rhalf1 rnref vss vss sg13_lv_nmos w=1u l=16u
xrhalf2a refb rnref rhalf2 vss sg13_lv_nmos w=1u l=16u
xrhalf2b rhalf2 rnref vss vss sg13_lv_nmos w=1u l=16u

* first-stage loads
* Fine: 6.6 kohm puts the stage-1 output at 0.62 V at ss_cold. With 7.5 kohm
* the conducting device of each pair left saturation at 33 LSB (gate 0.92 V,
* drain 0.55 V), and the stage-2 and latch offsets that the trim cancels at
* 0 LSB came back there (doc/notes/slice-threshold-error.md). Coarse: 3.75 kohm.
xload1 vdda s1p vss rppd w=2u l={coarse ? 28u : 49u} b=0
xload2 vdda s1n vss rppd w=2u l={coarse ? 28u : 49u} b=0

* Second stage, gain about 3.7. Its gates are most of the stage-1 load, and at
* w=16u l=1u they made the stage-1 time constant about 1.6 ns, so the decision
* still carried the previous sample. w=8u l=0.5u cuts it to about 0.6 ns for
* a pair offset near 1.5 mV (1 sigma).
xamp1 outn s1p tail2 vss sg13_lv_nmos w=8u l=0.5u
xamp2 outp s1n tail2 vss sg13_lv_nmos w=8u l=0.5u
* w=61u, because the higher stage-1 output gives this tail more Vds, and at
* w=64u it drew 2.4 uA more at tt than with the 7.5 kohm loads
xtail5 tail2 vbn vss vss sg13_lv_nmos w=61u l=1u ng=8
xload3 vdda outp vss rppd w=2u l=65u b=0
xload4 vdda outn vss rppd w=2u l=65u b=0

* reset switches
xinv rstb rst vdda vdda sg13_lv_pmos w=1u l=0.13u
xinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
* The stage-1 outputs sit at 0.55 V (coarse) to 0.62 V (fine) at ss_cold, where
* neither l=0.13u device conducts well. l=0.3u lowers the NMOS threshold to
* 0.34 V, and w=8u clears the 200 mV left by a full-scale input within the
* reset phase.
xrst1n s1p rst s1n vss sg13_lv_nmos w=8u l=0.3u ng=2
xrst1p s1p rstb s1n vdda sg13_lv_pmos w=2u l=0.13u
* stage-2 outputs at 0.75 V or more: the PMOS carries the reset
xrst2n outp rst outn vss sg13_lv_nmos w=2u l=0.13u
xrst2p outp rstb outn vdda sg13_lv_pmos w=4u l=0.13u
.ends preamp

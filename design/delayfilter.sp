* Low-pass from the slices' bias line vbn to the gate of the clock generator's delay sink

* The sink (clockgen xmn109, w=18u l=1u) sets the coarse latch delay from
* IBIAS. Its drain swings rail to rail every sample, and the gate charge that
* it takes when it enters triode and gives back when it is pulled up (about
* 17 fC at tt) lands on vbd, not on vbn. No DC current flows, so vbd sits at
* vbn and the delay still follows IBIAS at every corner.
.subckt delayfilter vbn vbd vss
* about 50 kohm; with the MIM below 0.2 us, 40 periods, so the kicks reach
* vbn spread over many samples (vbn ripple 0.055 mV against 0.43 mV with the
* gate on vbn, slice_offset at tt), and vbd is at vbn well within the 1024
* calibration cycles after power-up
xr vbn vbd vss rhigh w=0.5u l=17u
* 4 pF holds vbd's steps to about 4 mV peak to peak at tt (5 mV at ff_hot),
* which shortens the delay by at most 1 %; 1.9 pF shortened it by 3 % at ff_hot
xc vbd vss cap_cmim w=52u l=52u
.ends delayfilter

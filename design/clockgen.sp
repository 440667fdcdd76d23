* Clock generator, CLK4X to four 1.25 ns phases and the latch clocks

.subckt clockgen clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vbd vddd vss

* clock input buffer
xmn1 ckb clk4x vss vss sg13_lv_nmos w=0.5u l=0.13u  $ small load on the clock source
xmp2 ckb clk4x vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn3 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u  $ drives the six clocked gates of the counter
xmp4 ck ckb vddd vddd sg13_lv_pmos w=4u l=0.13u

* two-stage Johnson counter
xmn5 x1 b vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1, inverting while clock is low
xmp6 x1 ck x1_p vddd sg13_lv_pmos w=1u l=0.13u
xmp7 x1_p b vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn8 y1 x1 y1_n vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 pulls y down fast to keep the output glitch small
xmn9 y1_n ck vss vss sg13_lv_nmos w=1u l=0.13u
xmp10 y1 ck vddd vddd sg13_lv_pmos w=1u l=0.13u  $ precharge
xmn11 a ck a_n vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 3 pull-down kept weak against the evaluation glitch
xmn12 a_n y1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp13 a y1 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmn14 ab a vss vss sg13_lv_nmos w=1u l=0.13u  $ counter state and its complement
xmp15 ab a vddd vddd sg13_lv_pmos w=2u l=0.13u
xmn16 x2 ab vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1, inverting while clock is low
xmp17 x2 ck x2_p vddd sg13_lv_pmos w=1u l=0.13u
xmp18 x2_p ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn19 y2 x2 y2_n vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 pulls y down fast to keep the output glitch small
xmn20 y2_n ck vss vss sg13_lv_nmos w=1u l=0.13u
xmp21 y2 ck vddd vddd sg13_lv_pmos w=1u l=0.13u  $ precharge
xmn22 b ck b_n vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 3 pull-down kept weak against the evaluation glitch
xmn23 b_n y2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp24 b y2 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmn25 bb b vss vss sg13_lv_nmos w=1u l=0.13u
xmp26 bb b vddd vddd sg13_lv_pmos w=2u l=0.13u

* gap delays, each two slow inverters
xmn27 ad_i0 a vss vss sg13_lv_nmos w=0.3u l=0.5u  $ p2 waits for p1 to fall
xmp28 ad_i0 a vddd vddd sg13_lv_pmos w=0.6u l=0.5u
xmn29 ad ad_i0 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp30 ad ad_i0 vddd vddd sg13_lv_pmos w=0.6u l=0.5u
xmn31 abd_i0 ab vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp32 abd_i0 ab vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn33 abd abd_i0 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp34 abd abd_i0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn35 bd_i0 b vss vss sg13_lv_nmos w=0.3u l=0.5u  $ p3 waits for the slow fall of p2, with a MIM load
xmp36 bd_i0 b vddd vddd sg13_lv_pmos w=0.6u l=0.5u
xcd1 bd_i0 vss cap_cmim w=2.2u l=2.2u
xmn37 bd bd_i0 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp38 bd bd_i0 vddd vddd sg13_lv_pmos w=0.6u l=0.5u
xmn39 bbd_i0 bb vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp40 bbd_i0 bb vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn41 bbd bbd_i0 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp42 bbd bbd_i0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u

* p1, state 00, without a gap after p4
* p4 drives nothing outside this block, so p1 rises on bb and not on bbd.
* The gap (0.27 ns at ss_cold) goes to tracking, because at ss_cold the rising
* signal line still slewed after the sampling instant and pulled the floating
* hold node through the follower's gate-source capacitance (1.7 LSB after a
* full-scale step, doc/notes/th-acquisition.md).
xmn43 p1_n ab p1_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u  $ falls on the prompt input
xmn44 p1_n_s0 bb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp46 p1_n ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp47 p1_n bb vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn49 p1_b0 p1_n vss vss sg13_lv_nmos w=1.2u l=0.13u
xmp50 p1_b0 p1_n vddd vddd sg13_lv_pmos w=2.4u l=0.13u
xmn51 p1_b1 p1_b0 vss vss sg13_lv_nmos w=4u l=0.13u
xmp52 p1_b1 p1_b0 vddd vddd sg13_lv_pmos w=8u l=0.13u
xmn53 p1 p1_b1 vss vss sg13_lv_nmos w=6u l=0.13u  $ driver
xmp54 p1 p1_b1 vddd vddd sg13_lv_pmos w=12u l=0.13u

* T/H track clock, p1 held low with cal high. It is p1's last stage made a
* NOR with cal, so the sampling edge keeps the timing of p1 and the T/H stays
* open in calibration. p1_b0 and p1_b1 are sized for the two drivers.
xmn145 p1t p1_b1 vss vss sg13_lv_nmos w=8u l=0.13u
xmn146 p1t cal vss vss sg13_lv_nmos w=1u l=0.13u
xmp147 p1t_s cal vddd vddd sg13_lv_pmos w=24u l=0.13u ng=3  $ static in conversion
xmp148 p1t p1_b1 p1t_s vddd sg13_lv_pmos w=24u l=0.13u ng=3  $ two bootstrap clocks

* p2, state 10
xmn55 p2_n a p2_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u
xmn56 p2_n_s0 ad p2_n_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn57 p2_n_s1 bb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp58 p2_n a vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp59 p2_n ad vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp60 p2_n bb vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn61 p2_b0 p2_n vss vss sg13_lv_nmos w=0.9u l=0.13u
xmp62 p2_b0 p2_n vddd vddd sg13_lv_pmos w=1.8u l=0.13u
xmn63 p2_b1 p2_b0 vss vss sg13_lv_nmos w=3.5u l=0.13u
xmp64 p2_b1 p2_b0 vddd vddd sg13_lv_pmos w=6u l=0.13u
xmn65 p2 p2_b1 vss vss sg13_lv_nmos w=16u l=0.13u  $ driver
xmp66 p2 p2_b1 vddd vddd sg13_lv_pmos w=24u l=0.13u

* p3, state 11, one inverter for its light load
xmn67 p3_n a p3_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u
xmn68 p3_n_s0 b p3_n_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn69 p3_n_s1 bd vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp70 p3_n a vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp71 p3_n b vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp72 p3_n bd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn73 p3 p3_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp74 p3 p3_n vddd vddd sg13_lv_pmos w=3u l=0.13u

* p4, state 01
xmn75 p4_n ab p4_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u
xmn76 p4_n_s0 abd p4_n_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn77 p4_n_s1 b vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp78 p4_n ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp79 p4_n abd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp80 p4_n b vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn81 p4 p4_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp82 p4 p4_n vddd vddd sg13_lv_pmos w=3u l=0.13u

* fine latch clock
* A positive-edge master-slave flip-flop samples ab, so ckf rises with the
* CLK4X edge that ends the p4 state and falls with the edge that ends the p2
* state. The master is open while CLK4X is low, when the counter's outputs
* are still, so the counter's evaluation glitch never reaches it. The slow
* first buffer puts the latch about 0.75 ns after the fine reset ends and
* about 0.2 ns before the next p1 (doc/notes/adc-fine-timing.md).
xmn83 ckn ck vss vss sg13_lv_nmos w=1u l=0.13u
xmp84 ckn ck vddd vddd sg13_lv_pmos w=2u l=0.13u
xmn85 fm ckn ab vss sg13_lv_nmos w=0.5u l=0.13u  $ master, open while CLK4X is low
xmp86 fm ck ab vddd sg13_lv_pmos w=0.5u l=0.13u
xmn87 fmb fm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp88 fmb fm vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn89 fs ck fmb vss sg13_lv_nmos w=0.5u l=0.13u  $ slave, open while CLK4X is high
xmp90 fs ckn fmb vddd sg13_lv_pmos w=0.5u l=0.13u
xmn91 ckf_b0 fs vss vss sg13_lv_nmos w=0.3u l=0.3u  $ slow stage, about 0.25 ns at tt
xmp92 ckf_b0 fs vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcdf ckf_b0 vss cap_cmim w=1.2u l=1.2u  $ MIM load sets the delay
xmn93 ckf_b1 ckf_b0 vss vss sg13_lv_nmos w=2.7u l=0.13u
xmp94 ckf_b1 ckf_b0 vddd vddd sg13_lv_pmos w=5.4u l=0.13u
xmn95 ckf ckf_b1 vss vss sg13_lv_nmos w=12u l=0.13u  $ 20 latch clocks and 150 fF of wire
xmp96 ckf ckf_b1 vddd vddd sg13_lv_pmos w=24u l=0.13u

* coarse timing source, a in conversion and b with cal high
xmn97 calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp98 calb cal vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn99 xn a xn_s0 vss sg13_lv_nmos w=1u l=0.13u
xmn100 xn_s0 calb vss vss sg13_lv_nmos w=1u l=0.13u
xmn101 xn b xn_s1 vss sg13_lv_nmos w=1u l=0.13u
xmn102 xn_s1 cal vss vss sg13_lv_nmos w=1u l=0.13u
xmp103 xn_p a vddd vddd sg13_lv_pmos w=2u l=0.13u
xmp104 xn_p calb vddd vddd sg13_lv_pmos w=2u l=0.13u
xmp105 xn b xn_p vddd sg13_lv_pmos w=2u l=0.13u
xmp106 xn cal xn_p vddd sg13_lv_pmos w=2u l=0.13u
xmn107 x xn vss vss sg13_lv_nmos w=1u l=0.13u
xmp108 x xn vddd vddd sg13_lv_pmos w=2u l=0.13u

* x delayed, so ckc rises with p2. The delay sets how long the coarse
* preamplifiers amplify before their latches fire (rstc falls on x). Inverter
* chains loaded with MIM gave 0.33 ns at tt, 0.47 ns at ss_cold and 0.25 ns at
* ff_hot, and at ff_hot the coarse stage-2 and latch offsets then reached the
* input at 19 mV rms. Here a sink mirrored from vbn (IBIAS) discharges xd0, so
* the delay is C (VDD - Vm) / I, where the MIM and the supply move in opposite
* directions across the corners: 0.44, 0.48 and 0.43 ns from rstc to ckc at
* tt, ss_cold and ff_hot (doc/notes/coarse-slice-offset.md). Its gate is on
* vbd, vbn through the delay filter, which keeps the gate charge that the sink
* takes and gives back every sample off the slices' bias line
* (doc/notes/delay-sink-ripple.md).
xmn109 xd0 vbd vss vss sg13_lv_nmos w=18u l=1u  $ l of the bias cell's diode and its source on vss, so it mirrors IBIAS at every corner
xmp110 xd0 x vddd vddd sg13_lv_pmos w=1u l=0.13u  $ holds xd0 up against the sink while x is low
xcd2 xd0 vss cap_cmim w=1.14u l=1.14u  $ least MIM: the sink's own drain is most of the load
xmn111 xd1 xd0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp112 xd1 xd0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xcd3 xd0 vss cap_cmim w=1.14u l=1.14u
xmn117 x04_b xd1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ restores the slow edge
xmp118 x04_b xd1 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn119 x04 x04_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp120 x04 x04_b vddd vddd sg13_lv_pmos w=1u l=0.13u

* coarse latch clock, x and x delayed
xmn121 ckc_n x ckc_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u
xmn122 ckc_n_s0 x04 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp123 ckc_n x vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmp124 ckc_n x04 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmn125 ckc ckc_n vss vss sg13_lv_nmos w=3u l=0.13u  $ 3 latch clocks and 50 fF of wire
xmp126 ckc ckc_n vddd vddd sg13_lv_pmos w=6u l=0.13u

* Coarse preamplifier reset, not x and not b delayed: p1 in conversion, p1
* and p2 with cal high. It falls on x, the edge that also starts the delay to
* ckc, so the coarse preamplifiers amplify for the same time in both modes.
xmn127 rstc_n xn rstc_n_s vss sg13_lv_nmos w=1u l=0.13u
xmn128 rstc_n_s bbd vss vss sg13_lv_nmos w=1u l=0.13u
xmp129 rstc_n xn vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp130 rstc_n bbd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn131 rstc_b0 rstc_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp132 rstc_b0 rstc_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xmn133 rstc_b1 rstc_b0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp134 rstc_b1 rstc_b0 vddd vddd sg13_lv_pmos w=3u l=0.13u
xmn135 rstc rstc_b1 vss vss sg13_lv_nmos w=4u l=0.13u  $ 3 reset inputs and wire
xmp136 rstc rstc_b1 vddd vddd sg13_lv_pmos w=8u l=0.13u

* register clock, rising with p2
xmn137 ckd_b0 p2_b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp138 ckd_b0 p2_b0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn139 ckd ckd_b0 vss vss sg13_lv_nmos w=2u l=0.13u  $ 50 fF to the controller
xmp140 ckd ckd_b0 vddd vddd sg13_lv_pmos w=4u l=0.13u

* wire loads
xcw7 ckf vss cparasitic c=150f  $ wire estimate
xcw8 p2 vss cparasitic c=150f  $ wire estimate
xcw9 p1 vss cparasitic c=50f  $ wire estimate
xcw14 p1t vss cparasitic c=30f  $ wire estimate
xcw10 ckc vss cparasitic c=50f  $ wire estimate
xcw11 rstc vss cparasitic c=50f  $ wire estimate

* Fine preamplifier reset, from the start of the p2 state (a rises) until
* about 0.5 ns after the falling CLK4X edge inside the p4 state. It covers the
* swap, the reference MUX change and the slew of the fine lines into the 20
* signal gates, which end about 1.4 ns after swen at tt, so that the stage-1
* sources have settled before the preamplifiers amplify. rstf = (a or b) and
* not(p4 state seen at that falling edge).
xp4n1 p4s a vss vss sg13_lv_nmos w=0.5u l=0.13u  $ p4s = nor(a, bb), the p4 state
xp4n2 p4s bb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4p1 p4s a p4m vddd sg13_lv_pmos w=1u l=0.13u
xp4p2 p4m bb vddd vddd sg13_lv_pmos w=1u l=0.13u
xgn1 gm ck p4s vss sg13_lv_nmos w=0.5u l=0.13u  $ master, open while CLK4X is high
xgp1 gm ckn p4s vddd sg13_lv_pmos w=0.5u l=0.13u
xgn2 gmb gm vss vss sg13_lv_nmos w=0.5u l=0.13u
xgp2 gmb gm vddd vddd sg13_lv_pmos w=1u l=0.13u
xgn3 gs ckn gmb vss sg13_lv_nmos w=0.5u l=0.13u  $ slave, open while CLK4X is low
xgp3 gs ck gmb vddd sg13_lv_pmos w=0.5u l=0.13u

* gs is not p4s, half a clock late, and gsd its buffered copy
xgd1n gsi gs vss vss sg13_lv_nmos w=0.3u l=0.3u
xgd1p gsi gs vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xgd2n gsd gsi vss vss sg13_lv_nmos w=0.5u l=0.13u
xgd2p gsd gsi vddd vddd sg13_lv_pmos w=1u l=0.13u

* rstf_n = not((a or b) and gsd); a or b covers the p2, p3 and p4 states
* without a gap, because b rises before a falls
xfn1 rstf_n a rf1 vss sg13_lv_nmos w=1u l=0.13u
xfn2 rstf_n b rf1 vss sg13_lv_nmos w=1u l=0.13u
xfn3 rf1 gsd vss vss sg13_lv_nmos w=1u l=0.13u
xfp1 rstf_n gsd vddd vddd sg13_lv_pmos w=1u l=0.13u
xfp2 rstf_n a rfp vddd sg13_lv_pmos w=2u l=0.13u
xfp3 rfp b vddd vddd sg13_lv_pmos w=2u l=0.13u
xfb0n rstf_b0 rstf_n vss vss sg13_lv_nmos w=0.9u l=0.13u
xfb0p rstf_b0 rstf_n vddd vddd sg13_lv_pmos w=1.8u l=0.13u
xfb1n rstf_b1 rstf_b0 vss vss sg13_lv_nmos w=3.5u l=0.13u
xfb1p rstf_b1 rstf_b0 vddd vddd sg13_lv_pmos w=6u l=0.13u
xfdn rstf rstf_b1 vss vss sg13_lv_nmos w=16u l=0.13u
xfdp rstf rstf_b1 vddd vddd sg13_lv_pmos w=24u l=0.13u
xcw12 rstf vss cparasitic c=150f  $ wire estimate
.ends clockgen

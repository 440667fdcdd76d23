* Clock generator, CLK4X to four 1.25 ns phases and the latch clocks

.subckt clockgen clk4x cal p1 p2 p3 p4 ckc ckf swen ckd vddd vss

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

* p1, state 00
xmn43 p1_n ab p1_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u  $ falls on the prompt input, rises on the delayed one
xmn44 p1_n_s0 bb p1_n_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn45 p1_n_s1 bbd vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp46 p1_n ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp47 p1_n bb vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp48 p1_n bbd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn49 p1_b0 p1_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp50 p1_b0 p1_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xmn51 p1_b1 p1_b0 vss vss sg13_lv_nmos w=1.8u l=0.13u
xmp52 p1_b1 p1_b0 vddd vddd sg13_lv_pmos w=3.6u l=0.13u
xmn53 p1 p1_b1 vss vss sg13_lv_nmos w=6u l=0.13u  $ driver
xmp54 p1 p1_b1 vddd vddd sg13_lv_pmos w=12u l=0.13u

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

* fine latch clock, the complement of a
xmn83 ckf_d0 ab vss vss sg13_lv_nmos w=0.3u l=0.3u  $ slow stage, ckf falls about 0.1 ns after p1
xmp84 ckf_d0 ab vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn85 ckf_b0 ckf_d0 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp86 ckf_b0 ckf_d0 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmn87 ckf_b1 ckf_b0 vss vss sg13_lv_nmos w=3u l=0.13u
xmp88 ckf_b1 ckf_b0 vddd vddd sg13_lv_pmos w=6u l=0.13u
xmn89 ckf ckf_b1 vss vss sg13_lv_nmos w=12u l=0.13u  $ 20 latch clocks and 150 fF of wire
xmp90 ckf ckf_b1 vddd vddd sg13_lv_pmos w=24u l=0.13u

* delay of a for the coarse latch clock
xmn91 ad0 a vss vss sg13_lv_nmos w=0.3u l=0.3u  $ slow stage
xmp92 ad0 a vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd2 ad0 vss cap_cmim w=1.95u l=1.95u  $ MIM load sets the 0.4 ns
xmn93 ad1 ad0 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp94 ad1 ad0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd3 ad1 vss cap_cmim w=1.95u l=1.95u
xmn95 ad2 ad1 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp96 ad2 ad1 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd4 ad2 vss cap_cmim w=1.95u l=1.95u
xmn97 ad3 ad2 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp98 ad3 ad2 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd5 ad3 vss cap_cmim w=1.95u l=1.95u
xmn99 a04_b ad3 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ restores the slow edge before the NAND stack
xmp100 a04_b ad3 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn101 a04 a04_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp102 a04 a04_b vddd vddd sg13_lv_pmos w=1u l=0.13u

* coarse latch clock
xmn103 calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp104 calb cal vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn105 ckc_n1 a ckc_n1_s0 vss sg13_lv_nmos w=1.5u l=0.13u  $ p2 + 0.4 ns to the end of p3
xmn106 ckc_n1_s0 a04 ckc_n1_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn107 ckc_n1_s1 calb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp108 ckc_n1 a vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp109 ckc_n1 a04 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp110 ckc_n1 calb vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn111 ckc_n2 ab ckc_n2_s0 vss sg13_lv_nmos w=2u l=0.13u  $ p4 with cal high
xmn112 ckc_n2_s0 abd ckc_n2_s1 vss sg13_lv_nmos w=2u l=0.13u
xmn113 ckc_n2_s1 b ckc_n2_s2 vss sg13_lv_nmos w=2u l=0.13u
xmn114 ckc_n2_s2 cal vss vss sg13_lv_nmos w=2u l=0.13u
xmp115 ckc_n2 ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp116 ckc_n2 abd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp117 ckc_n2 b vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp118 ckc_n2 cal vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn119 ckc_x ckc_n1 ckc_x_s0 vss sg13_lv_nmos w=1u l=0.13u
xmn120 ckc_x_s0 ckc_n2 vss vss sg13_lv_nmos w=1u l=0.13u
xmp121 ckc_x ckc_n1 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp122 ckc_x ckc_n2 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn123 ckc_b0 ckc_x vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp124 ckc_b0 ckc_x vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmn125 ckc ckc_b0 vss vss sg13_lv_nmos w=3u l=0.13u  $ 3 latch clocks and 50 fF of wire
xmp126 ckc ckc_b0 vddd vddd sg13_lv_pmos w=6u l=0.13u

* swap enable
* swen = p4 or ckc delayed by about 0.3 ns. It tracks the coarse latch clock, so the swap
* closes after the coarse decision at every corner, and falls with p4 before p1 rises.
xmn127 swd0 ckc_b0 vss vss sg13_lv_nmos w=0.3u l=0.3u  $ slow stage
xmp128 swd0 ckc_b0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd6 swd0 vss cap_cmim w=1.6u l=1.6u  $ MIM load sets the 0.3 ns
xmn129 ckcd_b swd0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp130 ckcd_b swd0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn131 swen p4_n swen_s0 vss sg13_lv_nmos w=2u l=0.13u  $ swap driver, about 30 fF
xmn132 swen_s0 ckcd_b vss vss sg13_lv_nmos w=2u l=0.13u
xmp133 swen p4_n vddd vddd sg13_lv_pmos w=2u l=0.13u
xmp134 swen ckcd_b vddd vddd sg13_lv_pmos w=2u l=0.13u

* register clock, rising with p2
xmn135 ckd_b0 p2_b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp136 ckd_b0 p2_b0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn137 ckd ckd_b0 vss vss sg13_lv_nmos w=2u l=0.13u  $ 50 fF to the controller
xmp138 ckd ckd_b0 vddd vddd sg13_lv_pmos w=4u l=0.13u

* wire loads
xcw7 ckf vss cparasitic c=150f  $ wire estimate
xcw8 p2 vss cparasitic c=150f  $ wire estimate
xcw9 p1 vss cparasitic c=50f  $ wire estimate
xcw10 ckc vss cparasitic c=50f  $ wire estimate

.ends clockgen

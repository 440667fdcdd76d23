* Ancsub clock generator: 800 MHz in, four 1.25 ns phases and the latch clocks out, on VDDD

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

* short delays for the non-overlap gaps
xmn27 ad_i0 a vss vss sg13_lv_nmos w=0.3u l=0.3u  $ non-overlap gap
xmp28 ad_i0 a vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn29 ad_i1 ad_i0 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp30 ad_i1 ad_i0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn31 ad_i2 ad_i1 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp32 ad_i2 ad_i1 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn33 ad ad_i2 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp34 ad ad_i2 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn35 abd_i0 ab vss vss sg13_lv_nmos w=0.3u l=0.3u  $ non-overlap gap
xmp36 abd_i0 ab vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn37 abd abd_i0 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp38 abd abd_i0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn39 bd_i0 b vss vss sg13_lv_nmos w=0.3u l=0.3u  $ non-overlap gap
xmp40 bd_i0 b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn41 bd_i1 bd_i0 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp42 bd_i1 bd_i0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn43 bd_i2 bd_i1 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp44 bd_i2 bd_i1 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn45 bd bd_i2 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp46 bd bd_i2 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn47 bbd_i0 bb vss vss sg13_lv_nmos w=0.3u l=0.3u  $ non-overlap gap
xmp48 bbd_i0 bb vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xmn49 bbd bbd_i0 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp50 bbd bbd_i0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u

* p1
xmn51 p1_n ab p1_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u  $ rises on the delayed input, falls on the prompt one
xmn52 p1_n_s0 bb p1_n_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn53 p1_n_s1 bbd vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp54 p1_n ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp55 p1_n bb vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp56 p1_n bbd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn57 p1_b0 p1_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp58 p1_b0 p1_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xmn59 p1_b1 p1_b0 vss vss sg13_lv_nmos w=1.8u l=0.13u
xmp60 p1_b1 p1_b0 vddd vddd sg13_lv_pmos w=3.6u l=0.13u
xmn61 p1 p1_b1 vss vss sg13_lv_nmos w=6u l=0.13u  $ driver
xmp62 p1 p1_b1 vddd vddd sg13_lv_pmos w=12u l=0.13u

* p2
xmn63 p2_n a p2_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u  $ rises on the delayed input, falls on the prompt one
xmn64 p2_n_s0 ad p2_n_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn65 p2_n_s1 bb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp66 p2_n a vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp67 p2_n ad vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp68 p2_n bb vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn69 p2_b0 p2_n vss vss sg13_lv_nmos w=0.9u l=0.13u
xmp70 p2_b0 p2_n vddd vddd sg13_lv_pmos w=1.8u l=0.13u
xmn71 p2_b1 p2_b0 vss vss sg13_lv_nmos w=3.5u l=0.13u
xmp72 p2_b1 p2_b0 vddd vddd sg13_lv_pmos w=6u l=0.13u
xmn73 p2 p2_b1 vss vss sg13_lv_nmos w=16u l=0.13u  $ driver
xmp74 p2 p2_b1 vddd vddd sg13_lv_pmos w=24u l=0.13u

* p3
xmn75 p3_n a p3_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u  $ rises on the delayed input, falls on the prompt one
xmn76 p3_n_s0 b p3_n_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn77 p3_n_s1 bd vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp78 p3_n a vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp79 p3_n b vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp80 p3_n bd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn81 p3_b0 p3_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp82 p3_b0 p3_n vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn83 p3_b1 p3_b0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp84 p3_b1 p3_b0 vddd vddd sg13_lv_pmos w=1.6u l=0.13u
xmn85 p3 p3_b1 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ driver
xmp86 p3 p3_b1 vddd vddd sg13_lv_pmos w=3u l=0.13u

* p4
xmn87 p4_n ab p4_n_s0 vss sg13_lv_nmos w=1.5u l=0.13u  $ rises on the delayed input, falls on the prompt one
xmn88 p4_n_s0 abd p4_n_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn89 p4_n_s1 b vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp90 p4_n ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp91 p4_n abd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp92 p4_n b vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn93 p4_b0 p4_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp94 p4_b0 p4_n vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn95 p4_b1 p4_b0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp96 p4_b1 p4_b0 vddd vddd sg13_lv_pmos w=1.6u l=0.13u
xmn97 p4 p4_b1 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ driver
xmp98 p4 p4_b1 vddd vddd sg13_lv_pmos w=3u l=0.13u

* fine latch clock, the complement of a, late by about 0.1 ns on p1
xmn99 ckf_d0 ab vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp100 ckf_d0 ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn101 ckf_d1 ckf_d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp102 ckf_d1 ckf_d0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn103 ckf_d2 ckf_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp104 ckf_d2 ckf_d1 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn105 ckf_b0 ckf_d2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp106 ckf_b0 ckf_d2 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmn107 ckf_b1 ckf_b0 vss vss sg13_lv_nmos w=3u l=0.13u
xmp108 ckf_b1 ckf_b0 vddd vddd sg13_lv_pmos w=6u l=0.13u
xmn109 ckf ckf_b1 vss vss sg13_lv_nmos w=12u l=0.13u  $ 20 latch clocks and 150 fF of wire
xmp110 ckf ckf_b1 vddd vddd sg13_lv_pmos w=24u l=0.13u

* 0.4 ns and 0.6 ns delays of a
xmn111 ad0 a vss vss sg13_lv_nmos w=0.3u l=0.3u  $ slow stage
xmp112 ad0 a vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd1 ad0 vss cap_cmim w=1.95u l=1.95u  $ real load for the delay
xmn113 ad1 ad0 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp114 ad1 ad0 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd2 ad1 vss cap_cmim w=1.95u l=1.95u
xmn115 ad2 ad1 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp116 ad2 ad1 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd3 ad2 vss cap_cmim w=1.95u l=1.95u
xmn117 ad3 ad2 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp118 ad3 ad2 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd4 ad3 vss cap_cmim w=1.95u l=1.95u
xmn119 ad4 ad3 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp120 ad4 ad3 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd5 ad4 vss cap_cmim w=1.2u l=1.2u
xmn121 ad5 ad4 vss vss sg13_lv_nmos w=0.3u l=0.3u
xmp122 ad5 ad4 vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcd6 ad5 vss cap_cmim w=1.2u l=1.2u
xmn123 a04_b ad3 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ restores the slow edge
xmp124 a04_b ad3 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn125 a04 a04_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp126 a04 a04_b vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn127 a06_b ad5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp128 a06_b ad5 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn129 a06 a06_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp130 a06 a06_b vddd vddd sg13_lv_pmos w=1u l=0.13u

* coarse latch clock: p2 + 0.4 ns to the end of p3, or p4 alone in calibration
xmn131 calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp132 calb cal vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn133 ckc_n1 a ckc_n1_s0 vss sg13_lv_nmos w=1.5u l=0.13u
xmn134 ckc_n1_s0 a04 ckc_n1_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn135 ckc_n1_s1 calb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp136 ckc_n1 a vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp137 ckc_n1 a04 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp138 ckc_n1 calb vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn139 ckc_n2 ab ckc_n2_s0 vss sg13_lv_nmos w=2u l=0.13u
xmn140 ckc_n2_s0 abd ckc_n2_s1 vss sg13_lv_nmos w=2u l=0.13u
xmn141 ckc_n2_s1 b ckc_n2_s2 vss sg13_lv_nmos w=2u l=0.13u
xmn142 ckc_n2_s2 cal vss vss sg13_lv_nmos w=2u l=0.13u
xmp143 ckc_n2 ab vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp144 ckc_n2 abd vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp145 ckc_n2 b vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp146 ckc_n2 cal vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn147 ckc_x ckc_n1 ckc_x_s0 vss sg13_lv_nmos w=1u l=0.13u
xmn148 ckc_x_s0 ckc_n2 vss vss sg13_lv_nmos w=1u l=0.13u
xmp149 ckc_x ckc_n1 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp150 ckc_x ckc_n2 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn151 ckc_b0 ckc_x vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp152 ckc_b0 ckc_x vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmn153 ckc ckc_b0 vss vss sg13_lv_nmos w=3u l=0.13u  $ 3 latch clocks and 50 fF of wire
xmp154 ckc ckc_b0 vddd vddd sg13_lv_pmos w=6u l=0.13u

* swap enable: p2 + 0.6 ns until p1 rises
xmn155 swen_m a swen_m_s0 vss sg13_lv_nmos w=1u l=0.13u
xmn156 swen_m_s0 a06 vss vss sg13_lv_nmos w=1u l=0.13u
xmp157 swen_m a vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp158 swen_m a06 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn159 swen_x bb swen_x_s0 vss sg13_lv_nmos w=1u l=0.13u
xmn160 swen_x_s0 swen_m vss vss sg13_lv_nmos w=1u l=0.13u
xmp161 swen_x bb vddd vddd sg13_lv_pmos w=1u l=0.13u
xmp162 swen_x swen_m vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn163 swen_b0 swen_x vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp164 swen_b0 swen_x vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn165 swen swen_b0 vss vss sg13_lv_nmos w=1u l=0.13u  $ swap driver, about 30 fF
xmp166 swen swen_b0 vddd vddd sg13_lv_pmos w=2u l=0.13u

* register clock, rising with p2
xmn167 ckd_b0 p2_b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp168 ckd_b0 p2_b0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmn169 ckd ckd_b0 vss vss sg13_lv_nmos w=2u l=0.13u  $ 50 fF to the controller
xmp170 ckd ckd_b0 vddd vddd sg13_lv_pmos w=4u l=0.13u

* wire loads
xcw7 ckf vss cparasitic c=150f  $ wire estimate
xcw8 p2 vss cparasitic c=150f  $ wire estimate
xcw9 p1 vss cparasitic c=50f  $ wire estimate
xcw10 ckc vss cparasitic c=50f  $ wire estimate

.ends clockgen

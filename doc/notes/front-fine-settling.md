# Fine-line settling after the swap

The fine line must be within 0.6 mV of its final value 0.8 ns before p4 rises, which is 1.075 ns after swen rises. We check it at ss_cold with the T/H holding a full-scale input (0.41 V and 0.01 V), both followers, the swap and 0.3 pF of slice load on each fine line, over three periods (straight, crossed, straight). The error is taken against the line's value at p4.

The first cut took 1.5 ns. Two things made it slow. The swap's gating ran through ten logic stages and the bootstrap before the switch conducted, 0.6 ns in all at ss_cold. And the follower's gate-source capacitance (0.6 pF at l=0.3 µm) was comparable to the 0.8 pF hold capacitor, so when the swap loaded the follower, the hold node followed the output by about a third and the follower's effective transconductance dropped by as much. Wider swap switches did not help, because their capacitance cost more than their resistance saved.

The fix has three parts. The switches now follow swen through two gates, and only the equalizer's closing is delayed, so the equalizer still opens before the switches close and closes after they open. The follower's input device went to l=0.2 µm at the same width, which keeps the ss_cold headroom and cuts its gate capacitance by a third. The hold capacitors went to 1.6 pF with twice the switch width, so R_on·C_H stays the same.

| Version | Settled (from swen) | Error 0.8 ns before p4 |
|---|---|---|
| First cut | 1.49 ns | 5.5 mV |
| Follower at l=0.2 µm, faster gating | 1.20 ns | 1.3 mV |
| and C_H = 1.6 pF | 1.06 ns | 0.54 mV |

The track time constant with an ideal source was 19 ps to 22 ps at tt and 25 ps to 31 ps at ss_cold (the higher value at the top of the input range). front-th-gain.md has the current figures.

## Steady-state bias

The figures above came from transients that started with the hold nodes floating. The operating point then put both follower outputs near VDDA with their current sources in triode, and vbp had to recover over some 50 ns through the gate capacitance of 32 units. During the first periods at ss_cold vbp sat up to 60 mV low, so the followers ran at too high a current. That made ss_cold look fast, and the recovery of vbp showed up as a follower drift of about 1 mV at tt and ff_hot.

benches/front_settle.sp now starts the hold nodes near their sampled values with `.ic`, and vbp then stays within 0.1 mV from period to period. It holds a full-scale input (0.41 V and 0.01 V through 50 Ω) over three periods (straight, crossed, straight) and prints the worst change of a fine line over the last 0.8 ns before p4 as `fine_settle_mv`, and the same for the follower outputs as `follower_creep_mv`. Run it with `signoff sim signoff/ancsub.toml front_settle --corner X`.

In steady state the slow part is the follower itself. The fine line follows its output to within 0.07 mV, and the output settles with a time constant of about 150 ps at tt. At ss_cold the line that must rise is the slow one, because only the current source pulls it up, and connecting the line pulls the output down by up to 130 mV first.

The swap's gate drivers were also changed. The three-high PMOS stacks that drove the bootstrap clocks came after the sign and cal inputs, although both settle before swen rises. Sign and cal now first form three select signals, and each switch's clock is a two-input NOR of closeb and its select, with 16 µm PMOS. The sign input now carries 18 µm of gate against 17 µm before, and the error at tt fell from 0.65 mV to 0.52 mV.

| Version (front_settle) | tt | ss_cold | ff_hot |
|---|---|---|---|
| First cut | 0.47 mV | 1.21 mV | 0.28 mV |
| New T/H, first-cut swap | 0.65 mV | | |
| New T/H and swap | 0.52 mV | 1.12 mV | 0.39 mV |

The T/H with its gain corrected delivers 4% more swing, and its lower common mode moves the bottom line another 15 mV, which is why the first-cut swap got worse with it. ss_cold is still about twice the 0.6 mV budget. What would help is more follower current at ss_cold (against the power budget), less load on the fine lines, or a precharge level above the midpoint so that both lines move down, where the input device drives them.

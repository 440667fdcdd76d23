# Fine-line settling after the swap

The fine line must be within 0.6 mV of its final value 0.8 ns before p4 rises, which is 1.075 ns after swen rises. We check it at ss_cold with the T/H holding a full-scale input (0.41 V and 0.01 V), both followers, the swap and 0.3 pF of slice load on each fine line, over three periods (straight, crossed, straight). The error is taken against the line's value at p4.

The first cut took 1.5 ns. Two things made it slow. The swap's gating ran through ten logic stages and the bootstrap before the switch conducted, 0.6 ns in all at ss_cold. And the follower's gate-source capacitance (0.6 pF at l=0.3 µm) was comparable to the 0.8 pF hold capacitor, so when the swap loaded the follower, the hold node followed the output by about a third and the follower's effective transconductance dropped by as much. Wider swap switches did not help, because their capacitance cost more than their resistance saved.

The fix has three parts. The switches now follow swen through two gates, and only the equalizer's closing is delayed, so the equalizer still opens before the switches close and closes after they open. The follower's input device went to l=0.2 µm at the same width, which keeps the ss_cold headroom and cuts its gate capacitance by a third. The hold capacitors went to 1.6 pF with twice the switch width, so R_on·C_H stays the same.

| Version | Settled (from swen) | Error 0.8 ns before p4 |
|---|---|---|
| First cut | 1.49 ns | 5.5 mV |
| Follower at l=0.2 µm, faster gating | 1.20 ns | 1.3 mV |
| and C_H = 1.6 pF | 1.06 ns | 0.54 mV |

The track time constant with an ideal source is 19 ps to 22 ps at tt and 25 ps to 31 ps at ss_cold (the higher value at the top of the input range).

The same check at tt and ff_hot gives 1.2 ns and 1.1 mV to 1.3 mV, which is worse than at ss_cold. Here the fine line is within 0.13 mV of the follower output, but the follower output itself still moves by about 1 mV in the last 0.8 ns before p4. With vbp held by an ideal source this drift halves (0.6 mV at tt), while 0.1 pF a unit of MIM decoupling from vbp to VDDA inside the follower did not help. This is still open.

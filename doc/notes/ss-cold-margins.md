# Margins at the top threshold at ss_cold

One operating point (benches/op_top.sp, `signoff sim signoff/ancsub.toml op_top --corner ss_cold`, schematic, no mismatch) holds a fine slice's preamplifier and trim DAC at the trip point of the top threshold, 33 LSB. The hold nodes sit at 0.21 V ± 0.206 V, the MUX selects the top tap pair (0.41625 V and 0.00375 V), and the bias cell takes 20 µA. This is the point where the headroom budget binds.

| Quantity | ss_cold | tt | ff_hot |
|---|---|---|---|
| Follower \|VGS\| at the top of the range | 506 mV | 430 mV | 345 mV |
| Follower current source, VDDA less the output | 157 mV | 354 mV | 558 mV |
| Low input device VGS (low gate less its source) | 375 mV | 281 mV | 190 mV |
| Low half tail VDS (lower of the signal and reference pairs) | 147 mV | 163 mV | 169 mV |

At ss_cold the follower's current source has 157 mV across it, only a few millivolts above its saturation voltage (doc/notes/front-ss-cold-op.md gives 158 mV from PSP), so the follower loses some gain at the very top of the range there. The input pairs are comfortable: the low device needs 375 mV against the 450 mV of the budget, and its half tail keeps 147 mV against the 80 mV planned.

The first reference path had NMOS MUX switches at ladder level. The MUX now switches tap follower outputs through transmission gates, and op_top prints the gate drive and on-resistance of its top and bottom switches (mux_top_ron_ohm, mux_bottom_ron_ohm). At tt these are 565 Ω and 282 Ω. doc/notes/ref-path.md gives the worst resistance over each side's range at every corner. The top tap follower has the same 157 mV across its current source at ss_cold as the signal follower, so slice 19 settles last.

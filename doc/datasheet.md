# Ancsub datasheet

Ancsub converts a 0.8 Vpp differential input to 6 bits at 200 MS/s. It is a two-step subranging converter. Three coarse comparators find the sign of the held input and whether its magnitude lies above 16 LSB, and 20 fine comparators then resolve the magnitude against one of two sets of ladder taps. Because the fine bank sees only the magnitude (the folded input), it needs 20 comparators rather than the 36 of a plain subranging converter with the same over-range, and the ladder needs only 66 segments.

## Operation

A sample period is 5 ns, cut into four phases of 1.25 ns by the clock generator from the 800 MHz CLK4X.

| Phase | What happens |
|---|---|
| P1 | The T/H tracks the input. The swap is open and the fine lines are tied together. The coarse preamplifiers are reset. |
| P1 falls | Sampling instant, about 0.1 ns before the fine latches reset. |
| P2 | The fine preamplifiers are reset. About 0.4 ns into P2 the coarse latches fire, and their outputs set the swap and the fine reference MUXes. CKD rises at the start of P2 and registers the previous sample's thermometer codes. |
| P3 | The fine lines settle to the magnitude and the fine preamplifiers amplify it. |
| P4 and the next P1 | The fine latches regenerate for half a period (2.5 ns). |

We give the fine latches half a period because they decide on the smallest inputs (code centres lie only 6 mV from their thresholds), and because their SR latches must hold still through the next CKD edge. The probability that a latch is still undecided falls as exp(−t/τ) with its regeneration time constant τ, so with 2.5 ns any τ below 100 ps leaves an undecided output less than once in e^25 (about 10^11) decisions. The latch's τ has not been measured yet.

The rate is set by this chain. The coarse latches fire 0.4 ns (tt) to 0.63 ns (ss_cold) after P2 begins, the swap closes about 0.3 ns later, the fine lines then need about 1 ns at ss_cold to settle, and the fine preamplifiers need what is left before P4 (doc/notes/logic-clockgen.md and doc/notes/front-fine-settling.md give the measured timing).

## The PMOS source follower

Each hold node drives a PMOS source follower with its body tied to its source. The body tie removes the body effect, so the follower's gain is set only by its own output conductance (about 0.976 at every corner, from th_thd) and its level shift does not depend on the signal. The follower lifts the 0.21 V hold level to about 0.7 V, where the NMOS input pairs of the slices work in weak inversion with enough headroom, and it isolates the hold capacitors from the 23 slices' input capacitance and kickback.

The follower's gain and level shift would by themselves move every threshold, because the ladder taps are exact. So each tap pair reaches its slice through two reference followers, which are the same cell at the same current density (30 µA against 480 µA for the signal lines). Signal and reference then see one gain and one shift, and the slices compare like with like.

## Interface

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | in | 0.21 V common mode, ±0.2 V each | analog input, driven through 50 Ω |
| VREFP, VREFN | in | 0.41625 V, 0.00375 V | ladder ends |
| CLK4X | in | VDDD CMOS, 800 MHz | four times the sample rate |
| IBIAS | in | 20 µA into the pin | bias reference |
| CAL | in | VDDD | calibration mode |
| TRIM_C0..C2, TRIM_F0..F19 | in | VDDA, 6 bits each | trim codes, mid-code 32; a higher code raises the slice's trip point |
| C[2:0], F[19:0] | out | VDDA | thermometer codes from the SR latches |
| CKD | out | VDDD | register clock for the controller |
| VDDA, VDDD, VSS | supply | 1.08 V to 1.32 V | analog, clock, common ground |

The controller registers C and F on the rising edge of CKD. It removes bubbles by a majority of three, counts the fine ones as t and forms m = 16·b + t − 3, where b = C2 or not C0. The output code is 32 + m for a positive sign (C1 high) and 31 − m for a negative one, clipped to 0 and 63. Block pins are listed in doc/blocks.md.

## Calibration

With CAL high the T/H keeps sampling and ties its two hold capacitors during hold, only the positive line's straight swap switch conducts, the fine lines stay tied, and every reference MUX puts VRCM on both of its outputs. Every slice then sees zero input through its own reference followers. The coarse latches fire in P4 with the fine ones, so the tied lines have settled. The mismatch of the two signal followers stays in the coarse trims and becomes one uniform offset of the converter.

## Measured so far

All figures are from the schematic, from the benches named, in the first complete CI pass of `signoff run signoff/ancsub.toml`. The whole converter has not completed a run yet, so its staircase, missing codes and power are not measured.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| THD of the held signal, 96.875 MHz, 0.8 Vpp | -74.2 dBc | -66.7 dBc | -62.5 dBc | th_thd |
| Follower gain | 0.976 | 0.974 | 0.975 | th_thd |
| Residual offset after trim, worst over 8 seeds | -2.94 mV | -3.31 mV | -2.94 mV | slice_offset |
| Wrong decisions 1 mV from the trip point, 4 seeds | 0 | 1 in two seeds | 0 | slice_decision |
| Hold nodes settled after power-up | 0.64 periods | 1.45 periods | 0.11 periods | startup |

The limits are the specification's: THD below -50 dBc, residual offset within ±0.25 LSB (3.125 mV), no wrong decision.

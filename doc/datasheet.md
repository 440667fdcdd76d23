# Ancsub datasheet

Ancsub converts a 0.8 Vpp differential input to 6 bits at 200 MS/s. It is a two-step subranging converter. Three coarse comparators find the sign of the held input and whether its magnitude lies above 16 LSB, and 20 fine comparators then resolve the magnitude against one of two sets of ladder taps. Because the fine bank sees only the magnitude (the folded input), it needs 20 comparators rather than the 36 of a plain subranging converter with the same over-range, and the ladder needs only 66 segments.

## Operation

A sample period is 5 ns, cut into four phases of about 0.95 ns, with gaps, by the clock generator from the 800 MHz CLK4X. The times below are from the adc bench's hand run at tt (schematic).

| Time after the sampling instant | What happens |
|---|---|
| before 0 (P1) | The T/H tracks the input. The swap is open and the fine lines are tied together. The coarse preamplifiers are reset. |
| 0 (P1 falls) | Sampling instant. The coarse preamplifiers start to amplify. |
| 0.35 ns (P2 rises) | The coarse latches fire (ckc), and the fine preamplifiers are reset from here (rstf). CKD rises and registers the previous sample's thermometer codes. |
| about 0.8 ns | The coarse outputs are valid and set the reference MUXes. |
| about 1.1 ns | swen closes the swap, once all three coarse latches have decided and a replica of the sign path has settled. |
| 2.2 ns | The fine reset ends, after the fine lines and the references have settled. |
| 3.0 ns (ckf, the falling CLK4X edge inside P4) | The fine latches fire and regenerate for half a period. |

The fine latches get half a period because they decide on the smallest inputs (code centres lie only 6 mV from their thresholds), and because their SR latches must hold still through the next CKD edge. The probability that a latch is still undecided falls as exp(−t/τ) with its regeneration time constant τ, so with 2.5 ns any τ below 100 ps leaves an undecided output less than once in e^25 (about 10^11) decisions. The latch's τ has not been measured yet.

The rate is set by the chain from the sampling instant to the fine latch: coarse amplification and decision, the swap and the MUX, the settling of the fine lines and references, and the fine amplification. The stage-1 pairs are degenerated, so a fine line that still moves passes its slope into the preamplifier output through the source capacitance. The fine reset therefore lasts until the lines have settled, and the fine preamplifiers amplify for about 0.85 ns. doc/notes/adc-fine-timing.md, doc/notes/logic-clockgen.md and doc/notes/swap-timing.md give the measured timing.

## The PMOS source follower

Each hold node drives a PMOS source follower with its body tied to its source. The body tie removes the body effect, so the follower's gain is set only by its own output conductance (about 0.976 at every corner, from th_thd) and its level shift does not depend on the signal. The follower lifts the 0.21 V hold level to about 0.7 V, where the NMOS input pairs of the slices work in weak inversion with enough headroom, and it isolates the hold capacitors from the 23 slices' input capacitance and kickback.

The follower's gain and level shift would by themselves move every threshold, because the ladder taps are exact. So every ladder tap drives its own reference follower, the same cell at the same current density (about 37 µA against 590 µA for the signal lines at tt), and each slice's MUX picks its two taps from these followers. Signal and reference then see one gain and one shift, and the slices compare like with like.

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

With CAL high the T/H keeps sampling and ties its two hold capacitors during hold, only the positive line's straight swap switch conducts, the fine lines stay tied, and every reference MUX puts the VRCM follower on both of its outputs. Every slice then sees zero input. The coarse preamplifiers stay in reset through P1 and P2, until the tied lines have settled, and their latches fire with P3, so they amplify for the same time as in conversion. The mismatch of the two signal followers stays in the coarse trims and becomes one uniform offset of the converter.

## Measured so far

All figures are from the schematic. The slice and T/H figures come from `signoff sim signoff/ancsub.toml BENCH` on this repository (8 mismatch samples a corner for slice_offset, 4 for slice_decision). The whole-converter figures come from the adc bench in a CI run on a clean clone (tt without mismatch, ss_cold and ff_hot with mismatch seed 1), described in the README.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Staircase code error, missing codes | 3.0 LSB, 7 | 7.0 LSB, 27 (seed 1) | 1.0 LSB, 6 (seed 1) | adc |
| VDDA power, ladder current excluded | 11.66 mW | 9.54 mW (seed 1) | 13.67 mW (seed 1) | adc |
| THD of the held signal, 96.875 MHz, 0.8 Vpp | -74.6 dBc | -66.2 dBc | -61.9 dBc | th_thd |
| Follower gain | 0.976 | | 0.975 | th_thd |
| Residual offset after trim, worst over 8 seeds | -2.69 mV | +6.19 mV | -3.06 mV | slice_offset |
| Wrong decisions 1 mV from the trip point, 4 seeds | 0 | 0 | 0 | slice_decision |
| Swap select settled before the switches conduct | 147 ps | 290 ps | 70 ps | swap_timing |

The limits are the specification's: code error within 1 LSB with no missing code, VDDA power at most 12 mW, THD below -50 dBc, residual offset within ±0.25 LSB (3.125 mV), no wrong decision. The typical staircase does not meet its limits yet: the fine reset ends before the fine lines have slewed into the 20 signal gates, so both banks over-read the magnitude at the top of each sub-range (signoff/pending, fine_timing; doc/notes/adc-fine-timing.md).

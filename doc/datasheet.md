# Ancsub datasheet

Ancsub converts a 0.8 Vpp differential input to 6 bits at 200 MS/s. It is a two-step subranging converter. Three coarse comparators find the sign of the held input and whether its magnitude lies above 16 LSB, and 20 fine comparators then resolve the magnitude against one of two sets of ladder taps. Because the fine bank sees only the magnitude (the folded input), it needs 20 comparators rather than the 36 of a plain subranging converter with the same over-range, and the ladder needs only 66 segments.

## Operation

A sample period is 5 ns, cut into four phases of about 0.95 ns, with gaps, by the clock generator from the 800 MHz CLK4X. The times below are from a hand run of the whole converter at tt (schematic, doc/notes/adc-fine-timing.md).

| Time after the sampling instant | What happens |
|---|---|
| before 0 (P1, P1T) | The T/H tracks the input, from the CLK4X edge that ends the P4 state, with no gap after P4 (1.14 ns at tt, 1.06 ns at ss_cold). The swap is open, and the fine lines float at the last sample's values while the fine latches resolve. The coarse preamplifiers are reset. |
| 0 (P1T falls) | Sampling instant. The coarse preamplifiers start to amplify, the fine preamplifiers are reset from here (rstf), and the fine lines are tied together until swen. |
| 0.26 ns (P2 rises) | CKD rises and registers the previous sample's thermometer codes. |
| about 0.47 ns | The coarse latches fire (ckc), about 0.44 ns after the coarse reset ends; a sink mirrored from IBIAS sets that delay (0.47 ns after the sampling instant at tt and ff_hot, 0.52 ns at ss_cold, in the coarse part of the slice_offset deck; the hand run of the whole converter gave 0.39 ns before this delay). |
| about 0.88 ns | The coarse outputs are valid; the reference MUXes switch about 0.4 ns later. |
| about 1.06 ns | swen closes the swap, once all three coarse latches have decided and a replica of the sign path has settled. |
| 3.15 ns | The fine reset ends, after the fine lines have slewed into the 20 signal gates and settled and the references have settled. |
| about 3.83 ns | P1 rises: the next sample is tracked, 0.06 ns before ckf at tt (fine_window, schematic); this was 4.09 ns before P1 lost its gap after P4. |
| 3.89 ns (ckf, the CLK4X edge that ends the P4 state, through a slow buffer) | The fine latches fire and regenerate for about 2.35 ns. |

The fine latches stay clocked for about 2.35 ns, so their SR latches hold still through the next CKD edge, but CKD registers their decisions about 1.37 ns after ckf at tt. That is the time a fine latch has to resolve, and the fine latches decide on the smallest inputs (code centres lie only 6 mV from their thresholds). A slice held 1 mV from its trip point at ss_cold had not resolved 0.8 ns after its latch clock (slice bench, hand run, doc/notes/adc-fine-timing.md), so the slice benches read their clocked decisions 1.35 ns after the latch clock. The latch's regeneration time constant has not been measured yet, so the rate of undecided outputs is not known.

The rate is set by the chain from the sampling instant to the fine latch: coarse amplification and decision, the swap and the MUX, the settling of the fine lines and references, and the fine amplification. The stage-1 pairs are degenerated, so a fine line that still moves passes its slope into the preamplifier output through the source capacitance. The fine reset therefore lasts until the lines have settled, and the fine preamplifiers amplify for about 0.75 ns, until ckf about 0.2 ns before the next track phase. doc/notes/adc-fine-timing.md, doc/notes/logic-clockgen.md and doc/notes/swap-timing.md give the measured timing.

### Timing budget at ss_cold

The slowest corner sets the rate. The table gives the latest time over the 64 staircase samples at which each step of the chain is done at ss_cold (a hand run of the adc bench's deck without mismatch, internal nodes saved, schematic, with p1 without the gap after p4, before the T/H pedestal compensation, which does not move the edges, and before the fine slice's 6.6 kohm loads). Settling is counted to within 1 mV of the value at the fine latch clock.

| Step | Done at (after the sampling instant) |
|---|---|
| Coarse latch clock ckc | 0.53 ns |
| swen closes the swap | 1.97 ns |
| Reference MUX select changes | 2.36 ns |
| Fine lines settled | 3.55 ns |
| References of f2 and f18 settled | 3.56 ns |
| Fine reset ends | 3.19 ns |
| Fine latch clock ckf | 3.88 ns |
| Controller register edge (second CKD) | 5.25 ns |

The budget is not met at ss_cold. The fine lines and the references should settle before the fine reset ends, with 20 % of the time from the sampling instant to spare (by 2.55 ns), and they settle 0.36 ns after it. After a change of sub-range the references take 1.2 ns from the select edge. Each tap follower then recharges, on its own 30 µA, the reference gates that its MUX switch now connects, which is the likely cause (not yet confirmed by a separate run). This stands in signoff/pending (timing_budget).

## The coarse comparators

A coarse slice has about 0.44 ns from the end of its reset to its latch clock (0.48 ns at ss_cold), and the staircase and any fast pulse put a full-scale input of the other sign just before a small one. In a degenerated pair the device whose gate falls turns off, and its source then falls only on its half-tail current. With the fine slices' sizes the +16 LSB coarse slice right after -32 LSB tripped at 10.4 LSB at tt, beyond the 3 LSB that the over-range takes. The coarse slices therefore run their first stage at twice the current on half the load and degeneration resistance, with pairs twice as wide. Their gain is that of the fine slices, and the lagging source catches up twice as fast. The same short time from reset to latch lets the stage-2 and latch offsets reach the input almost whole, and so the delay is set by a sink mirrored from IBIAS, which keeps it within 0.43 ns to 0.48 ns at every corner; an inverter chain gave 0.25 ns at ff_hot, where the coarse offsets then spread 19 mV rms. The sink's drain swings rail to rail every sample, so its gate takes vbn through an RC low-pass of about 50 kΩ and 4 pF (design/delayfilter.sp), and the gate charge that it takes and gives back stays off the slices' bias line: with a fine slice clocked by the clock generator and the other slices' bias gates on vbn, vbn ripples 0.052 mV to 0.058 mV peak to peak, against 0.36 mV to 0.48 mV with the sink's gate on vbn (slice_offset, `signoff sim`, 2 mismatch samples a corner, schematic, doc/notes/delay-sink-ripple.md). Before trim the 24 coarse slices of 8 mismatch samples spread 10.3 mV rms at tt, 8.5 mV at ss_cold and 11.9 mV at ff_hot (worst -25 mV). Their trim DAC steps 1.9 mV at tt (190 nA units on the 10 kΩ degeneration, 2.03 mV at ff_hot), for a range of about ±61 mV, 5.5 times the rms or more at every corner; no coarse trim rails in those runs, and with ±57 mV planted before trim the trim still reaches 4.5 mV past the threshold at ff_hot (slice_offset and coarse_reach, `signoff sim`, schematic, doc/notes/coarse-slice-offset.md). Right after a full-scale input of the other sign the ±16 LSB slices trip within 0.70 LSB of their thresholds at ss_cold (coarse_step, `signoff sim`, schematic; 0.23 LSB at tt and 0.14 LSB at ff_hot with the earlier delay and 1.5 mV steps), inside half the over-range. The converter draws 11.91 mW from VDDA at tt, against 11.32 mW in a CI run of the design with fine-sized coarse slices (adc, schematic).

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

With CAL high the T/H stops sampling (the clock generator holds its clock P1T low) and ties both hold capacitors to VRCM (ladder tap t33) in every phase, so whatever the input does at start-up never reaches a slice, only the positive line's straight swap switch conducts, the fine lines stay tied, and every reference MUX puts the VRCM follower on both of its outputs. Every slice then sees zero input. The coarse preamplifiers stay in reset through P1 and P2, until the tied lines have settled, and their latches fire with P3, so they amplify for the same time as in conversion. The mismatch of the two signal followers stays in the coarse trims and becomes one uniform offset of the converter. Calibration runs at VRCM, and in conversion the T/H kicks its hold nodes back up by the pedestal of its switches, so the signal pairs work within 9 mV of that common mode at every corner (-1 mV, +4 mV and -9 mV at tt, ss_cold and ff_hot, th_acquisition, schematic; the pedestal was 32 mV to 54 mV). The trim DAC moves a half unit in calibration, so that the up-and-down end of the search leaves the residual centred on zero rather than up to one step below it (doc/notes/slice-trim-centring.md).

## Measured so far

All figures are from the schematic, from a `.ci/run` of a clean clone of commit b50ca0d with the stock ngspice (8 mismatch samples a corner for slice_offset, 4 for slice_decision and 2 for adc, and one adc run without mismatch at tt), except where a row names a hand run.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Staircase code error, missing codes, no mismatch | 0 LSB, 0 | 1 LSB, 2 (hand run, before the fine slice's new loads) | 0 LSB, 0 (hand run, same) | adc |
| Staircase code error, missing codes, two mismatch samples | 0 and 0 LSB, 0 and 0 | 2 and 2 LSB, 8 and 4 | 1 and 0 LSB, 1 and 0 | adc |
| VDDA power, ladder current excluded | 11.95 mW | 9.73 mW (sample 1) | 14.26 mW (sample 1) | adc |
| Coarse trip at ±16 LSB after a full-scale input of the other sign, less the threshold | +0.23 LSB | -0.70 LSB | +0.70 LSB | coarse_step |
| THD of the held signal, 96.875 MHz, 0.8 Vpp | -74.9 dBc | -64.1 dBc | -66.4 dBc | th_thd |
| Held error against the source over steps up to full scale, converter's clocks | 1.39 mV | 5.05 mV | 0.52 mV | th_acquisition |
| Residual offset after trim of the fine slice, worst over 8 seeds | -1.94 mV | -2.31 mV | -2.44 mV | slice_offset |
| Offset before trim of the fine slice, worst over 8 seeds | -14.5 mV | -12.4 mV | -14.3 mV | slice_offset |
| Residual offset of the coarse slices at their thresholds, worst of 24 | ±1.875 mV | ±2.625 mV | +2.375 mV | slice_offset |
| Offset before trim of the coarse slices, rms of 24 (worst) | 10.3 mV (-21 mV) | 8.5 mV (-25 mV) | 11.9 mV (±23 mV) | slice_offset (`signoff sim` of 96217b8; worst figures the same in CI) |
| Coarse trim's reach past the threshold with ±57 mV planted before trim | | | 4.5 mV | coarse_reach |
| Wrong decisions 1 mV from the trip point, 4 seeds | 0 | 0 | 0 | slice_decision |
| Wrong decisions of the +16 LSB fine slice 1 mV from its trip point while the next full-scale input tracks | 0 | 0 | 0 | fine_window (clean-clone CI run of a6751ba, c2 compared with +18 LSB, doc/notes/fine-window-coarse-threshold.md) |
| Swap select settled before the switches conduct | 148 ps | 295 ps | 66 ps | swap_timing |
| Hold nodes apart with CAL high, full-scale input of alternating sign | 0.124 mV | 0.136 mV | 0.135 mV | cal_hold |

The limits are the specification's: code error within 1 LSB with no missing code, VDDA power at most 12 mW, THD below -50 dBc, residual offset within ±0.25 LSB (3.125 mV), no wrong decision; the held error, the coarse trip, the swap margin and the calibration hold are the project's own rows. The typical conversion meets them, with mismatch too, except the residual offset: the fine slice leaves ±3.125 mV in 2 of 30 mismatch samples at every corner (worst +4.44 mV at tt, make offset-sweep, schematic, doc/notes/offset-sweep.md), while the coarse slices stay within it in the 8 samples of every corner (worst -2.625 mV at ff_hot, slice_offset, schematic). At ss_cold the fine lines and references settle after the fine reset ends (the timing budget above) and the T/H still holds a few millivolts of the previous sample after a full-scale step, so the converter misses codes there; these stand in signoff/pending.

### Power by block

VDDA current at tt over the 64 samples of the staircase, in which the sub-range changes every sample (`make power-split`, bench power_split, schematic without mismatch, design of commit 7116cd7, doc/notes/power-split.md). The ladder current from VREFP and VREFN, the 20 µA into IBIAS and the clock generator's 0.80 mW on VDDD are not included.

| Block | Current | Power at 1.2 V |
|---|---|---|
| Fine slices (20) | 4.38 mA | 5.26 mW |
| Tap followers (67) | 2.47 mA | 2.96 mW |
| Signal followers (2) | 1.18 mA | 1.41 mW |
| Coarse slices (3) | 1.08 mA | 1.30 mW |
| Fine select driver | 0.47 mA | 0.56 mW |
| Swap | 0.18 mA | 0.22 mW |
| T/H with bootstraps | 0.17 mA | 0.20 mW |
| Swap enable and bias | 0.06 mA | 0.07 mW |
| Total | 9.98 mA | 11.98 mW |

The fine select driver's current charges the reference MUX select lines and flows only when the sub-range changes, so an input that stays within one sub-range draws about 9.5 mA (11.4 mW). The staircase is the worst case for it.

The transfer curve of the typical staircase (doc/transfer_tt.png) is written by scripts/transfer_plot.py from the staircase.txt of that CI run's adc run at tt, as `make staircase` writes build/staircase/transfer.png.

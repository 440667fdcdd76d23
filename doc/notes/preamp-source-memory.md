# Coarse decisions carried the previous sample (preamplifier source nodes)

## What was seen

With the later fine reset and latch (doc/notes/adc-fine-timing.md) and the fine lines started at their common mode, the adc bench at tt (`signoff sim signoff/ancsub.toml adc --corner tt --samples 0`, schematic, gear) still printed code_error_lsb 3 and 6 missing codes (with trapezoidal steps, as the bench now runs, 4 LSB and 7 missing codes, -9.5 LSB reading 18 as well). The inputs +12.5, +11.5 and +10.5 LSB all read code 45, and -12.5, -11.5 and -10.5 LSB all read 18. Both are m = 13 = 16 - 3: the coarse sub-range b was 1 and every fine slice read 0, so the +16 LSB coarse slice (c2) had decided high for inputs down to about +10.5 LSB, and the -16 LSB slice (c0) low for inputs up to about -10.5 LSB. The over-range absorbs a coarse error of up to 3 LSB, so +13.5 LSB and above read right.

In the staircase every such input follows a full-scale input of the other sign (+12.5 LSB comes right after -28.5 LSB). A hand run of the whole converter (DC trims as the trapezoidal run's search had set them, coarse 40 and fine 34, the twelve samples around these codes, internal nodes saved) gave the same codes and showed why. While the coarse preamplifier of c2 was in reset during the track phase, its stage-1 difference went from -320 mV to +10 mV for a line 3 LSB below the threshold, where a steady input leaves about -11 mV in reset. That +21 mV was still +4 mV at ckc, 0.37 ns after the reset ended, and the latch decided high.

## Cause

The stage-1 pairs are degenerated (20 kOhm between the two sources). A step of 41 LSB turns the device whose gate falls off, and its source then falls only on its half tail, about 30 uA, into the source node's capacitance (two pair devices, the half tail and the trim DAC's units). The device stays off for most of a nanosecond, while the other device's source follows its rising gate at once. Until the slow source has caught up, the pair's current leans towards the new input by more than the input asks, and the coarse preamplifier resets only its outputs, so it leaves reset with that lean and has 0.37 ns to undo it.

A lone slice (the slice bench's followers and MUX, threshold 16 LSB, trim code 32, no mismatch, input step of 0.3 ns at the start of a 0.85 ns reset, latch 0.37 ns after the reset ends, trip by bisection to 0.03 LSB) gave:

| Trip point (LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| steady input | 15.95 | 16.17 | 15.89 |
| after -28.5 LSB | 12.02 | 12.64 | 12.08 |

The same deck at -16 LSB after +28.5 LSB moved the trip by +3.94 LSB at tt.

## Tried: source switches (not adopted)

An NMOS switch between the sources of each pair (signal and reference), closed with the reset, was tried in copies of the preamplifier. Shorted sources follow the higher gate at once, so no pair keeps a lagging source through the reset, and at release the signal and reference pairs, whose inputs lie close to each other near the trip point, separate alike. In the lone deck:

| Switch | tt steady / after step | ss_cold | ff_hot |
|---|---|---|---|
| none | 15.95 / 12.02 | 16.17 / 12.64 | 15.89 / 12.08 |
| w=0.5u l=0.13u | 15.95 / 15.86 | 16.27 / 15.86 | 15.83 / 15.58 |
| w=1u l=0.13u | 16.02 / 15.64 | 16.14 / 16.08 | 15.86 / 15.42 |
| w=2u l=0.13u | 16.08 / 15.48 | 16.30 / 15.83 | |

The switches were first closed with the reset in every slice. In the fine slices that cost too much: slice_decision at ss_cold (`signoff sim signoff/ancsub.toml slice_decision --corner ss_cold`, 4 mismatch samples) still made no wrong decision, but its clocked trip points at 16 LSB spread from -0.8 mV to +20.9 mV and at 33 LSB from -7.2 mV to +11.8 mV, against -1.5 mV to +1.2 mV and -2.7 mV to +3.6 mV without the switches. Near a high threshold both pairs are switched hard while their sources are shorted, and at release each pair's sources separate on its own tail current; the trim DAC gives the signal pair's tails other currents than the replica gives the reference pair's, so the two transients differ and the difference is not trimmed at zero input. The fine slices need no switch, because their reset lasts until their sources have settled (doc/notes/adc-fine-timing.md), so the trial gave the preamplifier a separate pin, srst, which the coarse slices tied to rstc and the fine slices to ground.

In the coarse slices the same release costs less, because they are trimmed with the switches closing in calibration as well and decide only to within the over-range. The lone deck with ss_cold mismatch samples 1 to 4 (steady inputs, trim code 32) gave the trip at 16 LSB less the trip at 0 LSB, less 16 LSB:

| ss_cold sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| no switch (LSB) | +0.06 | +0.13 | +0.16 | +0.31 |
| w=1u switch (LSB; the added devices change the draw) | -1.22 | +0.03 | -0.03 | 0.00 |

So the switch can leave up to about 1.2 LSB at +-16 LSB that the trim at zero input does not see, against about 4 LSB of memory without it; the over-range takes up to 3 LSB.

With the switches in the coarse slices only, the adc bench at tt (`signoff sim signoff/ancsub.toml adc --corner tt --samples 0`, trapezoidal steps, 3083 s of CPU) read all 64 codes right (code_error_lsb 0, missing_codes 0), but its search set all three coarse trims to 0 (railed_trims 3). While the sources are shorted the trim DAC's current difference flows through the switch; after release it has to build the source separation on the source capacitance, and 0.37 ns before ckc is too short for that, so the trim hardly moves the coarse trip point and the search runs to the end of its range. The conversion came out right only because the over-range took the untrimmed coarse offsets. The same deck with gear stopped at 67.6 ns with a time step too small, when the three coarse latches, alike and at nearly zero input in calibration, fired together. The switches are therefore not in the design.

## Fix: a faster coarse stage 1

A bench of the coarse bank with the converter's own front end and clocks (benches/coarse_step: clock generator, T/H, signal followers, the three coarse slices behind their MUXes and tap followers, swap enable and swap, trim code 32, no mismatch) finds the trip of the +16 LSB slice right after -32 LSB and of the -16 LSB slice right after +32 LSB, to 0.1 LSB. With the real T/H the first-cut sizes tripped at 10.4 LSB at tt, 8.0 LSB at ss_cold and 12.3 LSB at ff_hot, so the lone deck above had understated the memory. The row coarse_step holds the worst of the two at 1.5 LSB, half the over-range.

We tried these in hand copies of that bench (c2 after -32 LSB, and the same input steady, trim code 32, LSB):

| Coarse stage 1 | tt step / steady | ss_cold | ff_hot | trim, 8 codes at tt |
|---|---|---|---|---|
| fine sizes (first cut) | 10.4 / 16.7 | 8.0 / 16.0 | 12.3 / 16.8 | +0.66 |
| twice the current, half the resistors | 14.3 / 16.5 | 11.3 / 15.8 | 14.3 / 18.1 | |
| the same with 32 um pairs, l=1u tails and 1 um degeneration (built) | 14.6 / 16.5 | 15.2 / 16.0 | 15.3 / 16.6 | +0.56 |
| the same with 40 um pairs | 14.7 / 16.6 | 16.9 / 16.0 | 15.3 / 16.6 | |
| fine sizes, each signal source switched to the reference source on its side during the reset | 16.1 / 16.0 | 18.4 / 16.0 | 15.9 / 16.0 | 0 |
| the same, switches released 0.17 ns before the reset ends | 16.9 / 16.8 | above 20 / 16.3 | 16.2 / 16.5 | +0.09 |

Twice the stage-1 current on half the load and degeneration resistance keeps the gain and, with 100 nA DAC units, the 1 mV trim step, and halves the time the lagging source needs. The wider pair keeps the half tails out of triode at ff_hot, where the narrow pair's steady trip drifted to 18 LSB, and the l=1u tails and the narrower degeneration resistor take capacitance off the source nodes. A 40 um pair loads the signal lines enough that at ss_cold they have not settled when the coarse latch fires. The coarse offset that the l=1u tails add is trimmed, and the over-range takes what is left.

Switching each signal source to the reference source on its side is the better memory fix on paper: near the trip point both sit at the same level, so nothing lags at release and the steady trip lands on 16.0 LSB. But while the switches are closed the comparison is made by two undegenerated pairs whose tails the trim DAC cannot unbalance, and the latch fires too soon after release for the degenerated stage to take over, so the trim has no effect. Released earlier, the switches open while the line is still moving at ss_cold, and the slice then read 0 up to 20 LSB.

The coarse slices now take `coarse=1` (design/preamp.sp, design/trimdac.sp): half tails of 60 uA (w=48u l=1u), 10 kOhm degeneration, 3.75 kOhm loads, pairs of w=32u l=1u and 100 nA DAC units (the units are now 150 nA and the half tails w=46.8u, doc/notes/coarse-slice-offset.md). coarse_step gives -1.36 LSB at tt, -0.80 LSB at ss_cold and +0.80 LSB at ff_hot (`signoff sim signoff/ancsub.toml coarse_step`, schematic). The VDDA power of the adc bench at tt rose from 11.32 mW to 11.91 mW (limit 12 mW).

The T/H clock matters here as well. Gating the bootstraps' clock with cal through a pass gate in the T/H delayed the start of tracking and cost 0.37 LSB at tt, and a copy of p1's NAND with cal as a fourth input loaded the slow bbd node and moved p1 55 ps later (0.47 LSB). The T/H now takes p1t, p1's last stage made a NOR with cal, whose edges reach the switch gates within 15 ps of the old ones (doc/notes/th-cal-tie.md).

## What is left

At ss_cold the signal lines settle only about 0.25 ns before ckc, so what memory is left there is the line's own lag, and it grows with any load added to the lines. The margin at tt is about 0.14 LSB on a 0.1 LSB search.

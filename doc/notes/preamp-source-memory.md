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

## What is left

The coarse memory stands: about 4 LSB at the +-16 LSB slices after a full-scale step of the other sign, 1 LSB more than the over-range takes (signoff/pending, staircase_tt). Ways that keep the trim acting are a larger half-tail current or a smaller source capacitance in the coarse slices only (a faster source slew), a later coarse latch, which the fine path can afford only by about 0.2 ns, or a trim injected where a source switch does not short it.

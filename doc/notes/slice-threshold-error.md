# Residual offset that grows with the threshold

## What was seen

slice_offset trims a fine slice at zero input in the calibration state and then finds its clocked trip points at -2, 0, 16, 17 and 33 LSB. Before this change the residual grew with the threshold at ss_cold, and residual_offset failed at ss_cold and ff_hot. The figures below are from `signoff sim signoff/ancsub.toml slice_offset --corner C --samples 8 -j 3` on the schematic (runs build/sim_base_ss, build/sim_base_tt and build/sim_base_ff_hot), and they agree with the last CI run.

| Run (schematic) | Residual at -2, 0, 16, 17, 33 LSB (mV) | Raw error at 0 and 33 LSB (mV) |
|---|---|---|
| ss_cold sample 8 | -0.56 -0.31 +1.19 +1.31 +6.69 | 10.99, 22.05 |
| ss_cold sample 4 | -0.19 -0.06 +1.19 +1.31 +3.56 | 14.68, 22.74 |
| ff_hot sample 8 | -0.19 -0.06 +0.94 +1.06 +3.44 | 22.59, 25.78 |
| ff_hot sample 7 | -3.19 -3.19 -2.56 -2.44 -1.19 | 4.48, 6.54 |
| tt sample 1 | -1.69 -1.81 -2.44 -2.44 -3.06 | 1.85, 0.53 |

Within ±3.125 mV were 6 of 8 runs at ss_cold, 8 at tt and 6 at ff_hot, and within ±2.5 mV 5, 6 and 6.

## Attribution by mismatch groups

We copied the cells outside design/ and took groups of devices out of the mismatch draw. A device taken out gets mm_ok=0, and the kit then draws no random number for it, so every later device would draw another value. Each such device is therefore followed by a dummy copy with mm_ok=1 and all its pins on its supply, which takes the same draws. The rest of the circuit then keeps the exact draw of the full sample. We checked this on a small deck, and the testbench copy without any group removed reproduced the operating point of the bench's ss_cold sample 8 to 0.1 µV and its clocked trip points at code 32 (10.93 mV and 21.90 mV against 10.99 mV and 22.05 mV). The contribution of a group is the full sample less the sample without that group, and the tables give its rms over the seeds.

The first run found static trip points from DC sweeps (zero crossing of the stage-2 outputs) at ss_cold, seeds 1 to 16. The second used clocked trip points as slice_offset takes them, at ss_cold, seeds 1 to 8, code 32. Here d33 is the trip point error at 33 LSB less that at 0 LSB, and gap0 is the error at 0 LSB less that in the calibration state.

| Group (ss_cold, schematic) | d33, static | d33, clocked | gap0, clocked |
|---|---|---|---|
| every device | 1.18 mV | 5.48 mV | 0.86 mV |
| StrongARM | not in a DC sweep | 4.08 mV | 0.06 mV |
| stage 2 (pair, tail, loads) | 0.21 mV | 2.18 mV | 0.07 mV |
| reference half tails | 0.65 mV | 2.11 mV | 0.06 mV |
| bias cell | 0.14 mV | 1.16 mV | 0.07 mV |
| signal half tails | 0.47 mV | 1.01 mV | 0.06 mV |
| stage-1 loads | 0.05 mV | 0.70 mV | 0.07 mV |
| degeneration resistors | 0.41 mV | 0.55 mV | 0.05 mV |
| trim DAC replica | 0.29 mV | 0.43 mV | 0.07 mV |
| reference pair | 0.14 mV | 0.36 mV | 0.06 mV |
| trim DAC | 0.22 mV | 0.33 mV | 0.07 mV |
| tap followers | 0.11 mV | 0.32 mV | 0.85 mV |
| signal pair | 0.14 mV | 0.28 mV | 0.06 mV |
| signal followers | 0.11 mV | 0.21 mV | 0.07 mV |
| reference MUX | | 0.05 mV | 0.11 mV |

The threshold error is mostly a clocked effect (5.48 mV against 1.18 mV static), and it comes from the offsets behind stage 1, the StrongARM and stage 2. The tail and bias terms partly act through the same path, because they set how much raw offset the trim cancels. In every sample d33 followed the raw offset at code 32 (seed 8: 10.9 mV raw, 11.0 mV d33).

We then put a known offset into a slice without mismatch and took the clocked trip point at 0 and 33 LSB: 20 mV in series with the StrongARM's positive input, 5 mV at the stage-2 gate, and 200 nA between the signal half tails (as the trim DAC does) or between the reference half tails.

| Injected offset (schematic, no mismatch) | ss_cold | tt | ff_hot |
|---|---|---|---|
| StrongARM, shift at 33 LSB over that at 0 LSB | 1.489 | 1.040 | 1.052 |
| stage 2 | 1.526 | 1.044 | 1.056 |
| signal half tails (trim DAC) | 1.211 | 1.015 | 1.000 |
| reference half tails | 1.211 | 0.985 | 0.984 |
| StrongARM, static decisions | 1.137 | | |

At ss_cold an offset behind stage 1 counts 1.49 times as much at 33 LSB as at 0 LSB, while the trim DAC's correction grows only 1.21 times. The trim cancels such an offset at 0 LSB, so 0.28 of it comes back at 33 LSB. With the 4 mV to 6 mV rms of StrongARM and stage-2 offset at the input, this is the +6.69 mV of ss_cold sample 8.

## Cause

An operating point at ss_cold, 33 LSB (x = 412.5 mV, no mismatch) shows the conducting device of each stage-1 pair (xsig1 and xref1, 50 µA) with its gate at 0.923 V, its source at 0.441 V and its drain at the stage-1 output, 0.554 V. Its Vds of 0.113 V lies below its Vdsat of 0.140 V, so it has left saturation. Its drain conductance is 111 µS (the device at the other side has 12 µS) and its gate-drain capacitance 14.7 fF (0.05 fF in saturation). Both load the stage-1 outputs, which lowers the stage-1 gain and slows it down, and at the latch instant the clocked gain at 33 LSB is about two thirds of that at 0 LSB. At tt and ff_hot the higher supply keeps the device saturated, and the ratio stays near 1.05.

The fix therefore has to give that device more drain-gate room at ss_cold. Its gate is set by the input and the followers, and its threshold by the body effect at the source, so the stage-1 output has to sit higher.

## Attempts

Each variant of the preamplifier was run through the injection test above (StrongARM ratio less trim DAC ratio, the share of a trimmed offset behind stage 1 that returns at 33 LSB), and the two best through a clocked trim and trip point sweep at ss_cold, seeds 1 to 16 (trim as in the bench, residual before the quantization of the bisection). Half-tail currents are at 0 LSB.

| Variant (schematic) | Half tail, ss_cold / tt | Stage-1 output, ss_cold | Returning share, ss_cold / tt / ff_hot |
|---|---|---|---|
| as before: tails w=32u l=2u, loads 7.5 kohm | 31.9 / 28.6 µA | 0.552 V | 0.28 / 0.025 / 0.05 |
| tails w=27.2u | 25.4 / 23.1 µA | 0.655 V | 0.036 / 0.06 / 0.04 to 0.09 |
| tails w=28.8u | not taken | 0.622 V | 0.043 / 0.045 / 0.063 |
| tails w=24u | not taken | 0.720 V | 0.076 / not run / not run |
| tails w=32u l=3u, 1.5 times the area | 26.6 / 22.3 µA | 0.636 V | 0.043 / 0.065 / 0.115 |
| loads 6.2 kohm (l=46u) | 31.9 / 28.6 µA | not taken | 0.023 / 0.04 / 0.05 |
| loads 6.6 kohm (l=49u) | 31.9 / 28.6 µA | 0.619 V | 0.032 / 0.042 / 0.057 to 0.073 |
| loads 7.0 kohm (l=52u) | 31.9 / 28.6 µA | not taken | 0.07 / not run / 0.08 |

Less tail current raises the stage-1 output as well, but the pair then steers a larger share of its current at 33 LSB, and at ff_hot, where the degeneration is lowest, the device at the other side nearly turns off and the ratio grows again. The longer tails also track the bias reference differently over the corners (22.3 µA at tt against 26.6 µA at ss_cold). The ratios resolve about ±0.02, so the loads of 6.2 kohm to 6.6 kohm and the tails of w=27.2u do about equally well.

| Clocked sweep, ss_cold, seeds 1 to 16 (schematic) | d33 rms | d33 worst | gap0 rms | Residual at 33 LSB, rms / worst |
|---|---|---|---|---|
| as before | 2.99 mV | +6.94 mV | 1.14 mV | 3.39 / +7.27 mV |
| tails w=27.2u | 1.45 mV | +2.72 mV | 1.14 mV | 1.90 / +4.55 mV |
| loads 6.6 kohm | 1.31 mV | +2.62 mV | 1.13 mV | 1.76 / +4.27 mV |

The worst residuals left in this sweep are samples whose tap followers differ by 2 mV to 3 mV (see below).

## Fix

The fine stage-1 loads are now 6.6 kohm (rppd w=2u l=49u instead of l=56u), which puts the stage-1 output at 0.62 V at ss_cold. At 33 LSB the conducting device then has Vds 0.173 V against its Vdsat of 0.138 V, and its drain conductance falls to 39 µS. We chose the loads over the tails because they keep the stage-1 currents and the steered share where they were, and the faster stage-1 time constant makes up for the lower DC gain: a 20 mV StrongARM offset moves the clocked trip point at 0 LSB by -12.83 mV at ss_cold (before, -13.77 mV), -16.93 mV at tt (-16.23 mV) and -20.68 mV at ff_hot (-19.34 mV). The coarse slices keep their 3.75 kohm.

The higher stage-1 output also gives the stage-2 tail more Vds, and at w=64u it then drew 2.4 µA more at tt and 3.6 µA more at ss_cold (operating points at zero input, no mismatch). It is now w=61u, which brings it to 80.6 µA at tt (83.0 µA before). The injection figures and the sweeps above were taken with w=64u.

## ff_hot sample 7

The residual of ff_hot sample 7 sat 3.2 mV below zero at 0 LSB, which is 2.5 trim steps. A clocked trim of that sample in the attribution copy ended with the trip point 0.18 mV below zero in the calibration state, where VRCM's follower drives both reference gates, and at 0 LSB it lay at -3.13 mV. With the tap followers out of the draw it lay at -0.32 mV. A DC sweep of the same sample put the difference between the two tap followers of the 0 LSB pair at -2.86 mV. The calibration cannot see this difference, because it never uses those followers, so the search ending below zero accounts for only 0.18 mV of it. The tap followers (m=1, about 6 µm² of input device) differ by 0.86 mV to 1.14 mV rms between the pair of a threshold, and by up to 2.9 mV in the eight samples at ff_hot.

## Figures after

`signoff sim signoff/ancsub.toml slice_offset --corner C --samples 8 -j 3` with the new loads, the stage-2 tail of w=61u and the cal pin of the trim DAC (doc/notes/slice-trim-centring.md), schematic, runs build/sim_new2_off_ss_cold, build/sim_new2_off_tt and build/sim_new2_off_ff_hot. The added half units change the order of the mismatch draws, so a sample number no longer draws the same slice as before.

| Corner (schematic) | Worst residual | Runs within ±2.5 mV | Runs within ±3.125 mV | Raw error at 0 LSB, rms | Trim step, mean (range) |
|---|---|---|---|---|---|
| ss_cold | -2.31 mV (sample 3) | 8 of 8 | 8 of 8 | 7.93 mV | 0.958 mV (0.842 to 1.051) |
| tt | -1.94 mV (samples 1 and 6) | 8 of 8 | 8 of 8 | 8.43 mV | 1.187 mV (1.076 to 1.272) |
| ff_hot | -2.44 mV (sample 7) | 8 of 8 | 8 of 8 | 8.28 mV | 1.337 mV (1.237 to 1.414) |

Before the change the raw error at 0 LSB had an rms of 8.62 mV, 9.94 mV and 13.00 mV (ss_cold, tt, ff_hot). The residual now changes by at most 2.3 mV from 0 to 33 LSB (ss_cold sample 8, -0.06 mV at 0 LSB and +2.19 mV at 33 LSB), where it changed by up to 7.0 mV. ff_hot sample 7 reads -2.44, -2.31, -1.81, -1.81 and -1.56 mV. Its tap followers are drawn as before, so it keeps their difference (-2.95 mV in the clocked attribution run), and it meets ±2.5 mV only because the centred search left its trip point about 0.6 mV above zero. An earlier run with the stage-2 tail still at w=64u (build/sim_new1_off_ff_hot) ended one code lower and read -3.56 mV at -2 LSB.

slice_decision (`signoff sim signoff/ancsub.toml slice_decision --corner C --samples 4 -j 3`, schematic, runs build/sim_new2_dec_C, and build/sim_head_dec_C from an export of the previous commit) made no wrong decision at any corner, before or after. The clocked trip points it prints, less the threshold, lie within:

| Corner (schematic) | 0 LSB | 16 LSB | 33 LSB |
|---|---|---|---|
| ss_cold, before | -1.99 to -0.04 mV | -1.52 to +1.21 mV | -2.70 to +3.56 mV |
| ss_cold, after | -2.31 to +0.82 mV | -1.91 to +1.52 mV | -2.23 to +1.37 mV |
| tt, before | -2.07 to +0.51 mV | -2.46 to +0.66 mV | -3.09 to +1.29 mV |
| tt, after | -1.60 to +0.27 mV | -1.68 to +0.51 mV | -1.91 to +0.74 mV |
| ff_hot, before | -1.99 to +0.27 mV | -2.23 to +0.35 mV | -2.15 to +1.45 mV |
| ff_hot, after | -1.29 to +1.99 mV | -1.37 to +2.23 mV | -2.15 to +2.23 mV |

The decision is not slower. A hand run of the slice testbench without mismatch at code 32 took the time from clk rising to the falling StrongARM output, for inputs 1 mV above and below the clocked trip point:

| Corner (schematic) | 0 LSB, before / after | 33 LSB, before / after |
|---|---|---|
| ss_cold | 697, 697 / 693, 692 ps | 751, 749 / 700, 698 ps |
| tt | 296, 292 / 296, 292 ps | 298, 293 / 296, 293 ps |
| ff_hot | 203, 201 / 205, 200 ps | 205, 201 / 205, 201 ps |

The slice's own VDDA current, averaged over three clocked periods of a transient (the slice testbench with the slice on its own supply source, zero input, code 32, no mismatch), is 222.5 µA at tt against 225.2 µA before, 212.5 µA against 213.3 µA at ss_cold and 234.4 µA against 238.1 µA at ff_hot. The gates on sigp, sign, refp and refn are unchanged (one w=16u l=1u device each, 16 µm², in a fine slice), the stage-1 outputs see the same devices and shorter load resistors, and the trim range stays at codes 0 to 63 about code 32.

The tap followers now set the worst residual. Larger tap followers would cut their share, or a calibration that drives each slice's reference gates through its own tap followers would take it in. Both lie outside the slice.


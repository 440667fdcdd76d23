# Where the fine slice's raw offset comes from

The 30-seed sweep (doc/notes/offset-sweep.md) puts the raw error of the fine slice at 0 LSB at 11.7 mV to 14.3 mV rms, against the 8 mV of the plan, and its trim range at 2.2 to 2.7 sigma, against at least 4. This note splits that raw error by device group, and records a first attempt to reduce it by device area.

## Method

The runs use the slice_offset testbench as it is (scripts/slicesim.py: one fine slice behind its reference MUX, tap followers and signal followers, bias from the bias cell), driven by a short script outside the repository. For each mismatch seed it takes the clocked trip point at 0 LSB with the trim at code 32, in the calibration timing of the bench (reset for 2.88 ns, latch clock 3.65 ns after the reset rises, the tt timing at every corner). That is the bench's raw_error_0_mv, and at tt seeds 1 and 2 it gave -7.52 mV and +0.29 mV against the bench's -7.47 mV and +0.26 mV. The bisection resolves 0.1 mV. Where a step is given, it comes from static trip points at codes 0 and 63, as slice_offset takes dac_step_mv.

To take a group out of the draw, each of its devices gets mm_ok=0 and is followed by a copy with mm_ok=1 whose pins all sit on one rail. The kit draws no random number for a device with mm_ok=0, so the copy takes the draws that the device would have taken, and every later device keeps its value (the method of doc/notes/slice-threshold-error.md). A group's share is the rms over the seeds of the full sample's error less the error without that group.

A change of size keeps the draw of every device as long as the instance count and each instance's finger count stay the same: the kit scales one drawn normal number by the area. A change of ng switches the kit's subcircuit to its other branch, and in these runs that redrew the values (ng=2 on the stage-2 pair moved tt seed 10 from +3.0 mV to +13.4 mV, where taking the whole stage-2 pair out of the draw moved it by 1.8 mV). The area attempt below therefore keeps every ng.

## Shares at tt

Twelve seeds (1 to 12) at tt, schematic, design of commit 7116cd7. The full samples gave 10.70 mV rms.

| Group | Share of the raw error at 0 LSB, rms |
|---|---|
| stage-2 pair (xamp1, xamp2, w=8u l=0.5u) | 7.89 mV |
| StrongARM input pair (w=4u l=0.2u) | 4.99 mV |
| stage-1 half tails (4, w=32u l=2u) | 3.52 mV |
| StrongARM cross-coupled NMOS (w=2u l=0.13u) | 3.19 mV |
| stage-1 signal and reference pairs | 1.98 mV |
| StrongARM cross-coupled PMOS (w=2u l=0.13u) | 1.68 mV |
| stage-1 loads | 1.61 mV |
| followers (signal and tap) | 1.25 mV |
| StrongARM tail, precharge and buffers | 0.77 mV |
| stage-2 loads | 0.32 mV |
| bias cell, trim DAC, reference replica, reset switches | 0.15 mV or less each |
| degeneration resistors, reference MUX, select driver | 0.00 mV |

The squares add up to 10.9 mV against the 10.70 mV of the full samples. Three quarters of the variance sits behind stage 1: the stage-2 pair and the StrongARM. The degeneration resistors carry no current at balance, so they give no offset at 0 LSB.

The reason is the gain in front of them at the moment of decision. A hand run of the same testbench without mismatch at tt, with 2 mV held at the input, put 0.90 mV across the stage-1 outputs and 2.76 mV across the stage-2 outputs when the latch clock rose: a clocked stage-1 gain of 0.45 and a stage-2 gain of 3.07. The stage-2 pair's own offset (about 3.5 mV, from the kit's 3.9 mV µm for the threshold and the length draw) therefore counts more than twice at the input. At DC stage 1 gains 0.56. The reset ends only 0.77 ns before the latch clock, and stage 1's time constant (6.6 kohm on about 75 fF) is about 0.5 ns, so it reaches about 80 % of its DC gain. With the degeneration that the ±0.41 V range needs (20 kohm between the half tails), stage 1 has an effective transconductance of about 85 µS. Even as an ideal integrator over 0.77 ns, it would gain only about 0.9.

## Attempt 1: device area behind stage 1

The stage-2 pair went from w=8u l=0.5u to w=16u l=0.5u, the StrongARM input pair from w=4u l=0.2u to w=8u l=0.4u, and its cross-coupled NMOS from w=2u l=0.13u to w=4u l=0.2u, each with the same ng as before, so the draws are the same. Same method, seeds 1 to 12, schematic:

| Variant | tt, raw error rms | ss_cold, raw error rms | ss_cold, least step | ss_cold, trim range over the rms |
|---|---|---|---|---|
| as built | 10.70 mV | 10.37 mV | 0.816 mV | 2.52 sigma |
| stage-2 pair w=16u | 9.61 mV | not run | | |
| StrongARM w=8u l=0.4u, cross NMOS w=4u l=0.2u | 10.09 mV | not run | | |
| both | 8.83 mV | 8.93 mV | 0.818 mV | 2.93 sigma |

The larger stage-2 pair lowers its own offset by about 1.4 but loads stage 1 with twice the gate: the clocked stage-1 gain fell from 0.45 to 0.37 (hand run as above), and the pair's share fell only from 7.9 mV to about 6.3 mV. The area that a stage-2 offset loses is won back by the capacitance it adds, because the stage-2 gate is already a large part of stage 1's load. Both changes together take about 15 % off the raw error. That leaves the trim range near 3 sigma at ss_cold, short of 4, so the attempt was not taken into the design.

## Attempt 2: narrower stage-1 pairs on top

A hand run without mismatch had raised the clocked stage-1 gain by 9 % when the four stage-1 devices went from w=16u to w=8u (same ng=2), because their drains load the stage-1 outputs. On top of attempt 1 it did not: the clocked stage-1 gain at tt was 0.30 with and without the narrower pairs (same hand run), against 0.37 with only the stage-2 pair at w=16u and 0.45 as built. The larger StrongARM also pulls the stage-2 outputs down during the decision (0.67 V against 0.79 V at tt), and why the stage-1 gain falls with it was not looked into. Same method, seeds 1 to 12, schematic:

| Variant | tt, raw error rms | tt, trim range over the rms | ss_cold, raw error rms | ss_cold, least step | ss_cold, trim range over the rms |
|---|---|---|---|---|---|
| attempt 1 | 8.83 mV | not taken | 8.93 mV | 0.818 mV | 2.93 sigma |
| attempt 1 with stage-1 pairs w=8u | 8.76 mV | 3.76 sigma | 8.67 mV | 0.796 mV | 2.94 sigma |

The difference lies within what 12 seeds resolve, and the trim range stays near 3 sigma at ss_cold. The residual at 33 LSB, where a narrower pair has less headroom at ss_cold, was not run. Not taken into the design.

## What is left

The raw offset is set by the stage-1 gain at the moment of decision, and its limit is the stage-1 transconductance over the output capacitance within the 0.77 ns between the end of the reset and the latch clock. The levers that remain are a stage-1 output with less capacitance (narrower stage-1 devices: w=8u raised the clocked gain by 9 % in a hand run, at a larger stage-1 pair offset), a stage-1 load of higher resistance at the same drop (PMOS sources that carry part of the current, estimated at about 30 % more clocked gain with their own mismatch added), more time between the reset and the latch, which the fine-line settling at ss_cold does not give today (doc/notes/ss-cold-over-read.md), and a wider trim step, which the residual budget limits.

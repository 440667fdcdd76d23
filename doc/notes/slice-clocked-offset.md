# Clocked trim and trip points in slice_offset

slice_offset first trimmed the slice and measured its trip points with static decisions, one latch edge on the DC operating point. The converter decides with the fine-slice clocks instead (reset in P2, amplify in P3, latch at P4 rising), and after 1.3 ns of amplification the preamplifier has reached only about 60% of its DC gain. The stage-2 and latch offsets therefore count for more at the input, and the clocked trip point differed from the static one by up to about 4 mV over the mismatch samples (doc/notes/slice-decision-memory.md). The residual that the converter sees is the clocked one.

The bench now trims as the converter does, with zero input in the calibration state and one clocked decision a code, and it finds the trip points at -2, 0, 16, 17 and 33 LSB before and after the trim with clocked decisions. raw_offset_mv and residual_offset_mv are clocked figures. The DAC step is a DC property, so the carry step and dac_step_mv still come from static decisions, which cost half as much.

## Decisions with a steady input

Each clocked decision starts from the operating point at the input being decided, which stands for a period of the same input before it, and then runs one period of the fine-slice phases from P2. We start at P2 rather than at P1, because with a steady input nothing happens in P1 that the operating point does not hold, and this saves 1.2 ns of transient a decision. At tt without mismatch the clocked trip point at 0 LSB and code 32 came out the same (-0.06 mV) with and without the P1.

After an alter, direct Newton no longer found the operating point within 300 iterations, and the gmin stepping that followed took about 500. The testbench deck therefore sets noopiter and goes straight to gmin stepping, which takes about 200 iterations each time. A static decision dropped from about 1.1 s to 0.74 s, and a clocked one takes about 1.3 s.

The search windows after the first threshold are narrow (±3 mV before the trim and ±2 mV after it, about the error found at 0 LSB plus the change seen before the trim). When a trip point falls outside, the search moves to the next interval on that side, twice as wide, with one more step, and gives up after three moves.

## Figures

`signoff sim signoff/ancsub.toml slice_offset --corner tt,ss_cold,ff_hot --samples 0 -j 2` and the same with `--samples 2`, schematic. The CPU is that of the ngspice process, printed as cpu_seconds, with two runs at a time on a shared machine.

| Corner | raw_offset_mv | residual_offset_mv | Trim code | dac_step_error_steps | CPU |
|---|---|---|---|---|---|
| tt | +0.10 | -0.06 | 32 | -0.027 | 70 s |
| ss_cold | +0.28 | -1.06 | 31 | -0.056 | 80 s |
| ff_hot | -0.28 | -0.19 | 32 | +0.002 | 96 s |
| tt, samples 1 and 2 | -3.03, -0.98 | -2.94, -0.81 | 32, 32 | +0.212, +0.127 | 92 s, 90 s |
| ss_cold, samples 1 and 2 | +4.85, +2.94 | -3.31, -0.56 | 26, 29 | +0.182, +0.137 | 97 s, 99 s |
| ff_hot, samples 1 and 2 | -10.26, -7.13 | -2.94, -0.69 | 38, 37 | +0.159, +0.139 | 87 s, 88 s |

The raw errors resolve 0.18 mV at 0 LSB and 0.38 mV at the other thresholds, and the residual ones 0.125 mV.

## Residual at the top threshold

With mismatch the residual grows with the threshold. In sample 1 at each corner it is -0.44 mV to -1.06 mV at 0 LSB and -2.94 mV to -3.31 mV at 33 LSB, and ss_cold sample 1 misses the 3.125 mV limit at 33 LSB. An operating point of that sample at code 32 shows that the signal and reference followers gain alike (0.97197 and 0.97172), while the stage-1 output at x = T = 33 LSB differs from that at x = T = 0 by 1.4 mV, about 2.2 mV at the input since stage 1 gains 0.63 there. The threshold-dependent part therefore comes from the two stage-1 pairs, whose compression at 33 LSB depends on their currents (doc/notes/slice-design.md gives about 2.5 mV for a 1% difference in pair current). It is not yet fixed.

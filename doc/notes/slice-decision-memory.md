# Slice decision after a full-scale input

The slice_decision bench trims the slice, finds its trip points at 0, 16 and 33 LSB, and then decides 1 mV above the trip point after -400 mV and 1 mV below it after +400 mV in the period before. The top threshold lies above full scale, so there it takes only the decision after -400 mV. In its first version all four decisions followed the previous input. We found two causes, one in the testbench and one in the preamplifier, and a third effect that was not memory at all.

The figures below are clocked trip points without mismatch at code 32, from hand runs of the slice testbench deck (one period of 5 ns with the input step at the start of P1, then a bisection on the input of the second period). The table gives the trip point less the threshold.

## Ringing of the signal line in the testbench

The testbench drove each signal follower's gate through 1 kohm. A source follower with a resistive gate drive has an inductive output impedance, and with the 0.3 pF line it rings. With the follower's input device at l=0.3u (0.7 pF of gate-source capacitance at m=16), the line difference overshot by 47 mV after a 400 mV step and was still 3.4 mV off when the reset ended, 2.4 ns after the step. In the converter the follower gate is the 0.8 pF hold capacitor, which the T/H fills through 25 ohm from a 50 ohm source, so the testbench now drives a 0.8 pF hold node through 75 ohm. The line then settles to 0.1 mV within 1 ns of the step.

| tt, threshold 0, l=0.3u follower | After -400 mV | After +400 mV | Same input before |
|---|---|---|---|
| 1 kohm gate drive | +2.42 mV | -2.42 mV | -0.08 mV |
| 0.8 pF through 75 ohm | +0.23 mV | -0.23 mV | -0.08 mV |

The follower's input device is now l=0.2u, which rings far less. With it and the reset fix below, the 1 kohm drive moves the trip point at threshold 0 by -0.06 mV and +0.19 mV at tt and by +0.06 mV and -0.44 mV at ss_cold (after -400 mV and +400 mV), close to the hold-capacitor figures.

## Stage-1 reset at ss_cold

At ss_cold the stage-1 outputs sit near 0.55 V under a 1.08 V supply. The reset transmission gate was two l=0.13 µm devices, whose thresholds there are 0.47 V (NMOS) and 0.52 V (PMOS), so neither conducted and the stage-1 outputs were still 21 mV apart when the reset ended. Stage 1 has a time constant of about 1.1 ns at ss_cold, so the latch saw more than 10 mV at the input, outside the bisection window. The stage-1 reset NMOS is now w=8u l=0.3u (threshold 0.34 V at ss_cold), which brings the difference at the end of the reset below 0.01 mV. The stage-2 reset PMOS was widened to 4 µm, because those outputs sit at 0.75 V or more, where the NMOS is off.

With both fixes the trip point moves by 0.62 mV at most:

| Corner | Threshold | After -400 mV | After +400 mV | Same input before |
|---|---|---|---|---|
| tt | 0 | -0.06 mV | -0.06 mV | -0.06 mV |
| tt | 16 | -0.06 mV | -0.06 mV | -0.06 mV |
| tt | 33 | -0.06 mV | | -0.06 mV |
| ss_cold | 0 | +0.31 mV | -0.44 mV | +0.06 mV |
| ss_cold | 16 | +0.19 mV | -0.31 mV | +0.06 mV |
| ss_cold | 33 | +0.56 mV (+0.44 mV after -25 mV) | | -0.06 mV |
| ff_hot | 0 | -0.19 mV | -0.19 mV | -0.19 mV |
| ff_hot | 16 | -0.06 mV | -0.19 mV | -0.19 mV |
| ff_hot | 33 | -0.19 mV | | -0.06 mV |

The bisection resolves 0.125 mV. At 33 LSB only a lower input is of the other side. The largest shift is at ss_cold and 33 LSB, 0.62 mV against the 1 mV margin.

We probed the bias nodes over the same runs. The trim DAC's nref, the replica's rnref and vbn move by less than 0.3 mV after the step at tt and ss_cold, and the DAC units and half tails that drop into triode at full scale recover within the reset phase, so none of them holds the previous input.

## Static and clocked trip points

The trim search and the slice_offset bench first decided on the DC operating point with one latch edge. In a clocked decision the preamplifier has had 1.3 ns since its reset and reaches about 60% of its DC gain, so the stage-2 and latch offsets count for more at the input. After a static trim the clocked trip point was -0.4 mV to +3.9 mV away from zero over four mismatch samples at tt, and -1.7 mV away at ss_cold without mismatch. This shift does not depend on the previous input. The converter trims with clocked decisions in its in-transient search, so both slice benches now trim with clocked decisions and find their trip points the same way (doc/notes/slice-clocked-offset.md).

## Top threshold at ss_cold

With the clocked trim, slice_decision made no wrong decision at 33 LSB in the runs without mismatch and with two samples a corner. Without mismatch the trip point there sits at -1.06 mV from the threshold at ss_cold, +0.04 mV at tt and -0.20 mV at ff_hot, and with two mismatch samples a corner it lies between -3.24 mV and -0.35 mV. Stage 1's time constant of 1.1 ns at ss_cold therefore needed no change.

# Slice decision after a full-scale input

The slice_decision bench trims the slice, finds its trip points at 0 and 16 LSB, and then decides 1 mV above the trip point after -400 mV and 1 mV below it after +400 mV in the period before. In its first version all four decisions followed the previous input. We found two causes, one in the testbench and one in the preamplifier.

## Ringing of the signal line in the testbench

The testbench drove each signal follower's gate through 1 kohm. A source follower with a resistive gate drive has an inductive output impedance (the 0.7 pF gate-source capacitance of the m=16 follower against 1 kohm), and with the 0.3 pF line it rings. After a 400 mV step the line difference overshot by 47 mV at 1.2 ns and was still 3.4 mV off at the end of the reset phase, 2.4 ns after the step. In the converter the follower gate is the 0.8 pF hold capacitor, which the T/H fills through 25 ohm from a 50 ohm source, so the testbench now drives a 0.8 pF hold node through 75 ohm. The line then settles to 0.1 mV within 1 ns of the step.

Clocked trip points at tt, code 32, from the hand testbench (dyn.py style, one bisection of 7 steps, 0.16 mV resolution):

| Gate drive | After -400 mV | After +400 mV | Same input before |
|---|---|---|---|
| 1 kohm | +2.42 mV | -2.42 mV | -0.08 mV |
| 0.8 pF through 75 ohm | +0.23 mV | -0.23 mV | -0.08 mV |

## Stage-1 reset at ss_cold

At ss_cold the stage-1 outputs sit near 0.55 V under a 1.08 V supply. The reset transmission gate was two l=0.13 µm devices, whose thresholds there are 0.47 V (NMOS) and 0.52 V (PMOS), so neither conducted and the stage-1 outputs were still 21 mV apart when the reset ended. Stage 1 has a time constant of about 1.1 ns at ss_cold, and the latch then saw an input-referred error of more than 10 mV, outside the bisection window. The NMOS of the stage-1 reset is now w=8u l=0.3u (threshold 0.34 V at ss_cold), which brings the difference at the end of the reset below 0.01 mV. The stage-2 reset PMOS was widened to 4 µm, because its outputs sit at 0.75 V to 0.8 V, where the NMOS is off.

| ss_cold, code 32 | After -400 mV | After +400 mV | Same input before |
|---|---|---|---|
| threshold 0 | +0.23 mV | -0.55 mV | -0.08 mV |
| threshold 16 | +0.16 mV | -0.47 mV | 0 (200.08 mV) |

We probed the bias nodes over the same runs. The trim DAC's nref, the replica's rnref and vbn move by less than 0.3 mV after the step at tt and ss_cold, and the DAC units and half tails that drop into triode at full scale recover within the reset phase, so none of them holds the previous input.

## Static and clocked trip points

The trim search and the slice_offset bench decide on the DC operating point with one latch edge. In the clocked decision the preamplifier has had 1.3 ns since its reset, so it reaches about 60% of its DC gain, and the stage-2 and latch offsets count more at the input. Over four mismatch samples at tt the clocked trip point after a static trim was 0.0 mV to 3.9 mV away from the static one, and at ss_cold without mismatch it is 1.7 mV away. That difference is not memory, so slice_decision now finds its trip points with clocked decisions (one period, the same input in the period before) and decides against those. The converter trims with clocked decisions in its in-transient search, so the clocked trip point is the one that sets its thresholds.

# Comparator slice, first cut

## Stage 1 gain

Stage 1 gains about 0.6 (0.58 at tt, 0.63 at ss_cold, 0.54 at ff_hot, from a DC sweep of the preamplifier with the trim DAC). A gain of 3 with a ±0.45 V linear range would need a load drop of about 1.35 V, and even a gain of 1 drops 0.67 V, which leaves the stage-1 output near 0.4 V at ss_cold, too low for the NMOS second stage. We therefore keep 20 kohm of degeneration at 30 µA a half tail (0.6 V) and 7.3 kohm loads, so the output sits at 0.55 V (ss_cold) to 0.94 V (ff_hot). At the top threshold stage 1 keeps 0.93 to 0.95 of its gain at zero, so stage-2 and latch offsets trimmed at zero leave little at 33 LSB. Stage 2 gains about 4 (3.4 to 4.6 over the corners).

## Trip point at the top threshold without mismatch

The first version gave the reference half tails 5% more width to stand for the 32 DAC units that the signal half tails carry at mid-code. The trip point at 33 LSB then moved by +1.5 mV (tt), +4.0 mV (ss_cold) and -0.8 mV (ff_hot) against zero, because the DAC current tracks its own long-channel mirror and not the tail's width ratio, and a 1% difference in pair current moves the top trip point by about 2.5 mV. The reference half tails now carry a replica of the DAC's reference (32 units a side), and the difference is below 0.1 mV at all three corners.

## Trim DAC carry

Bits 0 to 4 were first single devices 2, 4, 8 and 16 µm wide beside 1 µm MSB units. The narrow-width effect made the MSB units carry less current per micron, and the step at the major carry came out at -9 steps. Every bit is now built from 1 µm fingers (ng equal to the unit count), and the carry step is within 0.03 step at tt without mismatch.

## Latch hysteresis

The StrongARM outputs first drove the NAND SR latch directly. The latch's input capacitance depends on the state it holds, so the StrongARM leaned towards the previous decision by 5 mV to 10 mV (a +4 mV input read 0 after a 0). Each StrongARM output is now buffered by two inverters, which are in the same state on both sides during reset.

# Over-read of the magnitude at ss_cold

At ss_cold the converter reads the magnitude about one LSB too large from about 10 LSB upwards, on both signs. The adc bench without mismatch gave 2 LSB and 3 missing codes there, and mismatch sample 1 gave 1 LSB and 4 missing codes (`signoff sim signoff/ancsub.toml adc --corner ss_cold,ff_hot --samples 2`, schematic, gear at reltol 1e-3, design of commit 7116cd7). Every wrong code was one code further from mid-scale than the input, for example code 48 for 15.5 LSB and code 0 for -30.5 LSB. ff_hot without mismatch read every code right in the same run.

## Where the error comes from

We ran the adc deck by hand at ss_cold without mismatch, with CAL held low, the trims held at the codes the search had found (31 for the coarse slices, 34 for the fine ones) and the first fourteen samples of the staircase order, saving the hold nodes, the lines, the fine lines, a few references and preamplifier outputs (about 20 CPU-minutes a run). It read 0 48 0 48 1 46 2 45 63 15 63 16 62 17 for 0 47 1 46 2 45 3 44 63 16 62 17 61 18, so the hand deck shows the same over-read.

The table follows sample 47 (15.5 LSB, 193.75 mV at the source) and sample 46 (14.5 LSB) through the chain, each value 0.3 ns before the fine latch clock.

| Node | Sample 47 | Sample 46 |
|---|---|---|
| Source | 193.75 mV | 181.25 mV |
| Held difference | 196.13 mV (+1.23 %) | 182.38 mV (+0.62 %) |
| Fine lines | 194.33 mV | 179.83 mV |
| Reference of f10 against its threshold | -2.81 % | -1.60 % |

Over the fourteen samples the held difference exceeds the source by 0.2 % to 1.4 %, the fine lines carry 0.8 % to 2.6 % less than the held difference, and the references come out 1.6 % to 2.9 % below their thresholds. The signal path therefore gains about 1 % to 3 % more than the reference path, which at 16 LSB puts the input 0.2 LSB to 0.5 LSB above the code centre. Two parts stand out. The T/H holds up to 1.4 % of the step too much after a large step of the other sign, as th_acquisition shows at this corner (doc/notes/th-acquisition.md), and the fine lines near 16 LSB still overshoot their lines when the latch fires.

The preamplifiers then add a dynamic error of their own. In sample 46 slice f17 (threshold 15 LSB) saw -2.7 mV and slice f18 (threshold 16 LSB) -14.3 mV at its input when the fine latch fired, and both read high: their second-stage outputs stood at +24 mV and +7 mV. The fine lines were still moving by 5 mV at the end of the fine reset (3.15 ns after the sampling instant, against 3.3 ns to 3.4 ns for the last millivolt), and a degenerated pair passes the slope of its input through its source capacitance (doc/notes/adc-fine-timing.md).

## Attempts

Each attempt changed only the clock generator, in a copy of the design, and ran the same hand deck. The delays come from MIM loads on the slow stages of the fine reset's end (gsi) and of the fine latch clock (ckf_b0).

| Clock generator (times after the sampling instant at ss_cold) | Codes read | Errors (LSB) |
|---|---|---|
| as built: fine reset ends 3.22 ns, fine latch 3.90 ns | 0 48 0 48 1 46 2 45 63 15 63 16 62 17 | 0 +1 -1 +2 -1 +1 -1 +1 0 -1 +1 -1 +1 -1 |
| reset end 3.55 ns, fine latch 4.32 ns | 0 48 1 46 1 45 2 44 63 15 63 17 62 18 | 0 +1 0 0 -1 0 -1 0 0 -1 +1 0 +1 0 |
| reset end 3.55 ns, fine latch 3.90 ns | 0 48 0 47 1 45 2 44 63 15 63 16 62 18 | 0 +1 -1 +1 -1 0 -1 0 0 -1 +1 -1 +1 0 |
| reset end 3.55 ns, fine latch 4.00 ns | 0 48 0 47 1 45 2 44 63 15 63 16 62 18 | as the row above |

A later end of the reset halves the number of wrong codes but leaves errors of one LSB. With the fine latch at 4.32 ns the latch fires after the next track phase has started, and the swap opens only 0.3 ns to 0.5 ns after p1 rises, so the fine lines already follow the next sample's tracking when the latch fires (finep moved by 170 mV between 0.1 ns and 0.6 ns after p1 rose). That version was not kept, and neither was a later reset end alone, because the static error above remains either way.

## What is left

The over-read at ss_cold is mostly static: the T/H's acquisition error and the different gains of the signal and reference chains. The clock generator is unchanged, and staircase, missing_codes, th_acquisition and timing_budget stay in signoff/pending. The levers are a signal line that has finished rising when the T/H opens (follower current during tracking, within the power limit, or less line capacitance), a swap that opens before the next track phase starts so that the fine latch can fire later, and a check of the signal follower's gain against the tap followers' at this corner.

# fine_window: the coarse slice c2 sat on the window

## What was seen

In the clean-clone CI run of b50ca0d (design of 96217b8, where the coarse latch clock is timed by a sink mirrored from IBIAS and the coarse trim step is 190 nA) the fine_window bench at ff_hot stopped at its first probe, 16.0 LSB: "the coarse slices left the lower sub-range at 16.0 LSB". tt and ss_cold gave their figures (0 wrong decisions, trip of f18 at 15.898 LSB and 15.430 LSB).

## Cause

The bench searches the trip point of fine slice f18 within 0.5 LSB of 16 LSB, and it needs the lower sub-range (b low) there, where f18 compares with +16 LSB. The coarse slice c2 compared with +16 LSB too, at trim code 32 and without mismatch, so at every probe of the window c2 sat within its few millivolts of systematic offset of its own threshold, and the sub-range fell whichever way that offset put it. The coarse slice change moved c2's offset at code 32 at ff_hot across zero, and the first probe found b high. The bench passed before on the sign of that offset, not by design.

## Fix

In the bench c2's reference MUX takes the taps at +18 LSB and -18 LSB (51 and 15, each through its own tap follower and 20 fF of wire, as the other taps), so c2 decides 1.5 LSB or more from its threshold over the whole window and b stays low (benches/fine_window/run.py). c0, c1, the swap enable and the fine slice are as before. What the bench no longer holds is an input at c2's own threshold, where c2 decides slowly and the swap closes later: that case is the converter's, and the timing it leaves the fine lines stands in timing_budget in signoff/pending.

In the clean-clone CI run of a6751ba (schematic) the bench gave 0 wrong decisions at tt, ss_cold and ff_hot, with the trip of f18 at 15.898, 15.555 and 15.930 LSB.

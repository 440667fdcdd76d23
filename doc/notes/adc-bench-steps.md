# adc bench: trapezoidal steps stop at two corners

## What was seen

The adc bench moved from gear to trapezoidal steps (`.options method=trap` in benches/adc/run.py) to cut its CPU time: at tt the same deck took 2793 s of CPU against 3914 s with gear, two hand runs side by side on a loaded machine, and both read the staircase alike but for one sample. In the two clean-clone CI runs of commits 865baec and 85bdf79 (same design), five of the seven adc runs finished (2886 s to 3455 s of CPU each), but ss_cold mismatch sample 1 stopped at 160 ns and ff_hot mismatch sample 2 at 420 ns with "Timestep too small", in both runs alike. Gear had finished every corner and sample in the earlier CI runs of this bench, before the later fine timing.

A gear hand run of a trial design (source switches in the coarse slices, not adopted, doc/notes/preamp-source-memory.md) also stopped with a time step too small, at 67.6 ns in calibration, just as the three coarse latches fired on nearly zero input.

## Cause

Not found yet. No waveforms around the two stops were saved; the next step is a hand run of each failing deck to its stopping time with the latch and clock nodes saved.

With the coarse slices at twice the stage-1 current (doc/notes/preamp-source-memory.md) both ss_cold runs finish, and the stops moved to ff_hot: sample 1 at 334.6 ns in the CI run of that commit and the run without mismatch at 384.6 ns (`python3 benches/adc/run.py` by hand with signoff's ff_hot header and netlist), each with a time step of 1.25e-22 s. Sample 2 finished. So the stop moves with the netlist and the mismatch draw, as a collapse at one event would.

## Fix

None yet. The two rows that these runs feed, staircase and missing_codes, stand in signoff/pending with the stops named. Candidates are trapezoidal damping or gear with the looser step control that the bench already uses for its tolerance.

# adc bench: trapezoidal steps stop at two corners

## What was seen

The adc bench moved from gear to trapezoidal steps (`.options method=trap` in benches/adc/run.py) to cut its CPU time: at tt the same deck took 2793 s of CPU against 3914 s with gear, two hand runs side by side on a loaded machine, and both read the staircase alike but for one sample. In the two clean-clone CI runs of commits 865baec and 85bdf79 (same design), five of the seven adc runs finished (2886 s to 3455 s of CPU each), but ss_cold mismatch sample 1 stopped at 160 ns and ff_hot mismatch sample 2 at 420 ns with "Timestep too small", in both runs alike. Gear had finished every corner and sample in the earlier CI runs of this bench, before the later fine timing.

A gear hand run of a trial design (source switches in the coarse slices, not adopted, doc/notes/preamp-source-memory.md) also stopped with a time step too small, at 67.6 ns in calibration, just as the three coarse latches fired on nearly zero input.

With the coarse slices at twice the stage-1 current (doc/notes/preamp-source-memory.md) both ss_cold runs finish, and the stops moved to ff_hot: sample 1 at 334.6 ns in the CI run of that commit and the run without mismatch at 384.6 ns (`python3 benches/adc/run.py` by hand with signoff's ff_hot header and netlist), each with a time step of 1.25e-22 s. Sample 2 finished. So the stop moves with the netlist and the mismatch draw, as a collapse at one event would.

## Cause

We saved every node of the ff_hot deck without mismatch from 300 ns to the stop (a hand run of the bench's own deck with `save all`). The stop fell on the rising edge of ckf, with the 20 fine StrongARMs starting to evaluate and p4 falling. No node was out of range or near a bridge threshold (every controller input sat at a rail), and both stops in the ff_hot runs came 4.6 ns into a period, on this edge. So the collapse is an event of the fine latch clock under trapezoidal integration, not a circuit fault. Three hand runs of the same decks tell the tolerance apart from the method:

| Hand run at ff_hot (schematic, bench deck) | No mismatch | Sample 1 |
|---|---|---|
| trapezoidal, as in CI | stops at 384.6 ns | stops at 334.6 ns |
| trapezoidal with itl4=100 (more Newton iterations a point) | stops at 384.6 ns | stops at 334.6 ns |
| trapezoidal with xmu=0.45 (damped) | stops at 334.6 ns | stops at 309.6 ns |
| gear | finishes, 0 LSB, 0 missing codes | finishes, 0 LSB, 0 missing codes |

More Newton iterations change nothing, and ngspice names no node ("cause unrecorded"), which points at the truncation-error estimate of the trapezoidal rule at that edge rather than at convergence. Damping the rule moves the stop, and gear runs through.

Gear alone was not the whole answer. With the later design (p1 without the gap after p4 and the T/H pedestal compensation), the gear run at tt without mismatch stopped the same way at 52.6 ns, in calibration, on the rising edge of ckc as the three coarse latches fired on a nulled input (all three identical, about 6 mV at the StrongARM inputs), again with no node out of range. Two hand runs of that deck from 0 to 60 ns both ran through: one with reltol=1e-4 and one with reltol=1e-3 and a largest step of 10 ps.

Trapezoidal steps also read codes that gear did not: ff_hot sample 2 gave 2 LSB and 11 missing codes with trapezoidal steps and 1 LSB and 1 missing code with gear, on the same deck (hand runs).

## Fix

The bench runs gear in place of trapezoidal steps, with reltol=1e-3 (benches/adc/run.py). If that run still ends with a time step too small, it is made once more with reltol=1e-4, the tolerance of the slice benches, and the bench prints the line of the first collapse and the tolerance that gave the figures (`reltol`). A second collapse fails the bench. A CI run with reltol=1e-4 for every adc run took about 30 minutes of CPU a run against 7 to 11 minutes with 1e-3 (the figures are in the README), so the tighter tolerance is kept for the runs that need it. At ss_cold gear with 1e-3 took 430 s of CPU against 417 s with trapezoidal steps (hand runs of the same deck, this machine).

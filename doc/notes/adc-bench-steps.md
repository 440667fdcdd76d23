# adc bench: trapezoidal steps stop at two corners

## What was seen

The adc bench moved from gear to trapezoidal steps (`.options method=trap` in benches/adc/run.py) to cut its CPU time: at tt the same deck took 2793 s of CPU against 3914 s with gear, two hand runs side by side on a loaded machine, and both read the staircase alike but for one sample. In the two clean-clone CI runs of commits 865baec and 85bdf79 (same design), five of the seven adc runs finished (2886 s to 3455 s of CPU each), but ss_cold mismatch sample 1 stopped at 160 ns and ff_hot mismatch sample 2 at 420 ns with "Timestep too small", in both runs alike. Gear had finished every corner and sample in the earlier CI runs of this bench, before the later fine timing.

A gear hand run of a trial design (source switches in the coarse slices, not adopted, doc/notes/preamp-source-memory.md) also stopped with a time step too small, at 67.6 ns in calibration, just as the three coarse latches fired on nearly zero input.

With the coarse slices at twice the stage-1 current (doc/notes/preamp-source-memory.md) both ss_cold runs finish, and the stops moved to ff_hot: sample 1 at 334.6 ns in the CI run of that commit and the run without mismatch at 384.6 ns (`python3 benches/adc/run.py` run directly with signoff's ff_hot header and netlist), each with a time step of 1.25e-22 s. Sample 2 finished. So the stop moves with the netlist and the mismatch draw, as a collapse at one event would.

## Cause

Every node of the ff_hot deck without mismatch was saved from 300 ns to the stop (a hand run of the bench's own deck with `save all`). The stop fell on the rising edge of ckf, with the 20 fine StrongARMs starting to evaluate and p4 falling. No node was out of range or near a bridge threshold (every controller input sat at a rail), and both stops in the ff_hot runs came 4.6 ns into a period, on this edge. So the collapse is an event of the fine latch clock under trapezoidal integration, not a circuit fault. Three hand runs of the same decks tell the tolerance apart from the method:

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

## One try at reltol 1e-3

The retries did not give figures that signoff takes. In the clean-clone CI run of commit 99a458d (stock ngspice, an empty HOME, gear at reltol 2e-3 and trtol 14 first) five of the seven adc runs stopped at their first try with a time step of 1.25e-22 s: tt at 42.52 ns, tt sample 1 at 94.94 ns, ss_cold sample 2 at 120.17 ns, ff_hot sample 1 at 17.36 ns, and ff_hot sample 2 after 50 minutes. Four of them gave figures at reltol 1e-3, and ff_hot sample 2 was still in its second try when the bench's time-out of 110 minutes ended it. The bench printed the collapse of each first try, and signoff counted those runs as runs without a value (the three tt rows, and 4 of the 6 mismatch runs of the staircase and missing_codes rows), so the run ended in SIGNOFF FAIL. The retries had also doubled the CPU time of those runs (3752 s to 4083 s each).

The stops repeat exactly in a hand run of the bench's own deck cut short with `stop when time`. At tt without mismatch the deck stopped at 42.5164 ns with and without the bias compliance diode. ngspice named the diode when it was there and gave "cause unrecorded" when it was not, so the diode is not the cause. With every node saved, the stop fell 16 ps after the rising edge of ckc, with the three coarse StrongARMs starting to evaluate on a nulled calibration input: their tail node jumped from 0.665 V to 0.715 V and then to 0.449 V between the last three time points, and no node was out of range. A latch tail that is left floating while the clock is low, and other nodes that have no capacitance of their own in the schematic, match the collapse at one event that doc/notes/adc-cpu-time.md describes.

ngspice's `.options cshunt` puts one capacitor from every node to ground. With 10 aF a node (1908 capacitors, about 19 fF over the whole converter, against tens of femtofarads on a single latch node) each of the four stops ran through in a hand run of the same deck, at the same tolerances:

| Hand run, deck of the CI run, reltol 2e-3, trtol 14 | Without the shunt | With 10 aF a node |
|---|---|---|
| tt, to 44 ns | stops at 42.52 ns | runs through |
| tt sample 1, to 100 ns | stopped at 94.94 ns in CI | runs through |
| ss_cold sample 2, to 125 ns | stopped at 120.17 ns in CI | runs through |
| ff_hot sample 1, to 19 ns | stops at 17.36 ns | runs through |

The shunt did not remove the collapses, it moved them. In `signoff sim signoff/ancsub.toml adc --corner tt,ss_cold,ff_hot --samples 2` with the shunt at reltol 2e-3 and trtol 14, tt sample 2, which had run through without the shunt in the CI run above, stopped at 34.91 ns with a time step of 1.25e-22 s (ngspice named the diode again). That sim was stopped at this point, so its other eight runs gave no figures.

At reltol 1e-3 and trtol 7 the record is better. In the clean-clone CI run of beac696 the six runs that finished all did so at that tolerance (ss_cold sample 2, whose operating point failed before the bias compliance diode, still ran when that CI run was stopped), the CI run that landed the design of 7116cd7 passed with that tolerance first, and in the CI runs of 8bc804b and 99a458d each of the six runs that came to a second try at reltol 1e-3 ran through (the seventh was ended by the time-out). The bench therefore makes one run, at reltol 1e-3 and trtol 7 without the shunt, with the diode. A run whose time step still collapses fails the bench with ngspice's line, and no retry hides it: a retry at other tolerances printed the collapse, and signoff takes no figure from such a run. In the clean-clone CI run of a699d79 all seven adc runs ran through at that tolerance. The cause of the collapse at one event is still not removed (adc_step_collapse in signoff/pending).

## ff_hot sample 1 at 72.5 ns

In the clean-clone CI run of 96217b8, where the coarse latch clock is timed by a sink mirrored from IBIAS and comes about 0.18 ns later at ff_hot, ff_hot sample 1 stopped at 72.5452 ns with a time step of 1.25e-22 s, so staircase and missing_codes had no value there and the run ended in SIGNOFF FAIL. The stop repeats in `signoff sim signoff/ancsub.toml adc --corner ff_hot --samples 2` at the same time, and in a hand run of that deck cut at 73 ns with every node saved (8 CPU-minutes).

Seen: the stop falls in calibration (CAL high), 0.2 ns into the rising edge of ckc, as the three coarse StrongARMs fire on a nulled input. In the last three time points (steps of 22 ps to 31 ps) their regenerating nodes move by up to 0.48 V a step (c1: lapb 0.12 V to 0.59 V), and all three fall the same way, so no slice output and no controller input changes (c0 to c2 stay at 0 V, f0 to f19 at the rails, CKD low, no trim pin moving). No node is out of range, vbn and ibias sit at 219 mV, and the clock generator's new sink node xd0 ramps down smoothly (0.54 V to 0.23 V over those points). With KLU ngspice gives "cause unrecorded"; the same deck with the Sparse solver stops at the same time and names the bias compliance diode (dcomply), as in the CI runs of 8bc804b, which ngspice does when the diode's junction limiting acts, that is when a Newton iterate puts ibias above the diode's knee; a step of 1.25e-22 s is what ngspice reaches by cutting the step by eight after each failed Newton solve.

Every change tried carried the hand deck past the stop to 73 ns, each alone, in hand runs of the cut deck:

| Change to the cut deck of ff_hot sample 1 | Stop at 72.5452 ns | Time points to 73 ns |
|---|---|---|
| none (the bench as in CI, reltol 1e-3, trtol 7) | stops | 4808 |
| Sparse in place of KLU | stops (dcomply named) | 4808 |
| abstol 1e-11 | stops | 4807 |
| largest step 50 ps | runs through | 4838 |
| gmin 1e-11 | runs through | 4820 |
| 2 pF MIM from vbn to ground | runs through | 4809 |
| IBIAS pin tied to vbn by a 0 V source in place of the 520 ohm rppd (draws kept) | runs through | 4819 |
| trtol 5 | runs through | 5462 |
| reltol 7e-4 | runs through | 5504 |

So any change to the step sequence moves this stop, and none of these runs tells which node's Newton solve diverges; the 2 pF on vbn left its ripple as it was (1.49 mV peak to peak from 50 ns to 72 ns with a 5 ns running mean taken out, 1.43 mV with the MIM), so it does not act on anything the bias line takes from the clock edges. What the record does show is that the collapses grow rarer as reltol falls: five of seven runs stopped at 2e-3 and trtol 14 (CI run of 99a458d), and one of about thirty runs at 1e-3 and trtol 7 (the CI runs of beac696, 7116cd7, a699d79 and 96217b8, and the second tries in those of 8bc804b and 99a458d).

## Fix

The bench makes its one run at reltol 7e-4 and trtol 7 (benches/adc/run.py), for about 15 % more time points than 1e-3 on the cut deck above. A run that still collapses fails the bench, as before. The cause of the collapse at one event is not removed (adc_step_collapse in signoff/pending).

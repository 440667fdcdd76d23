# CPU time of the whole-converter transient

The adc bench is one transient of about 88 sample periods (the search, then 64 conversions) with every block on transistors. Its CPU time goes almost entirely into loading the PSP device equations at each Newton iteration, so the device count and the number of time steps set it. Every figure below comes from hand runs of the adc deck (schematic, tt), cut short at 15 ns or 30 ns, in one ngspice thread.

## Device count

The first netlist had about 3700 MOS devices. Three changes brought it to about 2550: one shared MUX select driver in place of a decoder in each of the 23 reference MUXes (design/muxdrive.sp), the trim DAC's MSB as one 32-finger device in place of 32 instances (it draws the same mismatch, since the kit's sigma scales with the total area), and a leaner clock generator. At about 16 µs a device and iteration, that is 41 ms a Newton iteration.

## Time steps

ngspice caps the step at tstep, so the deck asks for 100 ps and lets the error control take smaller steps at the edges. The step count is then set by the clock edges and the latches. A looser reltol (1e-3 against the project's 1e-4) and trapezoidal integration each save about a third.

## The XSPICE elements lowered trtol

Any XSPICE element in the deck doubled the number of accepted steps and raised the rejected ones several times, even one that never changes. We saw this with the adc deck, its logic taken out and CAL held high, over the first 30 ns:

| Deck, reltol 1e-3 | Accepted steps | Rejected steps | Transient CPU |
|---|---|---|---|
| no XSPICE element, gear | 1262 | 334 | 279 s |
| one adc_bridge on a constant node, gear | 2538 | 965 | 502 s |
| no XSPICE element, trapezoidal | 903 | 135 | 194 s |
| one adc_bridge on a constant node, trapezoidal | 1838 | 650 | 387 s |

The cause is not the event-driven time-step control. ngspice lowers trtol from 7 to 1 whenever a deck holds an `A` card, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). A `.options trtol` line is overridden, which is why trtol seemed to change nothing. `set xtrtol=7` in the control block keeps the default, and doc/notes/xspice-time-steps.md gives the small decks that showed it. The adc deck sets it, so its transistors are integrated with the same error control as in every other bench of the project.

## Where that leaves a run

With trapezoidal steps at reltol 1e-3 and trtol 7 the probe above ran at about 6.5 s of CPU a nanosecond, and with gear at about 9 s, both with Sparse. Trapezoidal steps failed in one mismatch run (doc/notes/adc-power-up-start.md), so the bench uses gear, with KLU. One whole run of the present bench at tt (about 440 ns, 67 tap followers, schematic) took 2250 s of CPU, about 5.1 s a nanosecond, against the plan's 15 minutes. On the twelve-sample hand decks of doc/notes/adc-fine-timing.md, with 20 ps steps, gear and trapezoidal steps took the same CPU within 1%, so trapezoidal steps buy nothing here. CI runs the bench seven times (tt, and two mismatch samples at each corner), in parallel on the machine's cores. The bench prints the CPU time of each run as cpu_seconds.

## With gear and the stock ngspice

The bench moved to gear (doc/notes/adc-bench-steps.md), and CI runs the stock ngspice 45, about four times slower than the faster build used for hand runs. In the clean-clone CI run of commit beac696 each adc run took 2067 s to 2459 s of CPU, seven side by side on 8 cores, and a later run of 7efeb48 passed 50 minutes of CPU a run before it was stopped. That is over the 30 minutes asked and beyond what a 2-core machine gives CI in 120 minutes. Cause: gear costs about a third more than trapezoidal steps on this deck (60 ns hand runs: 115 s against 85 s), on top of the stock build. Fix: not found yet; the bench's time-out is 110 minutes so that a run still gives its figures, and adc_cpu_time stands in signoff/pending.

## Looser first try

The ngspice 45 on this machine and in CI is one build, the slower of the two. Cut at 40 ns, the adc deck at tt without mismatch (schematic, KLU, one thread, run by hand side by side with other work) took the following CPU time.

| Integration and tolerances | Time points | Newton iterations | CPU |
|---|---|---|---|
| gear, reltol 1e-3, trtol 7 (the bench until now) | 2369 | 10072 | 262 s |
| gear, reltol 1e-3, trtol 14 | 1767 | 8379 | 207 s |
| gear, reltol 1e-3, trtol 25 | 1375 | 7175 | 169 s |
| gear, reltol 2e-3, trtol 7 | 1766 | 8209 | 202 s |
| gear, reltol 2e-3, trtol 14 | 1243 | 6373 | 145 s |
| gear, reltol 2e-3, trtol 25 | 1062 | 6102 | 148 s |
| gear, reltol 1e-3, vntol 1e-5, abstol 1e-10 | 2371 | 9915 | 222 s |
| trapezoidal, reltol 1e-3, trtol 7 | 1505 | 7209 | 191 s |
| trapezoidal, reltol 1e-3, trtol 14 | 1178 | 6090 | 154 s |
| gear, reltol 1e-3, chgtol 1e-13, abstol 1e-10 | stopped at 2.9 ns, time step too small | | |

A profile of the same deck put about 55 % of the CPU time into the PSP model's evaluation and another 6 % into loading its matrix entries, so the cost follows the number of Newton iterations almost exactly.

The bench now tries gear with reltol 2e-3 and trtol 14 first. A whole run at ss_cold without mismatch gave the same 23 trim codes as the earlier tolerances, 2 LSB against 2 LSB, 4 missing codes against 3 and VDDA power within 0.1 %, in 1565 s of CPU against 2337 s, both beside six other simulations (hand run of the bench's deck, and the adc bench through `signoff sim`, schematic). The conversions that came out differently sat on a threshold in both runs, where the design still over-reads by about one LSB at that corner. The same tolerances stopped once with a time step too small, at 42.5 ns in calibration at tt, and a second run of that deck with internal nodes saved from 41.5 ns ran through, so the stop depends on the exact step sequence. A run that stops, or whose operating point fails, is therefore made again with reltol 1e-3 and trtol 7, and then with reltol 1e-4, the slice benches' tolerance. The bench prints both tolerances of the run that gave its figures (`reltol`, `trtol`).

## The operating point at ss_cold, seed 2

In the run above the first try of ss_cold mismatch sample 2 did not get past its operating point: gmin and source stepping failed at reltol 1e-3, and the bench went straight to reltol 1e-4, which then ran for more than 70 minutes of CPU. The last node voltages put ibias at about 250 kV. The bench fed the bias cell from an ideal 20 µA source, and while the diode device was still off in gmin stepping nothing limited that node. A diode from ibias to the source's supply (is = 1e-15 A, reverse biased by about 0.6 V in operation) stands for the compliance of a real reference. With it the same operating point converged in dynamic gmin stepping at reltol 2e-3 (hand run of the bench's deck to 3 ns). The slice benches' deck (scripts/slicesim.py) got the same diode, because one of the 30-seed sweep's runs stopped at ibias too (doc/notes/offset-sweep.md).

## In CI

In the clean-clone CI run of commit 8bc804b (stock ngspice, seven adc runs side by side on 8 cores) the five runs that finished at the first tolerances took 1618 s to 1801 s of CPU. ss_cold sample 2 and ff_hot sample 2 stopped at 140 ns and 175 ns with a time step too small, and ngspice named the bias compliance diode as the device in trouble both times. Both gave their figures at reltol 1e-3 and trtol 7, ff_hot sample 2 after 3546 s of CPU in all, and the whole CI took 61 minutes of wall time and 399 CPU-minutes. The diode therefore mends the operating point but adds a stop of its own in the looser first try, and the CI time is still above its 60 minutes (adc_cpu_time and adc_step_collapse in signoff/pending).

## Back at reltol 1e-3

In the clean-clone CI run of commit 99a458d (stock ngspice, an empty HOME, seven adc runs side by side) five of the seven first tries at reltol 2e-3 and trtol 14 stopped with a time step too small, and signoff took no figure from a run that printed such a stop, so that CI run failed (doc/notes/adc-bench-steps.md). The two runs that finished at the first try took 2183 s (ss_cold sample 1) and 2349 s (tt sample 2) of CPU, and those that ran again at reltol 1e-3 took 3752 s to 4083 s in all. The looser first try saved CPU only where it ran through, so the bench makes one run at reltol 1e-3 and trtol 7, as before. adc_cpu_time stays open. In the clean-clone CI run of a699d79 (stock ngspice, an empty HOME) all seven adc runs ran through at that tolerance, in 3463 s to 4173 s of CPU each, seven side by side on 8 cores, and the whole CI run took 92 minutes of wall time and ended in SIGNOFF OPEN.

## At reltol 7e-4

After one collapse at reltol 1e-3 (doc/notes/adc-bench-steps.md) the bench runs at reltol 7e-4 and trtol 7. In the clean-clone CI run of a6751ba the seven adc runs took 2484 s to 2931 s of CPU each, seven side by side on 8 cores (2940 s to 3499 s in that of b50ca0d, the same deck, on a more loaded machine), and the whole CI run took 75 minutes of wall time. adc_cpu_time stays open.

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

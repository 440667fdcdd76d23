# Why an XSPICE element doubles the transient step count

Any `A` element in a deck (adc_bridge, dac_bridge, d_cosim, even one that never switches) roughly doubles the accepted time steps of the adc transient and triples the rejected ones. This note gives the cause and the switch that controls it. The numbers below come from small decks run with the installed ngspice 45 in one thread: a five-stage ring oscillator and a chain of four clocked inverters, built from level-1 MOS models, with `tran 100p 30n`, trapezoidal integration and reltol 1e-3. None of them were run on the PSP decks.

## Cause

The event-driven machinery is not the cause. When a deck holds any `A` card, ngspice overrides the truncation-error tolerance: `CKTdoJob()` in `src/spicelib/analysis/cktdojob.c` sets `CKTtrtol` to 1 if `CKTadevFlag` is set and trtol is above 1. It prints `Reducing trtol to 1 for xspice 'A' devices`, and that line also appears in the adc bench's log. The parser sets `CKTadevFlag` for any card starting with `A` (`INPpas2()` in `src/spicelib/parser/inppas2.c`), so the type of code model makes no difference. The small decks show this:

- An idle adc_bridge, an adc_bridge on 1.2 V, a lone d_pullup, a dac_bridge driven by a d_pullup into a resistor, a d_cosim instance (ivlng, a one-gate module) and even the purely analog `gain` model all gave exactly the same counts, 1908 accepted and 519 rejected.
- The deck without any `A` element, run with `.options trtol=1`, gave the same 1908/519, and its waveforms matched the adc_bridge run to the printed precision.

The step size is capped by the local truncation error. trtol multiplies the tolerated error, and the trapezoidal step grows with its square root, so going from 7 to 1 shrinks the steps about 2.6 times. In the runs the largest step fell from 100 ps to about 20 ps.

The XSPICE paths in `DCtran()` (`src/spicelib/analysis/dctran.c`) only act when a code model posts an event or a temporary breakpoint. Those paths are the cut to first order when `g_mif_info.breakpoint.last` is reached, the delta cuts in the `EVTnext_time()`/`EVTdequeue()` loop and the backup after `EVTcall_hybrids()`. An idle bridge does neither, which fits the identical counts above. `CKTminBreak = 10·delmin` is compiled in with XSPICE whether or not the deck holds an `A` element. This also explains the earlier finding in adc-cpu-time.md that trtol "did not change" the step count: in a deck with an `A` element, `.options trtol` above 1 is overridden.

## Switch and measurements

The control variable `xtrtol` replaces the forced value. Setting `set xtrtol=7` in the `.control` block before `tran`, or in `.spiceinit`, gives `Override trtol to 7` and restores the original count. ngspice reads xtrtol as an integer, so 3.5 becomes 3. None of the following changed the count: `.options trtol=7` (overridden), `minbreak=1p`, `interp`, `noopalter`, `maxevtiter=10` or `xmu=0.5`. Below, the ring period and the largest error in the chain's edge times are compared with a reference run using 1 ps steps (period 335.85 ps; 0.25 ps steps gave 335.85 ps as well).

| Deck | trtol in effect | Accepted | Rejected | Ring period | Chain edge error |
|---|---|---|---|---|---|
| no `A` element | 7 | 507 | 45 | 370.5 ps | 5.5 ps |
| one idle `A` element (any model) | 1 | 1908 | 519 | 338.2 ps | 0.6 ps |
| idle adc_bridge, `set xtrtol=3` | 3 | 923 | 109 | 358.7 ps | 1.4 ps |
| idle adc_bridge, `set xtrtol=7` | 7 | 507 | 45 | 370.5 ps | 5.5 ps |

With gear the pattern was the same: 957/162 without an `A` element, 3054/1665 with one, and 956/164 with one and `set xtrtol=7`. The d_cosim deck went from 1908/519 to 507/45 with `set xtrtol=7`. With xtrtol=7 the idle-bridge deck produced the same time points as the deck without the bridge to within 0.1 ps at 30 ns. The ring node differed by at most 2.6 mV, from phase drift of the free-running oscillator. The remaining difference is probably the event-driven operating point (`EVTop`), but this was not checked.

## Is it safe

`set xtrtol=7` gives back exactly the accuracy of the same deck without XSPICE elements, but not more. On these decks that accuracy was poor. trtol 7 put the ring period 10 % high, against 0.7 % at trtol 1, and the clocked edges were 5.5 ps off, against 0.6 ps. The extra steps therefore buy real accuracy; they are not wasted.

The setting also changes digital timing. adc_bridge only detects a threshold crossing at an analog time point, without interpolation, so its digital edges follow the step size. In a chain output → adc_bridge → dac_bridge, the worst edge error at the dac_bridge output was 16 ps at trtol 1 and 37 ps at xtrtol 7. For comparison, the reference delay through the two bridges was 6.8 ps. On the same deck, trtol 1 with reltol 1e-3 landed close to trtol 7 with reltol 1e-4 (no `A` element: 2363/809 steps, period 337.5 ps). The time-step cost of the bridges is thus about that of a tenfold tighter reltol.

## Still unknown

The following were not run:

- the adc deck with `set xtrtol`, so neither its step count nor its accuracy against trtol 1 has been measured;
- whether an intermediate value such as 2 or 3 holds the accuracy the bench needs;
- whether the adc_bridge edge-time error at trtol 7 matters for the encoder and trim search at 1.25 ns clock periods.

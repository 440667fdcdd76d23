# Swap timing

The swap may close only once the sign is known and its select decode has settled, and its selection must then hold until the next track phase. The swap enable therefore comes from the coarse latches themselves (design/swenable.sp, VDDA). A complex gate watches the StrongARM outputs of the three coarse slices (latp and latn, both high in reset) and rises once one output of every latch has fallen. A replica of the sign path follows: the q side of the slice's SR latch loaded like c1 (the swap's sign input and 20 fF of wire), then the swap's slowest select gate, nor(sign, cal), with its load. The replica sets an SR latch that drives swen, and p1 resets it. Since the replica is made of the same gates with the same loads as the path it stands for, it follows that path over the corners, which a fixed delay from ckc cannot do.

| Pin | Direction | Function |
|---|---|---|
| c0p, c0n, c1p, c1n, c2p, c2n | in | StrongARM outputs (latp, latn) of the coarse slices at -16, 0 and +16 LSB |
| p1 | in | resets swen, and wins over the replica |
| swen | out | to the swap, high from after the coarse decision until p1 rises |

swen then stays high when ckc falls and the coarse latches reset. p1 must win over the set input, because with cal high the coarse latches evaluate until the end of p4 and the replica is still set when p1 rises. The block has 34 MOS devices and one MIM capacitor. The replica must follow any change of the sign load or of the swap's select decode, and its dummy gates are sized from design/swap.sp as it stands.

## Why the first cut shorted the lines

In the first cut swen was ckc delayed by about 0.3 ns in the clock generator, and in the whole converter it rose 0.23 ns after ckc while the coarse SR outputs settled 0.35 ns to 0.43 ns after ckc at tt (design review, finding 20). The swap closed on the previous sample's sign and changed its selection while closed, so for a moment the straight and crossed pairs both conducted and joined linep to linen through the fine lines. Three things make the sign late. A coarse latch with a small input regenerates late (its outputs fall up to 0.1 ns later at ±0.5 LSB than at full scale). The SR latch of the slice drives the swap's sign input (18 µm of gate) and the wire with 1 µm devices, so each edge of c1 takes 0.2 ns to 0.4 ns at tt. The select decode adds another 0.1 ns to 0.2 ns. A fixed delay also cannot follow the corners, because the latch's regeneration and the SR latch under load scale differently from a chain of inverters.

## Testbench

benches/swap_timing.sp drives CLK4X (800 MHz, 50 ps edges, 50 Ω) into the clock generator, and the T/H through 50 Ω into both signal followers (m=16). The three coarse slices take their references from DC tap sources (t17, t33, t49) through follower m=1 cells, trim code 32, rst from rstc and clk from ckc. swenable and the swap (sign = c1) follow, with 0.3 pF for the fine slices and the 120 fF wire estimate on each fine line. c0 and c2 drive the MUX select driver, and c0, c1, c2 and swen each carry a 20 fF wire estimate. The held inputs are +31.5, -31.5 (two start-up samples), then +0.5, -0.5, +31.5, -0.5, +0.5, -31.5, +16.5, -15.5, +15.5, -16.5, +0.5 and -31.5 LSB, so the sign changes at every sample, the coarse latch for the sign decides late at ±0.5 LSB, and the ±16 LSB latches decide late near their thresholds.

For each of the twelve measured samples the bench takes, at simulated time points at most 5 ps apart:

- the last time c1 or one of the swap's three selects (selpb, selxb, selnb) is between 10 % and 90 % of the supply, from 1 ns into the period until swen falls (select settled),
- the first time a switch gate is 0.3 V above the lower of its two terminals (switches start to conduct),
- whether a straight and a crossed switch conduct at the same time point, or c1 or a select crosses half the supply while swen is high (each such sample adds one to swap_overlap_errors),
- the fine-line difference at ckf rising against the line difference at swen rising, with the sign of c1.

A sample that misses one of its events (ckc, swen rising or falling, conduction, ckf) sets swen_margin_ps to -10000 and fine_line_error_mv to 1000. To see that the checks can fail we ran the tt deck by hand with the replica taken out (the latch set straight from the completion gate). That gave swen_margin_ps = -25 and 16 swap_overlap_errors.

## Results

Schematic figures from `signoff sim signoff/ancsub.toml swap_timing --corner X --samples 0` (no mismatch). Times are from ckc rising, over the twelve samples. The times in the lower part of the table come from the same deck run by hand with the internal nodes written out.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| swen_margin_ps, select settled to first conduction, worst | 242 | 444 | 130 |
| swap_overlap_errors | 0 | 0 | 0 |
| fine_line_error_mv, worst | 0.02 | 30.1 | 0.16 |
| fine_window_ps, first conduction to ckf, shortest | 1284 | 200 | 1770 |
| last coarse latch output at half supply (ps) | 180 to 277 | 312 to 545 | 129 to 188 |
| c1 at half supply (ps) | 401 to 516 | 652 to 904 | 282 to 372 |
| select settled (ps) | 663 to 798 | 1103 to 1360 | 453 to 607 |
| swen at half supply (ps) | 784 to 920 | 1307 to 1605 | 564 to 640 |
| switches start to conduct (ps) | 951 to 1086 | 1577 to 1875 | 678 to 755 |
| ckf (ps) | 2371 | 2077 | 2526 |

About 120 ps (ff_hot) to 270 ps (ss_cold) of the margin is the swap's own delay from swen to its switch gates (closeb, the switch NOR and the bootstrap). swen itself rises 15 ps to 250 ps after the last select has settled.

## After the whole-converter runs

Three changes followed, made for the whole converter (doc/notes/adc-fine-timing.md). ckc now rises with p2 rather than 0.4 ns after it, the replica's copy of the swap's select NOR became a small inverter, which shortens swen by about 0.1 ns, and swenable got cal as a second set input (below). The same bench then gave:

| Figure (swap_timing, schematic, no mismatch) | tt | ss_cold | ff_hot |
|---|---|---|---|
| swen_margin_ps | 147 | 290 | 70 |
| swap_overlap_errors | 0 | 0 | 0 |
| fine_line_error_mv | 0.13 | 1.25 | 0.13 |
| fine_window_ps | 1705 | 810 | 2091 |

Both the margin and the overlap count are rows of signoff/ancsub.toml (swen_margin, swap_overlap). The table above this section is from the first form and is kept for the trials below.

## With the later fine latch

The fine reset and latch then moved later (ckf 4.80 ns after p1 rises at tt, doc/notes/adc-fine-timing.md). The bench's search for ckf in each sample moved with it (3.2 ns to 5.4 ns into the period), and each sample is now searched for 4.9 ns from 1 ns, because at ss_cold swen falls 5.61 ns into the period, after the 4.6 ns that the search spanned before. `signoff sim signoff/ancsub.toml swap_timing --corner C` (schematic, no mismatch) gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| swen_margin_ps | 147.6 | 294.6 | 64.9 |
| swap_overlap_errors | 0 | 0 | 0 |
| fine_line_error_mv | 0.16 | 0.21 | 0.13 |
| fine_window_ps | 2565 | 1740 | 2915 |

## Open problem at ss_cold

At ss_cold the swap conducts only 1.58 ns to 1.88 ns after ckc, while ckf rises 2.08 ns after ckc, so the fine lines have 0.2 ns to 0.5 ns and are still 30 mV from their value at full scale when the fine latch fires. front-fine-settling.md needs about 1.1 ns for 0.6 mV at ss_cold. ckc itself comes 0.62 ns after p2 there. The sign settles 1.1 ns to 1.36 ns after ckc, and most of that is the SR latch driving c1 and the select decode, not the latch decision.

Two trial changes were simulated at ss_cold in copies of the cells, with the replica changed to match:

| Trial | select settled (ps) | fine_line_error_mv |
|---|---|---|
| as built | 1103 to 1360 | 30.1 |
| two inverters on sign inside the swap | 1108 to 1363 | 27.3 |
| two inverters (0.7/1.4 µm, 3/6 µm) on q inside the slice | 863 to 1113 | 9.9 |

Buffering sign inside the swap gains nothing, because the SR latch still drives the wire and the buffer adds two stages. Buffering q inside the slice gains 0.25 ns, which is not enough. The budget at ss_cold also needs a faster select decode (its NOR with two 8 µm PMOS in series takes about 0.24 ns to rise there), or ckf later, or both.

## Calibration

With cal high the coarse latches evaluate from p3 + 0.4 ns, and their inputs are nulled by the trim search, so they decide late by design. swen then rose about 0.15 ns before ckf at tt, and at ss_cold only as p1 rose, for a pulse of 0.3 ns while the T/H tracked. In calibration the straight switch only sets the common mode of the tied fine lines, and it should close early in the hold. A trial swenable with cal as a second set input (swen = not p1 with cal high) closed the switch 0.33 ns after p1 fell at ss_cold. At ckf finep was within 0.2 mV of linep, and finen within 1 mV of finep (the equalizer's settling). swenable now has that cal pin.

A coarse latch that stays metastable until ckc falls leaves swen low for that sample, and the fine slices then read the equalized lines. This costs only inputs within a fraction of an LSB of a coarse threshold.

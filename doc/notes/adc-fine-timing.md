# Fine path timing in the whole converter

The first cut converted with errors of up to 10 codes at tt. We found the causes by running the whole converter by hand at tt with every trim pin held at code 32, CAL low and a twelve-sample staircase (codes 0, 47, 1, 46, 15, 32, 63, 16, 62, 17, 48, 31, which changes the sub-range at every sample), saving the internal nodes. Each run took about 7 CPU-minutes (schematic, KLU, gear, reltol 1e-3). This note gives what each run showed and the change that followed. The sample codes below are read as the controller would, from C and F registered at the second CKD edge after each sampling instant.

## What went wrong

| Cause | Seen as | Fix |
|---|---|---|
| The swap closed before the sign was valid (design review, finding 20) | fine bank read nothing at small inputs | swen from the coarse latches' completion (doc/notes/swap-timing.md) |
| The reference MUX switched the follower gates through the ladder, and the select arrived 0.7 ns after the coarse outputs | references still moving when the fine preamplifiers amplified (finding 22) | a follower on every tap, transmission-gate MUX after it (doc/notes/ref-path.md) and a select driver of four gates without break-before-make |
| The fine preamplifiers left reset at the start of p3, before the swap and the MUX had settled | a bias of up to 40 mV at the latch after every change of b or of sign | the fine reset (rstf) now lasts from p2 until about 0.35 ns after the falling CLK4X edge inside p3 |
| Stage 1 settled with a time constant of about 1.6 ns, set by the 16 µm × 1 µm stage-2 gates on its 7.3 kΩ loads | the preamplifier integrated whatever its inputs did in the first part of the amplification | stage-2 pair at w=8u l=0.5u, time constant about 0.6 ns |
| A degenerated pair passes the slope of its input through its source capacitance | a fine line still rising by 40 mV after the reset ended gave the same output as a signal 30 mV larger | the reset ends after the fine lines settle (about 1 ns after swen at tt) |

The last two rows are properties of the stage-1 pair, so the fine reset must always end after the fine lines and references have settled, and the fine decision has about 0.85 ns of amplification.

## Runs

Codes at tt with every trim at 32, in the staircase order above. Each row changes the previous one.

| Run | Codes read | Worst error |
|---|---|---|
| First cut (trims at 31) | 0 45 10 45 18 29 63 18 55 18 45 34 | 9 |
| Tap followers, TG MUX, new clock generator and swen | 3 45 4 45 17 29 62 18 58 18 46 34 | 4 |
| Fine reset extended to the falling CLK4X edge inside p3, ckc with p2 | 0 50 0 49 12 34 63 13 63 15 51 29 | 3 |
| Fast select driver | 0 50 0 49 12 33 63 13 63 15 51 30 | 3 |
| Shorter sign replica in swenable, fine reset 0.19 ns longer, signal followers at m=20 | 0 49 0 48 13 33 63 14 63 15 50 31 | 2 |
| Stage-2 pair at w=8u l=0.5u | 0 49 0 48 14 32 63 15 62 16 50 31 | 2 |
| Fine reset 0.35 ns after the CLK4X edge | 0 48 0 47 14 32 63 15 63 16 49 31 | 1 |

The last configuration with the signal followers back at m=16 gave the same codes, so they stay at m=16. Precharging both fine lines to VDDA in p1, so that both fall when the swap closes, made the two codes next to zero worse (30 for 32, 33 for 31) and was dropped.

What is left at tt without trim is an over-read of about one code near |x| = 16 LSB and at the ends. Part of it is the hold node. The follower output still moves for a few hundred ps after the sampling instant, and its gate-source capacitance carries about 0.9% of that step into the held value, in the direction of the step (199 mV held for a 193.75 mV input after a -394 mV sample).

## Over-read at the top of each sub-range

With the calibration search in the same transient, the adc bench read 3.0 LSB and 7 missing codes at tt. A new set of hand runs (the same twelve-sample deck, now with the coarse trims at 39 as the search had set them, every fine trim at 32, 10 ps steps, about 18 CPU-minutes each on a loaded machine) read 0 48 0 47 14 32 63 15 63 16 49 31: both banks over-read the magnitude, by up to 2.5 LSB at |x| = 30.5 (slices 17 to 19 of the upper sub-range decided above their thresholds of 31 to 33 LSB). The held, line and reference levels at the fine latch were right within a few tenths of a millivolt (line 374.7 mV, reference of slice 17 378.4 mV at x = -30.5 LSB), so the error was in the preamplifiers' decision, not in the levels. Three causes came out, in this order.

| Run (tt, schematic, hand deck) | Codes read | Worst error |
|---|---|---|
| Earlier clock generator | 0 48 0 47 14 32 63 15 63 16 49 31 | 1 (2.5 LSB of over-read inside the clipped codes) |
| ckf from a positive-edge flip-flop, 4.60 ns after p1 rises; rstf to 3.57 ns | 0 48 0 46 15 32 63 16 63 17 48 31 | 1 |
| rstf to 4.06 ns and ckf at 4.80 ns (design/clockgen.sp now) | 0 47 0 46 15 32 63 16 63 17 48 31 | 1 |
| the same, fine lines starting at the line common mode (.ic) | 0 47 1 46 15 32 63 16 62 17 48 31 | 0 |

**The fine lines slew into the signal gates.** When the swap closes (swen, about 2.0 ns after p1 rises at tt), each fine line moves from the equalized common mode to its half of the signal. The rising line is pulled up only by the signal follower's 480 µA current source, and the line carries the 20 stage-1 signal gates, which in weak inversion load it with their gate-bulk capacitance far more than the plan's 15 fF a slice. The line rose at about 170 mV/ns and came within 1 mV about 1.4 ns after swen, while the fine reset ended 1.1 ns after swen. A degenerated pair's source nodes follow the last part of that approach slowly, with the gate-source and bulk capacitance of the weaker device, which at 30 LSB carries only about 19 µA, so the stage-1 current still crept by about 1.3 mV of degeneration voltage after the reset ended. A lone slice fed with the recorded fine-line and reference waveforms reproduced it: its trip point at 31 LSB lay 0.25 LSB below the trip with steady lines. Ending the reset later and firing the latch later removed it in that deck:

| rstf end / ckf (ns after p1 rises) | 3.57 / 4.60 | 3.80 / 4.60 | 4.05 / 4.60 | 3.90 / 4.80 | 4.05 / 4.80 | 4.10 / 4.80 |
|---|---|---|---|---|---|---|
| trip shift at 31 LSB against steady lines (LSB, 0.05 LSB steps) | -0.25 | -0.20 | -0.10 | -0.10 | -0.05 | 0.00 |

Smaller signal and reference pairs (w = 8 µm or 4 µm instead of 16 µm) would load the lines less, but at ss_cold they leave the low half tail 104 mV or 72 mV of drain voltage at 33 LSB (147 mV now, benches/op_top.sp), and in the lone deck they moved the trip point at 31 LSB by -0.7 LSB and -1.3 LSB even with steady lines, so the pairs stay at 16 µm.

The clock generator (design/clockgen.sp) now does this. ckf comes from a positive-edge flip-flop on ab with a slow first buffer and rises 4.80 ns after p1 rises at tt, 4.66 ns at ss_cold and 4.85 ns at ff_hot (p1 rises again at 5.0 ns), and rstf = (a or b) and not(the p4 state sampled on the falling CLK4X edge inside it) ends 4.06 ns, 3.92 ns and 4.12 ns after p1 rises, so the fine preamplifiers amplify for about 0.75 ns (hand runs of the clock generator at each corner). With it the same hand deck read every code right at ff_hot, and ref_settle at tt (its times moved to these) printed preamp_step_lsb 0.011 and 0 wrong decisions of 8, against 1.16 and 4 of 8 with the earlier clock.

Two short benches at ss_cold failed when they were first moved to these times, and both were the benches' own timing. slice_decision made 2 wrong decisions in each of its 4 samples (a slice 1 mV below its trip point read high right after +400 mV). A hand run of that case (sample 1, saved internal nodes, against the same run with the same input in the period before) showed the stage-1 and stage-2 outputs equal within 0.02 mV at the latch edge, so no memory reached the latch; the StrongARM, with about 1 mV of input at ss_cold, had simply not resolved when the bench read q 0.8 ns after clk, and q still held the previous decision. The slice benches now read a clocked decision 1.35 ns after clk rises, where the register edge CKD takes it in the converter at tt (ckf at 4.80 ns, the next p2 at 6.18 ns; at ss_cold the converter leaves about 1.6 ns); with that slice_decision made no wrong decision in 4 samples at each of tt, ss_cold and ff_hot. swap_timing lost its events because swen, which p1 ends, falls 5.61 ns into the period at ss_cold and the bench searched each sample for only 4.6 ns from 1 ns; its search now spans 4.9 ns, which still ends before the next ckc.

**The fine lines float at the operating point.** The counter starts in p1, where the swap is open and the two fine lines are tied by the equalizer with no DC path to anything. The operating point put them near ground, so the signal pairs' sources and the trim DAC's unit drains sat at about 40 mV, in triode. When the swap first closed, 2 ns into the run, the unit drains rose by 220 mV, and the charge of 64 unit gates moved the DAC's bias node nref up by 12.8 mV and vbn by 7 mV. nref carries about 1300 µm² of gate on a 0.8 µA diode and decayed by only 0.6 mV in the next 30 ns (a time constant of roughly 0.6 µs), while the replica's rnref, whose units' drains had stayed in saturation, did not move. The DAC then put about 45% more current into the signal pairs' half tails than the replica put into the reference pairs' (about 2.3% of a half tail), which moves the trip at the top threshold by about 5 mV. In the chip this happens once at power-up and has decayed to a fraction of a percent by the end of the controller's 3.6 µs calibration, but the bench's search starts 8 ns after the operating point. The adc bench therefore starts the fine lines at 0.65 V by an .ic, within 0.1 V of their common mode at every corner, as they are after any earlier sample; with that and the later clock above the hand run read every code right, and nref and rnref stayed within 0.2 mV of each other over 60 ns.

**The line overshoots while the bank is in reset.** With the later timing the fine lines still stood about 3.5 mV above their final value until the reset ended, and fell by that much when the 20 preamplifiers left reset (their stage-1 drains separate by up to 0.2 V, and the signal gates' drain capacitance pulls the lines). The follower's 0.7 pF gate-source capacitance couples part of each line swing into the floating hold node, which swung by 39 mV when the swap closed and returned to within 0.5 mV. Neither changes a decision in the runs above, and both are kept in mind for the corners.

## What is still open

At ss_cold the same hand deck (coarse trims at 32, fine lines left to the operating point) read 0 50 0 48 13 32 63 14 63 15 50 31 with the later timing, against 0 51 0 49 12 33 63 13 63 14 51 30 with the intermediate clock of the table's second row: the fine bank over-reads by up to 3 LSB next to 16 LSB, where the selects change 2.8 ns after p1 rises and leave the references 1.1 ns before the reset ends. That belongs to the corners (signoff/pending, staircase).

With this timing and the fine lines started at their common mode, the adc bench at tt with its own search (`signoff sim signoff/ancsub.toml adc --corner tt --samples 0`) still printed 3 LSB and 6 missing codes with gear (4 LSB and 7 with trapezoidal steps), but every wrong code was m = 13 for an input of 10.5 to 12.5 LSB in magnitude (and 9.5 LSB with trapezoidal steps): the coarse slices at ±16 LSB had picked the upper sub-range, because they keep part of the previous sample (doc/notes/preamp-source-memory.md). Every other code was right.

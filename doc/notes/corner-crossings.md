# Corner crossings

The three signoff corners pair slow transistors with slow passives at low supply and cold (ss_cold), and fast transistors with fast passives at high supply and hot (ff_hot). The specification's ranges (1.08 V to 1.32 V, -40 °C to 85 °C) also allow the crossings in the table below, and we ran each block's shortest bench once at each of them, outside CI. The whole-converter bench (adc) was not run, because it costs 10 to 40 CPU-minutes a run.

| Crossing | MOS | VDDA, VDDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 °C | bcs |
| ff_hot_low | ff | 1.08 V | 85 °C | wcs |
| tt_wcs | tt | 1.2 V | 27 °C | wcs |
| tt_bcs | tt | 1.2 V | 27 °C | bcs |

In the kit, bcs and wcs move the rppd sheet resistance to 234 Ω/sq and 286 Ω/sq (260 Ω/sq typical) and every MIM capacitor by ±10%. The wire and load estimates in the benches are the kit's cparasitic, which follows the cap corner by the same ±10%.

For ff_hot_low we took wcs passives. Fast transistors against slow resistors and capacitors make the tightest races, and at tt the wcs passives made the rows with thin margins worse (coarse_step, swen_margin) and the reference settling slower. bcs only makes the hold rows worse, and these keep wide margins. A first run with bcs at ff_hot_low (same benches, schematic) confirmed the choice:

| Figure at ff, 1.08 V, 85 °C | bcs | wcs |
|---|---|---|
| coarse_step_error_lsb | +2.20 | +3.70 |
| swen_margin_ps | 116 | 96 |
| cal_hold_diff_mv | 0.177 | 0.157 |
| thd_dbc | -63.1 | -64.9 |

## Benches and configuration

crossings/crossings.toml holds the four crossings as its corners, the benches and cells of signoff/ancsub.toml as they are, and the rows of those benches with the limits of signoff/ancsub.limits.toml and signoff/ancsub.toml. It does not include the locked limits file, because that file's corners would add to the four. It lives outside signoff/, so CI does not run it.

| Block | Bench | Rows |
|---|---|---|
| T/H | th_thd, cal_hold | hold_thd, cal_hold |
| Signal followers and swap | swap_timing, front_gain, front_settle | swap_overlap, swen_margin |
| Bias and clock start-up | startup | startup_phases, startup_hold |
| Ladder, tap followers and MUX | op_top, ref_settle | none |
| Fine slice | slice_offset, slice_decision | residual_offset, residual_offset_stretch, raw_offset, decision |
| Coarse slice | coarse_step | coarse_step |

`make crossings` runs these two commands:

    signoff sim crossings/crossings.toml th_thd cal_hold front_gain front_settle swap_timing startup op_top ref_settle coarse_step -j 3 --out build/crossings/blocks
    signoff sim crossings/crossings.toml slice_offset slice_decision --samples 2 -j 3 --out build/crossings/slices

The slice benches run mismatch samples 1 and 2 at each crossing, in place of the eight and four samples of their rows, and every other bench runs without mismatch. Every figure below is from the schematic, since no block is drawn yet. The make run took 10 minutes of wall time and 23 CPU-minutes on this 8-core machine, shared with other work.

## Rows

| Row | Limit | ss_cold_bcs | ff_hot_low | tt_wcs | tt_bcs | Result |
|---|---|---|---|---|---|---|
| hold_thd (dBc) | at most -50 | -66.83 | -64.86 | -75.01 | -74.19 | met |
| cal_hold (mV) | at most 0.25 | 0.159 | 0.157 | 0.120 | 0.135 | met |
| swap_overlap (errors) | 0 | 0 | 0 | 0 | 0 | met |
| swen_margin (ps) | at least 0 | 315 | 96 | 136 | 158 | met |
| startup_phases (errors) | 0 | 0 | 0 | 0 | 0 | met |
| startup_hold (periods) | at most 4 | 1.46 | 0.65 | 0.65 | 0.65 | met |
| coarse_step (LSB) | ±1.5 | -0.61 | **+3.70** | **+1.73** | -0.98 | missed at ff_hot_low and tt_wcs |
| residual_offset (mV), samples 1 and 2 | ±3.125 | -2.19, +0.44 | **-3.81**, +0.31 | -2.44, +1.19 | -2.19, +0.56 | missed at ff_hot_low, sample 1 |
| residual_offset_stretch (mV) | ±1.25 (stretch) | as above | as above | as above | as above | missed in 4 of 8 runs |
| raw_offset (mV), samples 1 and 2 | ±25 (stretch) | -2.28, +0.48 | +2.56, +3.26 | +1.68, +2.39 | +2.37, +1.51 | met |
| decision (wrong decisions), samples 1 and 2 | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |

No bench stopped, and every run printed all of its figures.

## Figures without a row

| Figure | ss_cold_bcs | ff_hot_low | tt_wcs | tt_bcs |
|---|---|---|---|---|
| th_thd follower_gain | 0.9738 | 0.9742 | 0.9756 | 0.9756 |
| front_gain th_gain_error_pct | 0.42 | 0.09 | 0.06 | 0.08 |
| front_gain pedestal_full_scale_mv | 37.5 | 37.0 | 40.2 | 45.9 |
| front_settle fine_settle_mv | 0.76 | 1.17 | 0.63 | 0.43 |
| front_settle follower_creep_mv | 0.63 | 1.00 | 0.55 | 0.38 |
| swap_timing fine_line_error_mv | 0.08 | 0.46 | 0.29 | 0.16 |
| swap_timing fine_window_ps | 1615 | 2539 | 2550 | 2516 |
| startup hold_pedestal_mv | 32.1 | 34.4 | 36.7 | 41.6 |
| op_top follower_source_headroom_mv | 157 | 325 | 354 | 354 |
| op_top low_gate_vgs_mv | 366 | 205 | 285 | 275 |
| op_top low_tail_vds_mv | 156 | 148 | 159 | 169 |
| op_top mux_top_ron_ohm, mux_bottom_ron_ohm | 571, 1112 | 513, 297 | 565, 282 | 565, 282 |
| ref_settle ref_settle_mv | 0.23 | 0.24 | 0.25 | 0.06 |
| ref_settle ref_time_margin_pct | 33 | 31 | 57 | 69 |
| ref_settle preamp_kick_lsb | 0.25 | 0.09 | 0.03 | 0.01 |
| ref_settle decision_errors (of 8) | 0 | 0 | 0 | 0 |
| slice_offset dac_step_mv, samples 1 and 2 | 0.86, 0.83 | 1.56, 1.53 | 1.35, 1.32 | 1.13, 1.10 |
| slice_offset trim_code, samples 1 and 2 | 32, 32 | 29, 30 | 30, 31 | 29, 31 |

The reference path stays within its own budget of 1.25 mV at the fine latch (doc/notes/ref-path.md) at every crossing. Note that ref_settle takes its clock times from the supply, so at ff_hot_low (1.08 V) it uses those of ss_cold, which leave the references less time than ff transistors would. The slice benches run the fine phases with their tt timing at every corner, as in CI.

## coarse_step at ff_hot_low and tt_wcs

coarse_step finds the trip point of the +16 LSB coarse slice right after a -32 LSB input and of the -16 LSB slice right after +32 LSB. At ff_hot_low they trip at +13.05 LSB and -12.30 LSB, 3.0 LSB and 3.7 LSB short of their thresholds, which is more than the 3 LSB that the over-range absorbs. We ran the bench's own deck by hand (the headers and netlists that signoff wrote, the bench's search, no mismatch) to find what sets this.

With the same input in both samples the +16 LSB slice trips at +16.52 LSB at ff_hot_low, so 3.5 LSB of the error is memory of the previous sample, against about 1.3 LSB at ff_hot (doc/notes/preamp-source-memory.md). The low supply and the resistors share it:

| -16 LSB slice after +32 LSB, ff, 1.08 V, 85 °C | Trip (LSB) | Error (LSB) |
|---|---|---|
| res bcs, cap bcs | -13.80 | +2.20 |
| res bcs, cap wcs | -13.98 | +2.02 |
| res wcs, cap bcs | -11.92 | +4.08 |
| res wcs, cap wcs (the crossing) | -12.30 | +3.70 |
| bcs, coarse degeneration 22% longer | -12.20 | +3.80 |
| bcs, coarse stage-1 and stage-2 loads 22% longer | -13.70 | +2.30 |

The step from bcs to wcs raises the rppd sheet resistance by 22%, and nearly all of its effect comes from the 10 kΩ degeneration of the coarse pairs. The capacitors hardly matter. For the +16 LSB slice after -32 LSB with bcs passives, 1.08 V on VDDA and VDDD gave a trip at +14.08 LSB, and 1.32 V on either one with 1.08 V on the other gave +14.64 LSB, so each supply costs about half of the low-supply part.

The waveforms at an input of +14 LSB after -32 LSB (bcs passives) show that part. At 1.08 V p1 is above half the supply for 0.87 ns against 0.97 ns at 1.32 V, and the bootstrapped switches have less gate drive. When p1 falls the signal lines are still 3 mV short of the level that they hold at ckc, and when rstc falls the sources of the coarse stage-1 signal pair are 4 mV short of their separation at ckc. The stage-1 outputs therefore leave reset 2.1 mV apart towards the new input (-0.4 mV at 1.32 V), and 0.35 ns later, when ckc fires, they are only 2.5 mV apart the other way (7.2 mV at 1.32 V).

At tt_wcs the error is +1.73 LSB. At tt the bench gives -1.36 LSB, only 0.14 LSB inside the limit, and the higher degeneration takes it past the limit.

No mend was made. Every change that reduces the memory (less coarse degeneration with the DAC unit raised to keep the trim step, more stage-1 current, or a later ckc) also changes the coarse slices at tt, ss_cold and ff_hot. The fix we propose is a lower coarse degeneration with a larger DAC unit, swept with coarse_step at tt, ss_cold, ff_hot and ff_hot_low as in the last change of the coarse stage 1. The degeneration also sets the coarse pairs' linear range, and VDDA power leaves little room for more current (11.91 mW against 12 mW at tt). Until then, the adc bench can be expected to read wrong codes at ff_hot_low where an input near ±16 LSB follows a full-scale input of the other sign.

## residual_offset at ff_hot_low, sample 1

Sample 1 leaves -2.19 mV at 0 LSB and -3.81 mV at 33 LSB after its trim. Three effects add up here:

- The trim step is 1.56 mV, against 1.35 mV at tt_wcs and 1.13 mV at tt_bcs, so both the wcs resistors and the ff devices at 85 °C enlarge it. The search ends up to one step below zero (doc/notes/slice-trim-centring.md).
- The trim is found in the calibration state, where both reference gates sit on the one VRCM follower, and at 0 LSB they sit on two tap followers. The offset between those two followers is therefore never trimmed. A hand run of the same sample found the calibration trip point 0.94 mV above the 0 LSB trip point at codes 29 to 31 (sample 2: 1.34 mV to 1.38 mV below). In sample 1 this sends the search to code 29, so the residual at 0 LSB is 1.4 steps below zero.
- The residual grows by 1.6 mV from 0 LSB to 33 LSB, the gain mismatch of the signal and reference pairs that signoff/pending already lists under gain_mismatch_budget.

The same row misses at ss_cold and ff_hot in CI (signoff/pending). The centring of the trim would take back up to half a step (0.78 mV here), which is not enough alone. The tap followers' offset belongs in the residual budget of gain_mismatch_budget. It would go away if calibration compared the slice through the same tap followers as conversion, which needs another MUX state.

## After the later design

p1 later lost the gap after p4, so the T/H tracks 0.2 ns to 0.27 ns longer (doc/notes/th-acquisition.md), and the trim DAC got its cal pin and the fine stage 1 its 6.6 kohm loads (doc/notes/slice-threshold-error.md). `signoff sim crossings/crossings.toml coarse_step --corner ff_hot_low,tt_wcs` then gave +0.42 LSB at ff_hot_low and +0.33 LSB at tt_wcs (schematic), inside the 1.5 LSB limit, against +3.70 LSB and +1.73 LSB before. The lines have settled further when the coarse pairs leave reset, which is the likely reason (not isolated by a separate run). The residual at ff_hot_low was not run again.

## Open items

signoff/pending lists what the crossings left open: tap_follower_offset, the two tap followers of a fine slice's references, whose offset calibration at VRCM does not trim. The coarse_step misses are met since the change above.

Design review
=============

The plan was read before any circuit was drawn, by reviewers who saw only the specification and the plan, and later once more in the same way after the fixes (cases 1 to 14). The first cut was then read as built, with its netlists, notes, a CI run and hand probes of the whole converter (cases 15 to 23). A separate reading of the revised plan added cases 24 to 26, a reading of the fourth landing, as built with a CI run, cases 27 to 33, and a measurement of the coarse slices as they sit in the converter case 34. Every row names the test or run that covers it. A name in the form ``ancsub:spec:ROW`` is a row of signoff/ancsub.toml, a bench name is a bench of that file, and a bare key (such as ``model_bench``) is a part that is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The follower gain (about 0.96) shrank the signal against exact ladder taps, so +31.5 LSB arrived as 30.2 LSB and code 63 never appeared.
     - serious
     - Every tap pair reaches its slice through two reference followers of the signal follower's cell at the same current density, so gain and level shift are common to signal and reference.
     - ancsub:spec:staircase_tt, ancsub:spec:staircase (end codes); th_thd prints follower_gain
   * - 2
     - The signal followers' mismatch was trimmed in one swap state and doubled in the other, so code 0 went missing from about 1 mV of follower mismatch.
     - serious
     - During calibration the fine lines are tied, so the fine trims never see the follower mismatch. It stays a uniform converter offset, held only in the coarse trims.
     - ancsub:spec:staircase, ancsub:spec:missing_codes (with mismatch); model_bench for the model's share
   * - 3
     - The ±16 LSB coarse slices saw ±200 mV during calibration, so their searches railed and code 44 or 19 went missing in most runs.
     - serious
     - Every coarse MUX has a VRCM state, used during calibration.
     - ancsub:spec:missing_codes; the adc bench prints railed_trims, the number of trim codes found at 0 or 63
   * - 4
     - A trim set at zero input did not hold at the top threshold, because a degenerated pair loses gain at 0.41 V.
     - serious
     - Stage 1 compares signal and reference pairs at one common mode, so both sit near balance at every threshold.
     - ancsub:spec:residual_offset (trip points at -2, 0, 16, 17 and 33 LSB)
   * - 5
     - With wide degeneration the low half tail of a fine slice collapsed at ss_cold and at ff_hot.
     - serious
     - No wide degeneration. The pair sources stay at the common mode less VGS.
     - ancsub:spec:staircase at ss_cold and ff_hot; op_top bench; corner_crossings (pending)
   * - 6
     - Stage 1 gain near 0.5 made the raw offset about 14 mV, railed the trim in 3.6% of slices and gave a 0.46-step DAC error at the major carry.
     - serious
     - Matched stage 1 with more gain and a small trim resistor, both stages reset together, every DAC step within 0.5 step at 3 sigma.
     - ancsub:spec:raw_offset, ancsub:spec:residual_offset; slice_offset prints the largest DAC step error
   * - 7
     - PMOS MUX switches at the lowest tap had 0.05 V of overdrive at ss_cold.
     - minor
     - The ladder sits at the input level and the MUX uses NMOS switches that drive only follower gates.
     - op_top bench (top MUX switch at ss_cold, doc/notes/ss-cold-margins.md); slice_offset at 33 LSB, which uses the top tap; corner_crossings (pending)
   * - 8
     - Calibration at power-up ran at an undefined common mode with the hold nodes near 0 V.
     - serious
     - The T/H keeps sampling during calibration and the hold capacitors are tied only during hold.
     - ancsub:spec:startup_phases and ancsub:spec:startup_hold (startup bench, from 0 V hold nodes and a supply ramp); controller_calibration for the controller's reset test
   * - 9
     - A sign reversal near Nyquist overran P2 by up to 0.4 ns at ss_cold.
     - serious
     - Break-before-make swap with equalized fine lines, follower sized for the half swing, staircase that changes sign at almost every sample.
     - ancsub:spec:staircase; model_bench for SNDR near Nyquist
   * - 10
     - Clock edges met at the sampling instant, the fine clock had a gap, and 64 search steps of 16 decisions used all 1024 cycles.
     - minor
     - Fine latch clock from one flip-flop on the falling CLK4X edge inside P4, without a gap for half a period, at most 40 search steps.
     - ancsub:spec:staircase; flow for the hold slack; controller_calibration for the cycle count
   * - 11
     - CI would have taken about 120 minutes.
     - serious
     - One transient per adc run with the trim search inside it, long rows first, short benches for faults, capacitance-only extraction.
     - CI wall time in the README
   * - 12
     - Comparing each signal line with the reference line of its own polarity needed -0.05 V of tail headroom at ss_cold.
     - serious
     - Differential difference stage with identical signal and reference pairs at one common mode, long-channel pairs in weak inversion, headroom budgeted at the top threshold.
     - ancsub:spec:staircase at ss_cold; ancsub:spec:residual_offset at 33 LSB; op_top bench at ss_cold (doc/notes/ss-cold-margins.md); doc/notes/device-table.md
   * - 13
     - The order 0, 63, 1, 62 changed sub-range only once, so reference follower settling after a MUX change was hardly tested.
     - serious (verification)
     - Staircase order 0, 47, 1, 46 … 15, 32, 63, 16 … 48, 31.
     - ancsub:spec:staircase; tests/test_staircase.py checks the order
   * - 14
     - Coarse preamplifiers reset in P2 while their latches fired at P2 + 0.4 ns.
     - minor
     - Coarse slices reset in P1 and amplify from P2. Fine slices reset in P2.
     - ancsub:spec:staircase
   * - 15
     - The raw offset was about 14 mV rms at tt and 17 mV at ss_cold, because stage 1 gained 0.6 and the clocked decision saw about 60% of that, so the ±32-step trim covered only about 1.7 sigma at ss_cold.
     - serious
     - Partly. With the fine stage-1 loads at 6.6 kohm the raw error at 0 LSB is 8.4 mV, 7.9 mV and 8.3 mV rms at tt, ss_cold and ff_hot over 8 seeds (slice_offset, schematic), at the plan's 8 mV, and the trim reaches about ±32 steps of 1.19 mV, 0.96 mV and 1.34 mV, 4.5, 3.9 and 5.2 times that rms. The recorded 30-seed sweep a corner (make offset-sweep, doc/notes/offset-sweep.md) does not confirm them: over 30 seeds the raw error at 0 LSB is 12.8 mV, 11.7 mV and 14.3 mV rms, and the trim range 2.6, 2.2 and 2.7 sigma, so the case is still open. An attribution by device group at tt over 12 seeds (doc/notes/slice-offset-attribution.md) puts three quarters of the variance behind stage 1, in the stage-2 pair (7.9 mV) and the StrongARM (6.1 mV together), because stage 1 gains 0.45 at the latch clock. More area on the stage-2 pair and the StrongARM took about 15 % off (8.8 mV at tt, 8.9 mV at ss_cold, 2.9 sigma of trim range there), narrower stage-1 pairs on top added nothing (8.8 mV and 8.7 mV), and neither was taken into the design.
     - ancsub:spec:staircase and ancsub:spec:missing_codes with mismatch (the adc bench prints railed_trims); offset_sweep (pending)
   * - 16
     - The residual grew with the threshold, -3.31 mV at 33 LSB against -1.06 mV at 0 LSB (ss_cold, seed 1), from a current difference between the stage-1 signal and reference pairs.
     - serious
     - The cause was another one. At ss_cold and 33 LSB the conducting stage-1 device left saturation (Vds 0.113 V against Vdsat 0.140 V), so stage 1 gained about a third less there and part of the stage-2 and latch offsets that the trim cancels at 0 LSB came back (an attribution over 8 seeds with groups of devices taken out of the draw, doc/notes/slice-threshold-error.md). The fine stage-1 loads went from 7.5 kohm to 6.6 kohm, which keeps that device 35 mV above Vdsat, and the residual now changes by at most 2.3 mV from 0 to 33 LSB (7.0 mV before).
     - ancsub:spec:residual_offset (trip points at -2, 0, 16, 17 and 33 LSB); gain_mismatch_budget (pending)
   * - 17
     - The whole-converter transient was estimated at an hour of CPU and its operating point failed at ss_cold, seed 2.
     - serious
     - KLU in the adc deck, the counter's and the new flip-flops' states set by .ic, and reset asserted only after the operating point, so that point is found with CAL low and the trims at 0.
     - the adc bench prints cpu_seconds; CI wall time in the README
   * - 18
     - VDDA drew 10.5 mW at tt, against the plan's 9.0 mW.
     - minor
     - The power is measured over the staircase and printed by the adc bench. A split by block for the datasheet is still open.
     - ancsub:spec:analog_power; power_split (pending)
   * - 19
     - The trim search ends up to one step below zero.
     - minor
     - The trim DAC and the slice have a cal pin. A half unit moves to the side that lowers the trip point in calibration only, so the search ends within about -0.6 to +0.4 of a step of zero (doc/notes/slice-trim-centring.md).
     - ancsub:spec:residual_offset (every run within ±2.5 mV over 8 seeds at tt, ss_cold and ff_hot, slice_offset, schematic)
   * - 20
     - swen rose before the coarse outputs were valid, so the swap closed in the previous sample's sign and re-switched while closed, shorting the signal lines through the fine lines.
     - serious
     - swen now comes from the completion of the three coarse StrongARMs through a replica of the sign path, and is held by a latch until p1 rises (design/swenable.sp, doc/notes/swap-timing.md).
     - swap_timing bench (swen_margin_ps, swap_overlap_errors, fine_line_error_mv at every corner); ancsub:spec:staircase_tt
   * - 21
     - The +16 LSB coarse slice tripped about 2 LSB early at tt, and calibration fired the coarse latches at another time than conversion.
     - serious
     - With CAL high the coarse reset (rstc) covers p1 and p2 and ckc follows p3 instead of p2, so the coarse preamplifiers amplify for the same time from reset to latch in both modes (within 3 ps). The early trip in conversion came from the previous sample (case 27).
     - the adc bench prints the trim codes and coarse_trim_gap_codes; ancsub:spec:staircase_tt
   * - 22
     - After a change of sub-range the fine slices read 3 to 6 codes off, because the reference MUX switched the follower gates through the ladder and the select arrived late.
     - serious
     - A tap follower on every ladder tap, a transmission-gate MUX after it (doc/notes/ref-path.md), a four-gate select driver without break-before-make, and a fine reset that lasts until the swap, the MUX and the fine lines' slew into the signal gates have settled, with the fine latch moved to just before the next track phase (doc/notes/adc-fine-timing.md).
     - ref_settle bench; ancsub:spec:staircase_tt (the order changes the sub-range at every sample); the timing budget at ss_cold in the datasheet, from a hand run of the adc deck with its nodes saved, which is not met (the fine lines and references settle 0.36 ns after the fine reset ends; timing_budget in signoff/pending)
   * - 23
     - At ss_cold the coarse preamplifiers left reset in calibration while the lines were still 0.38 V apart and trimmed their recovery tail.
     - serious
     - With CAL high the coarse preamplifiers stay in reset through p1 and p2, after the hold nodes are tied.
     - the adc bench prints coarse_trim_gap_codes; ancsub:spec:staircase and ancsub:spec:missing_codes at ss_cold
   * - 24
     - The trim direction was not defined. A controller that decrements on a 1 drives a transistor DAC whose higher code raises the trip point to code 0.
     - serious
     - A higher code raises the trip point, and every search keeps or increments a step when the slice reads 1 at zero input. The trim DAC and the bench-side search follow this. The controller's own search is not built yet.
     - adc bench (its in-transient search trims the transistor slices); controller_calibration for a run of the controller's search on a transistor slice
   * - 25
     - With a signal present during calibration, the coarse latches fired before the tied hold nodes and the lines had settled, and the error was trimmed into the coarse slices.
     - serious
     - With CAL high the coarse preamplifiers stay in reset through P1 and P2, after the hold nodes are tied, and the coarse latches fire with P3, as they fire with P2 in conversion. The adc bench runs its search with a full-scale negative DC input.
     - adc bench (search under a -0.4 V input); ancsub:spec:missing_codes
   * - 26
     - The gain mismatch between the signal and reference paths (followers, degeneration resistors, tail currents) is not trimmed at zero input and was missing from the offset budget.
     - serious
     - The growth with the threshold that pointed at this case came mostly from stage 1 leaving saturation (case 16). In the attribution the half tails added 1 mV to 2 mV rms and the resistors 0.55 mV or less to the growth from 0 to 33 LSB at ss_cold (doc/notes/slice-threshold-error.md). The terms are still to be budgeted as one signal-to-reference gain error and confirmed by a longer recorded seed sweep.
     - gain_mismatch_budget (pending); ancsub:spec:residual_offset at 33 LSB with 8 seeds a corner
   * - 27
     - After a full-scale input of the other sign the +-16 LSB coarse slices tripped about 6 LSB early at tt (8 LSB at ss_cold), because the source of the pair device that the step turns off slews on its half tail. Inputs of 9.5 to 12.5 LSB in magnitude then read the wrong sub-range, which gave 4 LSB and 7 missing codes in the typical staircase.
     - serious
     - The coarse slices take ``coarse=1``: twice the stage-1 current on half the load and degeneration resistance (the gain and the 1 mV trim step stay), 32 um pairs, l=1u half tails and 100 nA DAC units. The T/H clock p1t is p1's last stage made a NOR with cal, so the track phase starts as early as before (doc/notes/preamp-source-memory.md).
     - coarse_step bench, own row ``ancsub:spec:coarse_step`` (at most 1.5 LSB at every corner: -1.36, -0.80, +0.80 LSB); ancsub:spec:staircase_tt
   * - 28
     - With CAL high the T/H still tracked the input in P1, so the coarse slices, which sit straight on the signal lines, saw the converter's input every period and their trims learned it (coarse trims 7 codes above the fine ones at tt without mismatch).
     - serious
     - With CAL high the sampling switches stay open in every phase (p1t held low) and both hold nodes are tied to each other and to VRCM, ladder tap t33 (doc/notes/th-cal-tie.md).
     - cal_hold bench, own row ``ancsub:spec:cal_hold``; the adc bench at tt with its search input at -0.4 V and at +0.4 V (a recorded pair of runs in doc/notes/th-cal-tie.md); coarse_trim_gap_codes, printed by every adc run
   * - 29
     - The next track phase can reach the fine latches before they have decided: ckf rises 0.15 ns to 0.34 ns before P1, and the swap opens and the fine lines are equalized a few gate delays after P1, while at ss_cold a 1 mV input has not resolved 0.8 ns after the latch clock. The slice benches hold their input steady, so they cannot show it.
     - serious
     - The bench found no wrong decision with the clocks as they were. Later p1 lost the gap after p4, to give the T/H more tracking time (doc/notes/th-acquisition.md), which brought the next track phase 0.2 ns to 0.27 ns nearer to ckf, so the swap's equalizer now ties the fine lines only after the sampling instant: 1.34 ns after ckf at tt and 1.45 ns at ss_cold, against 0.33 ns and 0.78 ns for the latch to resolve ±1 mV (fine_window). Before that change, the fine lines started to move 0.21 ns to 0.46 ns after ckf, through the swap that is still closed as the T/H tracks, and the equalizer 0.51 ns to 1.12 ns after it. The move reaches the latch inputs only through both preamplifier stages, when the StrongARM is already regenerating, so a 1 mV input is decided right at every corner, and at ss_cold still with ckf 0.39 ns later than now (doc/notes/fine-latch-window.md).
     - fine_window bench, own row ``ancsub:spec:fine_window`` (0 wrong decisions at tt, ss_cold and ff_hot)
   * - 30
     - CKD comes 15 ps to 49 ps before P2 and ckc rises with P2, so at ff_hot the controller's C inputs hold for only about 0.15 ns to 0.2 ns after CKD, against the 0.3 ns the flow is to be given. The d_cosim registers have no hold time, so the adc bench cannot fail on it.
     - serious
     - Not yet fixed: register C where it is held (an earlier edge, or latches that close on the fine latch clock), with at least 0.3 ns of hold at ff_hot as input delays in the flow.
     - ckd_hold (pending): a clock bench printing the least time from CKD to a controller input change; ancsub:spec:flow_hold_slack
   * - 31
     - The trim DACs' references (nref, rnref, about 1300 um2 of gate on 0.8 uA diodes) need several microseconds from power-up, about as long as the whole calibration, so trims found on a low unit current err in proportion to their distance from code 32.
     - serious
     - Not yet fixed: a faster start of the DAC references, or a wait before the search that the datasheet states and the controller's bench counts.
     - dac_reference_start (pending): the startup bench extended to vbn, nref and rnref; ancsub:spec:cal_cycles
   * - 32
     - The T/H pedestal holds the signal lines 28 mV to 50 mV below the reference followers, so the signal pair works at another common mode than the reference pair, a trip shift at the top threshold that a trim at zero cannot see. Since calibration now runs at VRCM, the trims also carry about 2 mV of it that conversion does not see (case 28).
     - serious
     - The T/H kicks both hold nodes back up once its switches are off, through 66 fF from a delayed inverse of p1t (design/th.sp). The pedestal went from -43 mV, -32 mV and -54 mV to -1 mV, +4 mV and -9 mV at tt, ss_cold and ff_hot (th_acquisition bench, schematic), so conversion runs within 9 mV of the calibration common mode and of the reference pairs.
     - th_acquisition bench, own row ``ancsub:spec:th_acquisition``; the adc bench prints coarse_trim_gap_codes; ancsub:spec:residual_offset at 33 LSB
   * - 33
     - adc runs stop with a time step of 1.25e-22 s, a collapse at one event rather than a tolerance limit: ff_hot sample 1 at 334.6 ns in the CI run of the coarse slices (ss_cold sample 1 at 160.17 ns and ff_hot sample 2 at 419.6 ns before), and the ff_hot run without mismatch at 384.6 ns.
     - serious
     - The nodes saved up to the stops put them on latch clock edges: at ff_hot on ckf as the 20 fine latches fired, and, once the bench ran gear, at tt on ckc as the three coarse latches fired on a nulled input in calibration. No node was out of range and no controller input near its threshold. More Newton iterations did not move the ff_hot stop, and trapezoidal damping only moved it. The bench now runs gear in place of trapezoidal steps, at reltol=1e-3, and makes a run that still collapses once more at a tighter tolerance, printing the tolerances that gave its figures (doc/notes/adc-bench-steps.md). A diode on the bias current's pin lets the operating point of ss_cold sample 2 converge, which had failed at reltol 1e-3 (doc/notes/adc-cpu-time.md). A looser first try (reltol 2e-3, trtol 14) collapsed in five of seven runs of one CI run, and signoff takes no figure from a run that printed a collapse, so the bench makes one run and fails on a collapse, at reltol 7e-4 and trtol 7 since one of about thirty CI runs at 1e-3 stopped (ff_hot sample 1 of 96217b8); 10 aF of shunt capacitance on every node moved the stops rather than removing them (doc/notes/adc-bench-steps.md). In the clean-clone CI run of a699d79 all seven adc runs gave their figures at one try at 1e-3. The cause is still open (adc_step_collapse in signoff/pending). Trapezoidal steps had also read codes that gear did not (ff_hot sample 2: 2 LSB and 11 missing codes against 1 LSB and 1).
     - ancsub:spec:staircase and ancsub:spec:missing_codes give a value in all six mismatch runs
   * - 34
     - Coarse slices were never measured; one sample's offset before trim (+35 mV at tt, +57 mV at ff_hot) exceeded the ±32 mV trim range.
     - serious
     - Coarse trim steps of 1.5 mV (±48 mV).
     - ancsub:spec:residual_offset, coarse slices at their thresholds
   * - 35
     - At ff_hot the reset-to-latch gap was 0.25 ns, and a +57 mV coarse offset exceeded the trim's reach.
     - serious
     - IBIAS-referenced gap, 0.44 to 0.48 ns; 1.9 mV coarse steps.
     - coarse_reach, own rows (±57 mV planted, ff_hot); residual_offset
   * - 36
     - The delay sink's gate on vbn put its gate charge on every slice's bias each sample (7.3 mV in a one-slice deck, 0.33 mV steps in the converter).
     - minor
     - RC low-pass, 50 kΩ and 4 pF, to its gate.
     - ancsub:spec:vbn_ripple

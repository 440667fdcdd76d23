# Ancsub

Ancsub is a 6-bit, 200 MS/s two-step subranging ADC for the return-pulse digitizer of a LiDAR receiver, built on the 1.2 V sg13_lv devices of IHP SG13G2. A bootstrapped NMOS track-and-hold drives two PMOS source followers. Three coarse slices find the sign and the sub-range, and a swap of four switches folds the held signal so that 20 fine slices see only its magnitude, against one of two tap sets of a 66-segment rppd ladder. Every ladder tap has its own reference follower of the signal followers' cell, and each slice's transmission-gate MUX picks its taps from those followers. Every slice is a two-stage resistively loaded preamplifier with a 6-bit trim DAC splitting its tail, a StrongARM latch and an SR latch; the coarse slices run their first stage at twice the current, so that they forget a full-scale sample of the other sign. Every slice's offset is trimmed at start-up, with the T/H stopped and both hold nodes on the ladder midpoint, and a half unit of the trim DAC moves in calibration so that the residual centres on zero. The T/H kicks its hold nodes back up by its switches' pedestal, so conversion runs at the common mode of calibration. A TSPC clock generator makes the phases from an 800 MHz clock, the swap closes only once the three coarse latches have decided, and the controller's encoder turns the thermometer codes into the output code.

```
 VINP ─┐   ┌──────┐ holdp ┌──────────┐ linep ┌──────┐ finep ┌──────────────┐
       ├──▶│ T/H  │──────▶│followers │──────▶│ swap │──────▶│ 20 fine      │──▶ F[19:0]
 VINN ─┘   │ (P1T)│ holdn │ (PMOS)   │ linen │      │ finen │ slices       │
           └──────┘       └──────────┘   │   └──────┘       └──────────────┘
                                          │    ▲ sign, swen          ▲ tap pair (B = 0 or 16)
                                          ▼    │                     │
                                    ┌──────────────┐  b     ┌──────────────────┐
                                    │ 3 coarse     │───────▶│ ladder, 67 tap   │◀─ VREFP, VREFN
                                    │ slices       │        │ followers, MUXes │
                                    └──────────────┘        └──────────────────┘
                                          │ C[2:0]
 CLK4X ─▶ clockgen ─▶ P1..P4, CKC, CKF, RSTC, RSTF, CKD    C, F ─▶ encoder (on CKD) ─▶ code[5:0]
```

## Results at tt

Every figure below is from the schematic (no layout exists yet) and, unless a row says otherwise, from a `.ci/run` of a clean clone of commit b50ca0d with an empty HOME, which runs the stock ngspice 45. The design has changed since in one place: the clock generator's delay sink takes vbn through its own low-pass (design/delayfilter.sp, doc/notes/delay-sink-ripple.md), and the rows that the change moves give the `signoff sim` figures of the present design; the fine_window bench has changed too, see its row. The typical conversion meets its rows, with mismatch too, except the residual offset, which leaves ±3.125 mV in 2 of 30 mismatch samples of the fine slice at every corner (worst +4.44 mV at tt, make offset-sweep, schematic); the coarse slices stay within it in the 8 samples of every corner (-1.875 mV to +1.625 mV at tt, -2.875 mV worst at ss_cold, slice_offset, schematic, clean-clone CI run of d2fcd75). What is not met stands in signoff/pending.

| Figure | Value at tt | Limit | Run | Source |
|---|---|---|---|---|
| Staircase code error (end-point fit) | 0 LSB, and 0 and 0 LSB in two mismatch samples | 1 LSB | adc, trims found in the same transient | schematic |
| Missing codes | 0, and 0 and 0 | 0 | adc | schematic |
| VDDA power during the staircase, ladder current excluded | 11.95 mW (plan 9.0 mW) | 12 mW | adc | schematic |
| VDDD power (clock generator) | 0.83 mW | | adc | schematic |
| CPU time of one adc run, one core | 3172 s with the stock ngspice at reltol 7e-4, seven runs side by side (2940 s to 3499 s over the seven) | 30 min (own aim) | adc | |
| Coarse trims against the fine ones, no mismatch | 2 codes (coarse 32, fine 34) | 2 codes (design review) | adc | schematic |
| Coarse trip at ±16 LSB right after a full-scale input of the other sign, less the threshold | +0.23 LSB (-0.70 ss_cold, +0.70 ff_hot) | ±1.5 LSB (own row) | coarse_step | schematic |
| Residual offset after trim of the fine slice, worst of -2, 0, 16, 17, 33 LSB, the slice clocked by the converter's clock generator | -2.06 mV to +1.69 mV over 8 seeds (-2.69 mV worst of every corner, ff_hot; clean-clone CI run of d2fcd75; up to +4.44 mV in the 30-sample sweep, make offset-sweep of an earlier design of the same slice in the deck with the clock phases as sources) | ±3.125 mV | slice_offset, 8 mismatch samples | schematic |
| Ripple on the slices' bias line vbn, CAL high or low, a fine slice clocked by the clock generator | 0.056 mV (0.053 mV ss_cold, 0.058 mV ff_hot) over 8 seeds, clean-clone CI run of d2fcd75; 0.43 mV with the delay sink's gate on vbn (`signoff sim`, 2 seeds) | 0.25 mV (own row) | slice_offset | schematic |
| Residual offset of the three coarse slices at their thresholds | -1.875 mV to +1.625 mV over 8 seeds (-2.875 mV worst of every corner, ss_cold; clean-clone CI run of d2fcd75) | ±3.125 mV | slice_offset, 8 samples a corner | schematic |
| Coarse trim's reach past the threshold with ±57 mV before trim planted, ff_hot | 4.5 mV, residual -1.375 mV (`signoff sim` of the present design) | 3.125 mV, ±3.125 mV (own rows) | coarse_reach | schematic |
| Offset before trim | fine -14.5 mV to +8.5 mV, coarse -21 mV to +17 mV (ff_hot -23 mV to +23 mV, ss_cold -25 mV to +11 mV, no coarse trim railed) over 8 seeds (reported) | ±25 mV (stretch, fine) | slice_offset | schematic |
| Wrong decisions 1 mV from the trip point after full scale | 0 in 4 seeds | 0 | slice_decision | schematic |
| THD of the held signal, 96.875 MHz, 0.8 Vpp | -74.9 dBc (-64.1 at ss_cold, -66.4 at ff_hot) | -50 dBc | th_thd | schematic |
| Held error against the source over steps up to full scale, converter's clocks | 1.39 mV (5.05 mV at ss_cold, 0.52 mV at ff_hot) | 3.125 mV (own row) | th_acquisition | schematic |
| Wrong decisions of the +16 LSB fine slice 1 mV from its trip point while the next full-scale input tracks | 0 (0 at ss_cold and ff_hot; clean-clone CI run of a6751ba, where the bench compares c2 with +18 LSB, doc/notes/fine-window-coarse-threshold.md) | 0 (own row) | fine_window | schematic |
| Swap select settled before the switches conduct | 147 ps (295 ps ss_cold, 65 ps ff_hot; `signoff sim` of the present design) | > 0 (own row) | swap_timing | schematic |
| Hold nodes settled after power-up | 0.65 periods (1.46 at ss_cold, 0.12 at ff_hot) | 4 periods (own row) | startup | schematic |
| Hold nodes apart with CAL high, full-scale input of alternating sign | 0.124 mV (0.136 mV ss_cold, 0.135 mV ff_hot) | 0.25 mV (own row) | cal_hold | schematic |

doc/notes/th-acquisition.md describes the longer track phase and the pedestal compensation, doc/notes/slice-threshold-error.md the fine slice's residual, doc/notes/offset-sweep.md the 30-seed sweep of the fine slice, doc/notes/coarse-slice-offset.md the coarse slices' offset and trim range, doc/notes/delay-sink-ripple.md the delay sink's filter, doc/notes/slice-offset-attribution.md where its raw offset comes from, doc/notes/ss-cold-over-read.md why the converter over-reads at ss_cold, doc/notes/power-split.md the power by block, doc/notes/adc-bench-steps.md and doc/notes/adc-cpu-time.md the integration method and CPU time of the adc bench, doc/notes/adc-fine-timing.md the earlier hand runs of the whole converter, and doc/notes/corner-crossings.md the crossings.

In that CI run every adc run gave its figures at its one try, at reltol 7e-4 (doc/notes/adc-bench-steps.md), but the run ended in SIGNOFF FAIL: the fine_window bench at ff_hot found the coarse slice c2, which then compared with its own +16 LSB, already in the upper sub-range at the window's first probe, so that corner gave no value (doc/notes/fine-window-coarse-threshold.md). It was not within the limits of time either. Each adc run took 2940 s to 3499 s of CPU, seven side by side on 8 cores, and the whole run took 85 minutes of wall time and about 570 CPU-minutes in the runs that print their CPU time. Its CPU time is more than a 2-core machine can give within 120 minutes. The adc bench is the long pole, and it stands in signoff/pending as adc_cpu_time.

## Running it

Set-up and the main job, the typical staircase (installs the Python packages, builds the d_cosim objects from the SystemVerilog, runs the whole converter once at tt with its trim search, prints the 64 codes and writes the transfer curve to build/staircase/transfer.png; about 35 minutes of one core with the stock ngspice):

    make setup staircase

Tests (pytest, then `signoff run signoff/ancsub.toml` whole, then the list of open items):

    make test

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45 (with OSDI and ivlng), Icarus Verilog 13 and the IHP SG13G2 kit under PDK_ROOT. The last line that signoff prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the list of open items, signoff/pending, which `make test` prints after the run. `.ci/run` installs what it needs, builds with `make setup build` and calls `make test`.

While working, one bench at one corner runs with `signoff sim signoff/ancsub.toml BENCH --corner tt --samples 0`.

`make crossings` runs each block's shortest bench at the corner crossings that the specification's ranges allow (crossings/crossings.toml, outside CI). Its figures and misses are in doc/notes/corner-crossings.md.

Two more targets stay outside CI. `make offset-sweep` runs slice_offset with 30 mismatch samples a corner (about 7 CPU-hours, most of it the coarse slices, `JOBS` cores) and prints the raw offset, trim range and signal-to-reference gain error of each corner (doc/notes/offset-sweep.md), and the coarse slices' offsets, railed trims and residuals. `make power-split` runs the staircase at tt with one VDDA source a block group (power/power.toml, about 30 CPU-minutes) and prints each group's current (doc/notes/power-split.md).

## Repository

| Folder | Contents |
|---|---|
| design/ | one subcircuit a file; pins and phases in doc/blocks.md |
| rtl/ | the controller's encoder, with its Icarus testbench |
| benches/ | ngspice decks, bench drivers, the bench-side trim search and the co-simulation top of the adc bench |
| scripts/ | measurement code: end-point fit and missing codes, THD, slice trip points, staircase pairing, the device table |
| tests/ | pytest tests of the measurement code and the logic; inputs in tests/cases/ |
| signoff/ | signoff configuration, the locked limits and the open items |
| crossings/ | signoff configuration of the corner crossings, outside CI |
| power/ | signoff configuration of the power split by block, outside CI |
| doc/ | datasheet, block pins, design review, design notes |

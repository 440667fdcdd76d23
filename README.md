# Ancsub

Ancsub is a 6-bit, 200 MS/s two-step subranging ADC for the return-pulse digitizer of a LiDAR receiver, built on the 1.2 V sg13_lv devices of IHP SG13G2. A bootstrapped NMOS track-and-hold drives two PMOS source followers. Three coarse slices find the sign and the sub-range, and a swap of four switches folds the held signal so that 20 fine slices see only its magnitude, against one of two tap sets of a 66-segment rppd ladder. Every ladder tap has its own reference follower of the signal followers' cell, and each slice's transmission-gate MUX picks its taps from those followers. Every slice is a two-stage resistively loaded preamplifier with a 6-bit trim DAC splitting its tail, a StrongARM latch and an SR latch; the coarse slices run their first stage at twice the current, so that they forget a full-scale sample of the other sign. Every slice's offset is trimmed at start-up, with the T/H stopped and both hold nodes on the ladder midpoint. A TSPC clock generator makes the phases from an 800 MHz clock, the swap closes only once the three coarse latches have decided, and the controller's encoder turns the thermometer codes into the output code.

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

Every figure below is from the schematic (no layout exists yet) and from `signoff sim signoff/ancsub.toml BENCH --corner tt` on this repository; the adc figures are from its nominal run (`--samples 0`). The typical conversion meets its rows. What is not met yet, at the other corners and under mismatch, stands in signoff/pending.

| Figure | Value at tt | Limit | Run | Source |
|---|---|---|---|---|
| Staircase code error (end-point fit) | 0 LSB | 1 LSB | adc, trims found in the same transient | schematic |
| Missing codes | 0 | 0 | adc | schematic |
| VDDA power during the staircase, ladder current excluded | 11.91 mW (plan 9.0 mW) | 12 mW | adc | schematic |
| VDDD power (clock generator) | 0.81 mW | | adc | schematic |
| CPU time of one adc run, one core | 541 s | 15 min (plan) | adc | |
| Coarse trims against the fine ones, no mismatch | 3 codes (coarse 31, fine 34) | 2 codes (design review) | adc | schematic |
| Coarse trip at ±16 LSB right after a full-scale input of the other sign, less the threshold | -1.36 LSB (-0.80 ss_cold, +0.80 ff_hot) | ±1.5 LSB (own row) | coarse_step | schematic |
| Residual offset after trim, worst of -2, 0, 16, 17, 33 LSB | -3.06 mV to +1.94 mV over 8 seeds | ±3.125 mV | slice_offset, 8 mismatch samples | schematic |
| Offset before trim | +2.0 mV to +18.5 mV over 8 seeds (reported) | ±25 mV (stretch) | slice_offset | schematic |
| Wrong decisions 1 mV from the trip point after full scale | 0 in 4 seeds | 0 | slice_decision | schematic |
| THD of the held signal, 96.875 MHz, 0.8 Vpp | -74.6 dBc (-66.1 at ss_cold, -61.9 at ff_hot) | -50 dBc | th_thd | schematic |
| Follower gain | 0.976 | | th_thd | schematic |
| T/H differential gain error | 0.07% | | front_gain | schematic |
| Wrong decisions of the +16 LSB fine slice 1 mV from its trip point while the next full-scale input tracks | 0 (0 ss_cold, 0 ff_hot) | 0 (own row) | fine_window | schematic |
| Swap select settled before the switches conduct | 143 ps (295 ps ss_cold, 68 ps ff_hot) | > 0 (own row) | swap_timing | schematic |
| Hold nodes settled after power-up | 0.65 periods | 4 periods (own row) | startup | schematic |
| Hold nodes apart with CAL high, full-scale input of alternating sign | 0.126 mV (0.140 mV ss_cold, 0.139 mV ff_hot) | 0.25 mV (own row) | cal_hold | schematic |

At ss_cold and at ff_hot two of the 8 slice_offset runs each miss the residual limit (+6.69 mV and +3.56 mV at ss_cold, +3.44 mV and -3.19 mV at ff_hot), and stand in signoff/pending. doc/notes/adc-fine-timing.md describes the hand runs of the whole converter that led to the fine timing, doc/notes/preamp-source-memory.md the coarse slices, and doc/notes/th-cal-tie.md the calibration at VRCM.

The CPU time of one adc run at tt was 541 s on this 8-core machine with three other adc runs beside it (327 s in a later run beside two, 527 s inside CI), against the plan's 15 minutes; the same bench took 2793 s on a loaded machine before. CI runs seven of them (tt, and two mismatch samples at each corner) side by side. A whole `.ci/run` on a clean clone of the commit that brought the coarse slices and the calibration at VRCM, with an empty HOME, took 15.7 minutes of wall time on this 8-core machine (118 minutes of CPU, the seven adc runs 527 s to 737 s each) and ended in SIGNOFF OPEN, with staircase_tt, missing_codes_tt and analog_power met; a 2-core machine of the same speed would need about an hour (an estimate from the CPU minutes). ff_hot sample 1 stopped with a time step too small at 334.6 ns and stands in signoff/pending.

The adc bench finds every trim in the converter's own transient, with a search in a d_cosim block, and does not take them from the slice benches. The kit draws mismatch per device instance in the order of the flattened netlist, so a slice simulated alone draws other values than the same slice inside the converter at the same seed, and a trim code found in one deck does not hold in the other.

## Running it

Set-up and the main job, the typical staircase (installs the Python packages, builds the d_cosim objects from the SystemVerilog, runs the whole converter once at tt with its trim search, prints the 64 codes and writes the transfer curve to build/staircase/transfer.png; about 10 minutes of one core):

    make setup staircase

Tests (pytest, then `signoff run signoff/ancsub.toml` whole, then the list of open items):

    make test

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45 (with OSDI and ivlng), Icarus Verilog 13 and the IHP SG13G2 kit under PDK_ROOT. The last line that signoff prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the list of open items, signoff/pending, which `make test` prints after the run. `.ci/run` installs what it needs, builds with `make setup build` and calls `make test`.

While working, one bench at one corner runs with `signoff sim signoff/ancsub.toml BENCH --corner tt --samples 0`.

`make crossings` runs each block's shortest bench at the corner crossings that the specification's ranges allow (crossings/crossings.toml, outside CI). Its figures and misses are in doc/notes/corner-crossings.md.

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
| doc/ | datasheet, block pins, design review, design notes |

# Ancsub

Ancsub is a 6-bit, 200 MS/s two-step subranging ADC for the return-pulse digitizer of a LiDAR receiver, built on the 1.2 V sg13_lv devices of IHP SG13G2. A bootstrapped NMOS track-and-hold drives two PMOS source followers. Three coarse slices find the sign and the sub-range, and a swap of four switches folds the held signal so that 20 fine slices see only its magnitude, against one of two tap sets of a 66-segment rppd ladder. Every slice is a two-stage resistively loaded preamplifier with a 6-bit trim DAC splitting its tail, a StrongARM latch and an SR latch, and every slice's offset is trimmed at start-up. A TSPC clock generator makes the four phases from an 800 MHz clock, and the controller's encoder turns the thermometer codes into the output code.

```
 VINP ─┐   ┌──────┐ holdp ┌──────────┐ linep ┌──────┐ finep ┌──────────────┐
       ├──▶│ T/H  │──────▶│followers │──────▶│ swap │──────▶│ 20 fine      │──▶ F[19:0]
 VINN ─┘   │ (P1) │ holdn │ (PMOS)   │ linen │      │ finen │ slices       │
           └──────┘       └──────────┘   │   └──────┘       └──────────────┘
                                          │      ▲ sign              ▲ tap pair (B = 0 or 16)
                                          ▼      │                   │
                                    ┌──────────────┐  b     ┌────────────────┐
                                    │ 3 coarse     │───────▶│ ladder, MUXes, │◀─ VREFP, VREFN
                                    │ slices       │        │ ref followers  │
                                    └──────────────┘        └────────────────┘
                                          │ C[2:0]
 CLK4X ─▶ clockgen ─▶ P1..P4, CKC, CKF, SWEN, CKD        C, F ─▶ encoder (on CKD) ─▶ code[5:0]
```

## Results at tt

Every figure below is from the schematic (no layout exists yet), from the first complete CI pass of `signoff run signoff/ancsub.toml` on this repository (the benches named), unless the row says otherwise. The whole-converter figures are missing because its bench has not completed a run yet (signoff/pending).

| Figure | Value at tt | Limit | Run | Source |
|---|---|---|---|---|
| Staircase code error, missing codes | not measured yet | 1 LSB, 0 codes | adc bench, not in the configuration yet | |
| VDDA power | not measured yet (plan 9.0 mW) | 12 mW | adc bench, not in the configuration yet | |
| Residual offset after trim, worst of -2, 0, 16, 17, 33 LSB | -2.94 mV to -0.19 mV over 8 seeds | ±3.125 mV | slice_offset, 8 mismatch samples | schematic |
| Offset before trim | -24.9 mV to +24.8 mV over 8 seeds (reported) | ±25 mV (stretch) | slice_offset | schematic |
| Largest trim DAC step error | 0.25 step | 0.5 step (plan) | slice_offset | schematic |
| Wrong decisions 1 mV from the trip point after full scale | 0 in 4 seeds | 0 | slice_decision | schematic |
| THD of the held signal, 96.875 MHz, 0.8 Vpp | -74.2 dBc (-66.7 at ss_cold, -62.5 at ff_hot) | -50 dBc | th_thd | schematic |
| Follower gain | 0.976 (0.974 ss_cold, 0.975 ff_hot) | | th_thd | schematic |
| T/H differential gain error | 0.07% (0.35% ss_cold, 0.44% ff_hot) | | front_gain, by hand (`signoff sim ... front_gain`) | schematic |
| Hold nodes settled after power-up | 0.64 periods | 4 periods (own row) | startup | schematic |

At ss_cold one of the 24 slice_offset runs misses the residual limit (-3.31 mV at 33 LSB) and two of the 12 slice_decision runs make one wrong decision; both stand in signoff/pending.

The CPU time of one adc run at tt is not measured yet. Probe runs of its deck cost about 9 s of CPU a nanosecond with gear, so a run of about 88 periods is estimated near an hour, against the plan's 15 minutes (doc/notes/adc-cpu-time.md). A whole run of `.ci/run` on a clean clone on this 8-core machine, with the locked limits beside it and the adc bench not yet in the configuration, took 8 minutes of wall time and ended in SIGNOFF OPEN.

## Running it

Set-up and the main job (installs the Python packages and builds the d_cosim objects from the SystemVerilog):

    make setup build

Tests (pytest, then `signoff run signoff/ancsub.toml` whole, then the list of open items):

    make test

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45 (with OSDI and ivlng), Icarus Verilog 13 and the IHP SG13G2 kit under PDK_ROOT. The last line that signoff prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the list of open items, signoff/pending, which `make test` prints after the run. `.ci/run` installs what it needs and calls the two commands above.

While working, one bench at one corner runs with `signoff sim signoff/ancsub.toml BENCH --corner tt --samples 0`.

## Repository

| Folder | Contents |
|---|---|
| design/ | one subcircuit a file; pins and phases in doc/blocks.md |
| rtl/ | the controller's encoder, with its Icarus testbench |
| benches/ | ngspice decks, bench drivers, the bench-side trim search and the co-simulation top of the adc bench |
| scripts/ | measurement code: end-point fit and missing codes, THD, slice trip points, staircase pairing, the device table |
| tests/ | pytest tests of the measurement code and the logic; inputs in tests/cases/ |
| signoff/ | signoff configuration, the locked limits and the open items |
| doc/ | datasheet, block pins, design review, design notes |

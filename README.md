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

RESULTS_TABLE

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

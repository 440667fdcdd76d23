# Fine latch window

The fine latch clock ckf rises shortly before the next p1, 0.14 ns to 0.28 ns before it depending on the corner. At p1 the T/H starts to track the next sample. swenable resets swen, the swap opens, and four inverters later (swend) the equalizer ties finep to finen. The sub-range selects do not change until the next coarse decision, 1.8 ns to 2.9 ns after p1. A fine StrongARM with a small input is still regenerating when p1 rises, so we have to show that the next sample cannot reach it before it has decided. The slice benches hold their input steady and cannot show this.

## Testbench

The fine_window bench (benches/fine_window/run.py) simulates the converter's front end around one fine slice, with these parts:

| Part | In the deck |
|---|---|
| Clocks | design/clockgen.sp from an 800 MHz CLK4X (50 ps edges, 50 Ω) |
| Front end | T/H, both signal followers (m=16), input through 50 Ω |
| Coarse bank | c0, c1, c2 at trim code 32 behind their MUXes, swenable, swap with its equalizer |
| Fine slice | f18 on finep/finen at trim code 32, rstf and ckf from the clock generator |
| References | ideal taps t1, t17, t33, t49, t65 through 800 Ω into tap followers, the MUX of f18 (r49 r17 r65 r1 r33) and its select driver fed by the real c0, c2 and cal |
| Estimates | 19/20 of the bank's loads for the other fine slices (285 fF on each fine line, 380 fF on ckf, 190 fF on rstf), the wire estimates of design/ancsub.sp |

The select lines carry only the driver's own wire estimate and not the other 19 MUXes, so in the deck the references move earlier than in the converter. f18 compares the folded input with 16 LSB while b is low, so the bench needs c0 high and c2 low at ckf, and it stops if they are not.

Every run is four samples long. Sample 1 starts from the operating point and is not used, samples 2 and 3 take the input x, and sample 4 takes xnext. The decision on sample 3 is q of f18 read at the second rising edge of ckd after p1 falls, which is where the controller registers F. The bench

1. bisects the trip point of f18 near 16 LSB with the same input in every sample (6 steps from ±0.5 LSB, ending within 0.016 LSB),
2. decides at trip + 1 mV and trip - 1 mV (differential, 0.08 LSB) with the input steady, which must be right and gives the resolution time,
3. decides at the same two inputs with xnext at -32 LSB (the swap crosses and the sub-range changes) and at +32 LSB. The input step ends 20 ps before the p1 of sample 4, so tracking starts with the whole step. Each wrong decision of these four counts in `wrong_decisions`.

Times are taken from ckf crossing half the supply. "Resolved" means that latp and latn are 90% of the supply apart. "Fine move" is the first time the fine-line difference is 1 mV away from its value at ckf. A measure that fails stops the bench with a non-zero exit, so no figure is printed from it. The row fine_window allows no wrong decision at every corner, without mismatch.

## Results

`signoff sim signoff/ancsub.toml fine_window --corner C --out build/sim_C` (schematic, no mismatch):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong_decisions (of 4) | 0 | 0 | 0 |
| trip_lsb | 15.914 | 15.539 | 15.945 |
| ckf_to_p1_ns | 0.172 | 0.277 | 0.143 |
| ckf_to_swen_fall_ns | 0.353 | 0.563 | 0.272 |
| ckf_to_fine_move_ns | 0.278 | 0.464 | 0.213 |
| ckf_to_equalizer_ns | 0.696 | 1.115 | 0.513 |
| ckf_to_resolved_ns, 1 mV | 0.330 | 0.788 | 0.210 |
| equalizer less resolved (ns) | 0.366 | 0.327 | 0.303 |
| cpu_seconds | 164 | 156 | 190 |

The equalizer comes 0.30 ns to 0.37 ns after the latch has resolved a 1 mV input at every corner. The fine lines move earlier than the equalizer, though. The swap is still closed when the T/H starts to track, so the next sample reaches the fine lines 0.07 ns to 0.19 ns after p1, before swen has fallen. At tt and ss_cold that is before the latch outputs have resolved, and at ff_hot it is at the same time. No decision changes, and the resolution times with the step are those with a steady input to the picosecond. The fine-line move reaches the StrongARM only through both preamplifier stages. In the ss_cold run at trip + 1 mV before -32 LSB, the fine lines start to move 0.46 ns after ckf. The preamplifier output starts to move about 0.1 ns later, and by then the StrongARM's internal nodes (lan, lap) are already more than 0.1 V apart. Note that the first response of the degenerated pair to the falling line has the opposite sign (+15 mV at the latch input before it turns negative), because the line's slope passes through the pair's source capacitance.

No circuit change was made. The equalizer and the swap keep their timing, so swap_timing and front_settle are unchanged.

## Margin at ss_cold

To see how much margin is left and that the bench can fail, we moved ckf later at ss_cold in copies of the clock generator with a larger MIM load on ckf_b0 (1.2 µm square now), run by hand with signoff's header and netlist for ss_cold:

| MIM on ckf_b0 | ckf_to_p1_ns | ckf_to_fine_move_ns | wrong_decisions |
|---|---|---|---|
| 1.2 µm (design) | 0.277 | 0.464 | 0 |
| 1.6 µm | 0.235 | 0.422 | 0 |
| 2.0 µm | 0.182 | 0.369 | 0 |
| 3.5 µm | -0.112 | 0.073 | 0 |
| 4.2 µm | -0.303 | 0.001 | 1 |
| 5.0 µm | -0.56 | | bench stopped |

ckf can therefore come at least 0.39 ns later at ss_cold before a decision fails, and a failure appears by 0.58 ns (trip - 1 mV before -32 LSB read 1, through the inverted first response above). With the 5.0 µm load the latch resolved after the register edge or not at all within the run, and the bench exited with an error at the first run without a resolution, as it should.

## Attempts

- The first deck was three samples long and decided on sample 2. At ss_cold sample 1, which starts from the operating point, read c2 high at 16 LSB, so b changed in sample 2 and its fine lines and references were still settling. A fourth sample was added in front.
- The equalizer was first measured from the sampling instant. At ss_cold the equalizer of the sampled period itself turns on only 0.84 ns after its p1 rises, after p1 has fallen, and that edge was taken. Both swen and the equalizer are now measured after the next p1 rises.
- The ±1 mV resolution is taken from the steady runs because a step could shorten it. With these sizes the stepped runs gave the same times.

## With the longer track phase

p1 later lost the gap after p4, so that the T/H tracks 0.2 ns to 0.27 ns longer (doc/notes/th-acquisition.md). The next track phase then starts at ckf itself, and the equalizer, which followed swen through four inverters, would have tied the fine lines 0.81 ns after ckf at ss_cold, 0.03 ns after a ±1 mV input had resolved. The equalizer now waits for p1 to fall as well (design/swap.sp), so it ties the fine lines only after the sampling instant. The bench then gave, at tt and ss_cold (schematic, `signoff sim signoff/ancsub.toml fine_window --corner C`):

| Figure (ns after ckf) | tt | ss_cold |
|---|---|---|
| next p1 rises | -0.058 | -0.027 |
| swen falls | 0.125 | 0.262 |
| fine lines move 1 mV | 0.045 | 0.153 |
| equalizer | 1.341 | 1.449 |
| ±1 mV resolved | 0.334 | 0.784 |
| wrong decisions | 0 | 0 |

The fine lines still move before the latch has resolved, through the swap that is closed while the T/H starts tracking, and the decisions stay right for the reason given above. At ff_hot the CI run of commit beac696 gave the equalizer 1.287 ns after ckf against 0.212 ns to resolve, and 0 wrong decisions.

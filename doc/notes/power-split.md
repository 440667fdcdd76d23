# VDDA power by block

The converter takes about 10 mA from VDDA at tt. Most of it is static bias, in the preamplifiers of the 23 slices and in the 69 PMOS source followers (two signal followers of about 590 µA and one 37 µA follower on each of the 67 ladder taps). The rest is charge that the clocked logic moves once a sample. The largest part of that is the fine select driver, which recharges the reference MUX select lines whenever the sub-range changes.

## Split at tt

The figures below come from one run of `make power-split` (bench power_split, schematic, tt without mismatch) on the design of commit 7116cd7, with gear at reltol 1e-3 and KLU as in the adc bench, which took 1891 s of CPU on one core. The bench averages over the 64 samples of the adc bench's staircase, in the order of scripts/staircase.py, so the sub-range changes in every sample. The ladder current from VREFP and VREFN, the 20 µA into IBIAS and the clock generator on VDDD (0.80 mW) are not included.

| Group | Current (mA) | Power at 1.2 V (mW) | Share |
|---|---|---|---|
| Fine slices (20) | 4.384 | 5.260 | 43.9 % |
| Tap followers (67) | 2.465 | 2.958 | 24.7 % |
| Signal followers (2) | 1.178 | 1.414 | 11.8 % |
| Coarse slices (3) | 1.079 | 1.295 | 10.8 % |
| Fine select driver | 0.468 | 0.562 | 4.7 % |
| Swap | 0.182 | 0.218 | 1.8 % |
| T/H with bootstraps | 0.166 | 0.200 | 1.7 % |
| Swap enable | 0.046 | 0.055 | 0.5 % |
| Bias | 0.012 | 0.015 | 0.1 % |
| Coarse select driver | 0.000 | 0.000 | 0.0 % |
| Reference MUXes (23) | 0.000 | 0.000 | 0.0 % |
| Total | 9.981 | 11.977 | 100 % |

The VDDA source's own average was also 9.981 mA. The adc bench reads 11.96 mW (9.96 mA) over its staircase in the CI run of beac696. Its window holds 63 changes of sub-range in 65.6 periods, where this one holds 64 in 64, and that takes about 0.02 mA off the fine select driver. Its trims from the search (coarse 32, fine 34) do not change the total, because a trim DAC only steers its fixed current between the two sources of the signal pair. The two figures therefore agree.

The reference MUXes draw nothing from VDDA, because the refmux cell connects no device to its vdda pin. The charge that they switch comes from the select driver, through the switch gates and the step-assist capacitors, and from the tap followers. The coarse select driver never switches, since its coarse inputs are tied to fixed levels and CAL stays low in conversion.

## Static and dynamic current

To see which blocks depend on the input, we ran the same deck by hand (schematic, tt without mismatch) with the input held at -0.4 V through sample 11, followed by eight staircase samples. The table compares samples 4 to 11 with samples 13 to 19, in each of which both the sub-range and the sign change. The groups that move are listed, and every other group stayed within 0.003 mA.

| Group | Input held (mA) | Sub-range and sign change every sample (mA) |
|---|---|---|
| Fine select driver | 0.000 | 0.469 |
| Swap | 0.160 | 0.183 |
| Coarse slices | 1.056 | 1.080 |
| Fine slices | 4.379 | 4.368 |
| Total | 9.465 | 9.972 |

The fine select driver's current is almost all dynamic. Each change of b makes one select line (about 1.3 pF) and one complement line (about 0.8 pF) rise (doc/notes/logic-muxdrive.md). At 1.2 V and 200 MS/s that is 2.1 pF × 1.2 V × 200 MHz, or about 0.50 mA, close to the 0.47 mA measured. An input that stays in one sub-range for many samples draws almost none of it, and the staircase is the worst case for this block. The coarse slices and the swap draw a little more when the sign changes every sample, because their outputs and select nodes then toggle in every period. The fine slices draw 4.36 mA to 4.38 mA in every period, whatever the input does.

## The earlier hand run

An earlier hand run with its own supply sources for five groups (schematic, CAL low, trims at code 32, 40 ns to 90 ns of a staircase) gave 8.50 mA in all, against the adc bench's 9.96 mA.

| Group | Earlier hand run (mA) | power_split (mA) |
|---|---|---|
| Fine slices | 3.82 | 4.38 |
| Tap followers | 2.47 | 2.47 |
| Signal followers | 1.17 | 1.18 |
| Coarse slices | 1.02 | 1.08 |
| Bias | 0.01 | 0.01 |
| Fine select driver, swap, T/H, swap enable | not measured | 0.86 |
| Total | 8.50 | 9.98 |

The earlier total is 1.48 mA below the 9.98 mA here, and 1.46 mA below the adc bench. Of that, 0.86 mA is in the blocks that the earlier run left on the common source. The fine select driver carries 0.47 mA of it, as dynamic current because b changes every sample, and the swap, the T/H and the swap enable carry the other 0.39 mA. This driver draws less than the 0.68 mA of the break-before-make version that the earlier estimate was based on.

The other 0.62 mA is in the slices, 0.56 mA in the fine slices and 0.06 mA in the coarse ones, which the earlier run read lower. It does not come from the shorter window. The fine slices draw the same current in every period, with the input held or stepping, and the coarse slices' sign-dependent part is only 0.02 mA. The deck of the earlier run was not kept, and we can't tell what made its slice figures lower.

## Running it

`make power-split` runs this command, which takes about 30 CPU-minutes:

    signoff sim power/power.toml power_split --corner tt --samples 0 --out build/power_split

The bench (benches/power_split/run.py) builds the adc bench's deck with the functions of benches/adc/run.py. The encoder and the trim search are replaced by DC sources (CAL low, every trim at code 32), and the staircase starts at the fifth sample. The input before the staircase is its last code, which makes the first staircase sample change sub-range too. In the run folder the bench writes a copy of design/ancsub.sp in which each supply pin on VDDA goes to its group's node through a 0 V source (scripts/power_split.py). An instance that draws from VDDA and falls in no group, or in two, fails the bench. The coarse select driver's inputs that are tied to VDDA are logic levels, and they stay on VDDA.

The bench averages every source over whole periods from the first staircase sampling instant. It fails when a measure is missing or covers another window, when the groups add up to more than 0.5 % away from the VDDA source, and when the sub-range (sel1) did not change in every sample of the window. The table and the figures are in build/power_split/spec/power_split/tt/command.log. power/power.toml holds the tt corner of the locked limits. It lives outside signoff/, where CI does not look.

# Reference path after the tap followers

Every ladder tap now has its own reference follower, the signal follower's cell at m = 1, so that level shift and gain stay common to signal and reference. The 67 followers (t0 = VREFN to t66 = VREFP) are always connected and biased, so a MUX change only moves charge between driven nodes and no follower slews from a floating gate. Each slice's reference MUX switches these low-impedance outputs straight onto the gates of its stage-1 reference pair. Fine slice k takes f(31+k) and f(35−k) for b = 0, f(47+k) and f(19−k) for b = 1, and f33 (VRCM) on both inputs in calibration. The coarse slices keep their fixed pair or VRCM.

The follower outputs run from 0.36 V to 0.76 V at ff_hot, 0.44 V to 0.85 V at tt and 0.52 V to 0.92 V at ss_cold (benches/op_top.sp). At ss_cold the middle of that range lies in the dead zone of a transmission gate, where neither device has much overdrive, so the switches are sized by position.

| Devices in design/refmux.sp | Size | Why |
|---|---|---|
| refp switches (tap0p, tap1p) | NMOS 4 µm / 0.3 µm, PMOS 6 µm / 0.13 µm | refp's taps lie between 0.54 V and 0.92 V, where the PMOS carries at tt and ss_cold |
| refn switches (tap0n, tap1n) | NMOS 8 µm / 0.3 µm, PMOS 8 µm / 0.13 µm | refn's taps lie between 0.36 V and 0.74 V, around the dead zone at ss_cold |
| VRCM switches | NMOS 1 µm / 0.3 µm, PMOS 2 µm / 0.13 µm | static in calibration |
| step assist | four 1.45 µm square MIM capacitors, about 3.4 fF | see below |

Each PMOS sits in its own well tied to its tap, which removes its body effect and roughly triples its conductance at 0.6 V at ss_cold. The NMOS uses l = 0.3 µm because its threshold there is 0.12 V lower than at 0.13 µm. In a one-slice test at ss_cold with ideal selects, the reference difference took 0.4 ns longer to come within 1.25 mV with the PMOS body on the supply, and 0.13 ns longer with the refn NMOS at l = 0.2 µm. Larger switches did not help, because the tap follower must also charge their channels and junctions.

| Worst switch resistance over its side's range | tt | ss_cold | ff_hot |
|---|---|---|---|
| refp side | 680 Ω | 1350 Ω | 400 Ω |
| refn side | 430 Ω | 1810 Ω (at 0.60 V) | 230 Ω |

The stage-1 reference gate loads the switch with 40 fF to 55 fF (more at high frequency, because the degeneration bootstraps less), and the switches and wire add about 25 fF. The switch's own time constant is therefore about 50 ps at tt and 0.15 ns at the worst level at ss_cold. The follower behind it is the slower part. Its output resistance is 1.35 kΩ to 1.5 kΩ and its own output capacitance about 75 fF, mostly the gate-source capacitance of its input device.

## Step assist

A change of b always moves refp up by 16 taps and refn down by 16 taps (100 mV each), or back. Each gate needs about 6 fC for that, and a 30 µA follower delivers it slowly, because the follower can only pull up through its current source. Without help the reference difference at ss_cold was still 7 mV to 12 mV off when the fine latch fired.

We therefore couple the select edges that move the right way into the reference gates. sel1 and sel0b drive one capacitor each onto refp, and sel1b and sel0 onto refn. When b rises, sel1 rises and sel0b rises, both pushing refp up, while sel1b and sel0 fall and pull refn down. When b falls, every edge reverses. Of each pair of edges, one turns a gate on and the other turns a gate off, so the direction of the change makes no difference. With 3.4 fF per capacitor most of the charge arrives with the edges and the follower supplies the rest. refp and refn get opposite charges, so the common mode is not kicked by it. In an earlier version of the bench, 3 fF took the error at ss_cold from 7.3 mV to 1.3 mV. The best value depends on the reference gate's capacitance and moved when the preamplifier's second stage went to w=8u l=0.5u: 3.0 fF then left 2.7 mV at ss_cold, 3.4 fF 1.8 mV and 3.9 fF 2.4 mV. The capacitors need another look whenever the preamplifier changes.

## Why the old path failed

In the old path (design review, finding 22) the MUX sat at ladder level and drove the 60 fF gates of two followers per slice through NMOS switches. The select edges injected charge into those high-impedance gates, which dipped by up to 0.17 V and recovered slowly through the switch and the ladder, and the followers then slewed 0.1 V into the stage-1 reference pair on their 30 µA. The new path keeps the followers in place and switches only low-impedance nodes. What is left is the charge that the reference gate needs, the delay of the select driver (about 0.8 ns at ss_cold, doc/notes/logic-muxdrive.md) and the follower's own speed.

Two more effects showed up on the way. At ss_cold the top tap follower (VREFP) has only 157 mV across its current source, the same as the signal follower at the top of the range (doc/notes/ss-cold-margins.md), so it sources charge slowly and slice 19 settles last. And each follower hangs its gate capacitance on its tap, so every kick on a follower output moves the ladder. Before the step assist, the taps at ss_cold were still displaced by up to ±2.4 mV when the fine latch fired after a change of b, and took another 0.5 ns to settle. Select edges that missed each other by 60 ps to 100 ps made this much worse, which is why the driver now aligns them.

## Settling figures

benches/ref_settle.sp (figures in the first table below with the preamplifier's second stage at w=8u l=0.5u and the earlier clock generator) holds the ladder from ideal VREFP and VREFN sources, all 67 tap followers, the fine and coarse select drivers and all 23 MUXes. Fine slices 0, 1, 2, 10, 17, 18 and 19 are whole slices from design/slice.sp, and the others are their preamplifier and trim DAC, all at trim code 32. Two signal followers hold 15.5 LSB on the signal lines, so slices 1 and 2 (b = 1) and 17 and 18 (b = 0) sit 0.5 LSB from their thresholds. c0 and c2 come from SR latch cells and cross mid-supply 2.05 ns (tt), 2.45 ns (ss_cold) or 1.9 ns (ff_hot) after p1 rises. The fine preamplifiers are reset in p2, and the fine latch clock rises 0.625 ns after p4 and stays high for 2.5 ns. b changes four times, both ways by c2 and both ways by c0, and each change is compared with a period of the same b without a change, at the same phase.

| Figure (ref_settle, schematic, no mismatch) | tt | ss_cold | ff_hot |
|---|---|---|---|
| reference difference error at the fine latch, worst of 20 slices (mV), `ref_settle_mv` | 0.41 | 1.83 | 0.34 |
| the same for b rising, b falling (mV) | 0.34, 0.41 | 1.83, 1.35 | 0.11, 0.34 |
| c edge to within 1.25 mV for good (ns), `ref_settle_ns` | 1.84 | 2.07 | 1.74 |
| c edge to within 0.5 mV for good (ns), `ref_settle_05_ns` | 2.21 | 2.53 | 2.16 |
| c edge to fine latch (ns), `available_ns` | 2.28 | 1.85 | 2.44 |
| time margin (%), `ref_time_margin_pct` | 24 | −11 | 40 |
| common-mode kick on the reference gates (mV), `ref_cm_kick_mv` | 43 | 21 | 75 |
| preamplifier output error, slices 0.5 LSB from threshold (mV), `preamp_kick_mv` | 14.3 | 103 | 15.1 |
| the same, input-referred (LSB), `preamp_kick_lsb` | 0.64 | 3.5 | 0.80 |
| the same with ideal reference steps (LSB), `preamp_step_lsb` | 0.60 | 1.9 | 0.43 |
| wrong decisions of those slices after a change, of 8, `decision_errors` | 1 | 4 | 2 |

The budget is 1.25 mV (0.1 LSB) by the fine latch at ss_cold with 20 % margin on the time, that is within 1.48 ns of the c edge. The error at the latch is within 1.25 mV at tt and ff_hot, with 24 % and 40 % margin on the time, and not at ss_cold, where the difference settles 0.22 ns after the latch fires. The figures resolve about 0.1 mV (the same deck has given results 0.08 mV apart with the cells in another order). The run takes about 3 CPU-minutes at tt.

The common-mode kick is now 20 mV to 75 mV and gone within a few hundred picoseconds, against dips of 0.17 V that lasted nanoseconds before. It is largest at ff_hot, probably because there the NMOS switches are strongly on at every level and their channel charge outweighs that of the PMOS.

The preamplifier error is what decides whether the converter reads right after a change of b. At tt it is 0.64 LSB, and the same slices fed with ideal reference steps at the same time show 0.60 LSB, so the MUX adds little there. At ss_cold and ff_hot the ideal steps alone leave 1.9 LSB and 0.43 LSB, so the larger part is the preamplifier's recovery from a 16-LSB reference step (and the disturbance that 20 preamplifiers stepping at once put on the shared signal lines). The reference path adds 1.6 LSB at ss_cold, where it has not settled, and 0.4 LSB at ff_hot. At ff_hot the change arrives during the preamplifier reset and still leaves its mark, which points at a slow node that the reset does not clear (the stage-1 sources behind the degeneration). With these figures the slices next to their threshold decide wrongly after a change of b at every corner but tt, and once of 8 at tt.

### With the present clock generator

The bench now takes its times from the whole converter's hand runs (doc/notes/adc-fine-timing.md): the coarse outputs change 1.78 ns, 2.07 ns and 1.62 ns after p1 rises at tt, ss_cold and ff_hot, the fine reset runs to 4.06 ns, 3.92 ns and 4.12 ns, and the fine latch fires at 4.80 ns, 4.66 ns and 4.85 ns. `signoff sim signoff/ancsub.toml ref_settle --corner tt` (schematic, no mismatch) then gives:

| Figure at tt | Earlier clock | Present clock |
|---|---|---|
| `ref_settle_mv` | 1.09 | 0.083 |
| `available_ns`, `ref_time_margin_pct` | 1.73, 1 % | 2.88, 70 % |
| `preamp_kick_lsb` | 1.54 | 0.019 |
| `preamp_step_lsb` (ideal reference steps) | 1.16 | 0.011 |
| `decision_errors` of 8 | 4 | 0 |

The earlier column is the same bench with its old times (rstf ending 0.45 ns after the reference step, the fine latch at 3.90 ns). The 1.2 LSB that ideal steps left there was the preamplifiers' recovery from a step that came too close to the end of the reset, not something the 20 preamplifiers share. ss_cold and ff_hot have not been rerun by hand with the present clock; CI runs the bench at every corner.

## Power

The 67 tap followers draw 2.47 mA at tt (36.8 µA each, 2.12 mA at ss_cold and 2.75 mA at ff_hot), against 1.69 mA for 46 per-slice followers at the same current, so VDDA grows by 0.77 mA or 0.93 mW. The fine select driver takes 3.4 pC per change of b at tt, which is 0.68 mA when b changes in every sample (as in the staircase), against about 0.25 mA for the old driver. Together the worst case adds about 1.2 mA, or 1.4 mW.

## Open items

- ss_cold misses the settling budget by 11 % of the time, with no margin left. What would help most is beyond this block: the fine latch later or the coarse decision earlier, more current in the tap followers (against the power limit), less gate capacitance in the stage-1 reference pair, or more headroom for the top tap follower.
- b = c2 or not c0 glitches when c0 and c2 both change in one sample, for example from +20 LSB to −20 LSB, where b stays 1. The coarse latch with the smaller input decides later, the MUX switches to the other pair and back, and the references start settling again from the second edge.
- The bench fires the fine latch at p4 + 0.625 ns. If the clock generator delivers it earlier, the figures above lose that time.

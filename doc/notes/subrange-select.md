# Sub-range select

The fine reference MUXes take their tap pair from b = c2 or not c0. The select driver (design/muxdrive.sp) forms b from the StrongARM outputs of the c0 and c2 slices, not from their SR latches, and keeps it in a latch of its own. A set gate fires once both StrongARMs have decided and agree, a reset gate fires once c0 has decided high and c2 low, and while the StrongARMs are in reset neither gate is active, so the latch holds the previous b. b therefore changes at most once a sample, and only to its final value.

| Pin | Function |
|---|---|
| c0p, c0n | StrongARM outputs (latp, latn) of slice c0, both high in reset. latn falls when c0 decides high, latp when it decides low |
| c2p, c2n | the same for slice c2 |

| c0 decides | c2 decides | Gate | b |
|---|---|---|---|
| low | low | set | 1 (x below −16 LSB) |
| high | high | set | 1 (x above +16 LSB) |
| high | low | reset | 0 |
| low | high | neither | held (not a thermometer code) |
| either still in reset | | neither | held |

b drives both decode gates, one through an inverter and one through a pass gate of the same delay, as m does for each select and its complement. sel0 and sel1 therefore switch together whichever way b moves. The coarse driver is tied as for c0 high and c2 low (c0p and c2n high, c0n and c2p low), so its reset gate is always active and its b stays 0.

The driver has 48 MOS devices, 14 more than the decode from c0 and c2. Each StrongARM output now also carries 1.5 µm (c0p, c2n) or 3.75 µm (c0n, c2p) of gate, next to the SR latch's 2 µm and the swap enable's 3 µm. In exchange c0 and c2 no longer drive the driver's 29 µm and 37 µm of input gate, so they switch about 0.15 ns earlier.

## Why the select glitched

With b decoded from the SR outputs, b took a wrong value for a while whenever c0 and c2 both changed in one sample while b kept its value. From +20 LSB to −20 LSB, for example, c2 falls first (b = 0) and c0 falls later (b = 1 again), because the latch with the smaller input decides later. When the selects follow, the 20 fine MUXes switch to the other tap pair and back, and the references start settling again from the second edge. The staircase never moves from below −16 LSB to above +16 LSB in one sample, so the adc bench cannot show it. An input that crosses both coarse thresholds from one sample to the next, as a near-Nyquist pulse does, can.

How far apart the two edges come depends on how close the later latch is to its trip point. In a scratch testbench at tt (two coarse slices with preamplifier, trim DAC at code 32, StrongARM and SR latch, fed by signal and tap followers, schematic), c0 and c2 crossed mid-supply 36 ps apart for +20 LSB followed by −20 LSB, and 82 ps apart for +20 LSB followed by −16.004 LSB. In a hand deck of the whole converter at tt (design/ancsub.sp with every trim at code 32, CAL low, inputs alternating between +20 LSB and −20 LSB with one sample at 0 LSB, 46 ns, about 9 CPU-minutes), the two edges came within 17 ps of each other, and with either driver the selects moved only where b changed. A lone StrongARM at tt decides 207 ps after its clock with 100 mV at its input, 352 ps with 1 mV and 504 ps with 10 µV, about 75 ps later for each decade less.

The earlier driver's gates swallow a short pulse on b. In a second scratch testbench (the driver with 20 refmux loads of 45 fF per output, StrongARMs and SR latches as in a slice, schematic, tt), no select crossed half the supply with the two StrongARM decisions 0.15 ns apart. At 0.2 ns sel0 and sel0b crossed and came back when c0 and c2 both fell, and sel1b when both rose. A full glitch therefore needs the later latch within some tens of µV of its trip point at the StrongARM input, which a fast input swinging across both coarse thresholds meets now and then. Shorter pulses still reach the reference gates in part, as `hold_ref_mv` below shows.

## Testbench

benches/ref_settle.sp drives the select driver from sources that stand for the StrongARM outputs of slices c0 and c2. One output of each pair falls in every period, and SR latch cells make c0 and c2 from them for the edge times. The bench runs nine periods.

| Period | c0, c2 | b |
|---|---|---|
| 0 | 1, 0 | 0 |
| 1 | 1, 1 | 0 to 1 by c2 |
| 2 | 1, 1 | 1 |
| 3 | 1, 0 | 1 to 0 by c2 |
| 4 | 0, 0 | 0 to 1 by c0 |
| 5 | 1, 0 | 1 to 0 by c0 |
| 6 | 1, 1 | 0 to 1 by c2 |
| 7 | 0, 0 | 1, c2 at the usual time and c0 0.25 ns later |
| 8 | 1, 1 | 1, c0 at the usual time and c2 0.25 ns later |

The 0.25 ns stands for a StrongARM with about 50 µV at its input against one with 100 mV. With the earlier driver, the nine-period bench gives the same figures for periods 0 to 5 as the earlier six-period bench, to within 0.001 mV.

`select_glitches` counts the crossings of half the supply by sel0 and sel1 on the raw time points (at most 10 ps apart), before the bench resamples its waveforms. In periods 1, 3, 4, 5 and 6 each select must cross exactly once, and in every other period, up to the end of the run at 46 ns, not at all. Every other edge counts, and so does a missing one, so a stuck select cannot pass. The row subrange_glitch holds it at 0 edges. The bench also prints `hold_ref_mv`, the reference difference at the fine latch in periods 7 and 8 against period 2, worst of the 20 slices, and `ref_settle_p1_ns`, the time from p1 until the reference difference stays within 1.25 mV, worst of the four changes.

## Results

`signoff sim signoff/ancsub.toml ref_settle --corner CORNER`, schematic, no mismatch. The earlier driver ran with its own two instance lines in the same bench.

| Figure | tt, earlier | tt, now | ss_cold, earlier | ss_cold, now | ff_hot, earlier | ff_hot, now |
|---|---|---|---|---|---|---|
| `select_glitches` (edges) | 4 | 0 | 0 | 0 | 4 | 0 |
| `hold_ref_mv` | 0.244 | 0.002 | 0.184 | 0.003 | 0.549 | 0.003 |
| `ref_settle_mv` | 0.160 | 0.116 | 0.454 | 0.293 | 0.084 | 0.033 |
| `ref_settle_ns` | 1.67 | 1.71 | 1.95 | 1.98 | 1.59 | 1.63 |
| `ref_settle_p1_ns` | 3.59 | 3.46 | 4.21 | 4.00 | 3.33 | 3.23 |
| `available_ns` | 2.875 | 3.015 | 2.395 | 2.575 | 3.095 | 3.225 |
| `ref_time_margin_pct` | 72 | 76 | 23 | 30 | 95 | 98 |
| `ref_cm_kick_mv` | 54.6 | 21.0 | 37.8 | 17.5 | 75.1 | 20.7 |
| `preamp_kick_lsb` | 0.0177 | 0.0114 | 0.318 | 0.118 | 0.0126 | 0.0079 |
| `decision_errors` of 8 | 0 | 0 | 0 | 0 | 0 | 0 |

With the earlier driver the bench fails at tt and ff_hot. At ss_cold the slower gates swallowed the 0.25 ns pulse, and 0.18 mV still reached the fine latch. A longer gap between the two decisions fails there too.

`ref_settle_ns` and `available_ns` count from the c edge, which now comes 0.13 ns (ff_hot) to 0.18 ns (ss_cold) earlier, because c0 and c2 no longer carry the driver's inputs. Counted from p1, the references settle 0.10 ns to 0.21 ns earlier than before, and the error at the fine latch is smaller at every corner.

The scratch testbench of the driver gives the select edges after the StrongARM clock rises, for b rising and falling by c2:

| Edge after the StrongARM clock (ps) | tt, earlier | tt, now | ss_cold, earlier | ss_cold, now | ff_hot, earlier | ff_hot, now |
|---|---|---|---|---|---|---|
| StrongARM output falls | 243 | 257 | 407 | 428 | 180 | 192 |
| c2 rises | 560 | 398 | 882 | 659 | 405 | 285 |
| sel1 on after c2 rises | 1008 | 873 | 1643 | 1394 | 706 | 632 |
| sel0 off after c2 rises | 998 | 907 | 1595 | 1428 | 710 | 659 |
| sel0 on after c2 falls | 911 | 806 | 1524 | 1287 | 661 | 587 |
| sel1 off after c2 falls | 973 | 833 | 1587 | 1308 | 721 | 613 |

The later of the two select edges comes 50 ps to 280 ps earlier. The driver's current with b changing every sample did not change measurably (0.51 mA at tt for the whole scratch testbench, either driver).

The extra gate on the StrongARM outputs delays them by 12 ps to 21 ps, and with them the swap enable. benches/swap_timing.sp at tt (`signoff sim signoff/ancsub.toml swap_timing --corner tt`, schematic) gives:

| Figure at tt | Earlier | Now |
|---|---|---|
| `swen_margin_ps` | 148 | 164 |
| `swap_overlap_errors` | 0 | 0 |
| `swen_rise_ps` | 806 | 824 |
| `conduct_ps` | 976 | 1000 |
| `fine_window_ps` | 2568 | 2544 |
| `fine_line_error_mv` | 0.47 | 0.45 |

The swap closes 24 ps later, and the fine lines lose that much of their settling time before ckf. benches/op_top.sp at tt prints the same operating point as before.

## What did not work

Our first latched driver took sel1 from the latch's bb node and sel0 from its b node. bb moves first when b is set and b moves first when it is reset, so one select turned on 0.16 ns (tt) to 0.23 ns (ss_cold) before the other turned off, and both tap pairs sat on the reference gates in between. At ff_hot ref_settle then read 0.17 mV at the fine latch instead of 0.084 mV, and the references took 2.34 ns instead of 1.83 ns to come within 0.5 mV. Taking both decode inputs from b, with the inverter and the pass gate, brought the two edges of every change within 35 ps of each other.

# Clock generator

The clock generator divides CLK4X by four in a two-stage Johnson counter of TSPC flip-flops. Its outputs a and b step through 00, 10, 11, 01, so every state is used and the counter needs no reset, and only one bit changes at a time, so the decoded phases cannot glitch. Each phase is a three-input NAND of a, b and a delayed copy of the bit whose edge starts the phase, followed by a driver. A phase therefore falls on the prompt edge and rises on the delayed one, which leaves a gap between neighbours. Note that the decoded phases lag CLK4X: the counter moves about 0.2 ns after a rising CLK4X edge, and a phase rises 0.3 ns to 0.6 ns later still.

| Output | Made from | Edge that matters |
|---|---|---|
| p1 … p4 | states 00, 10, 11, 01 | rises after the gap delay |
| ckf | ab taken by a flip-flop on the falling CLK4X edge, then three buffers | rises about 0.4 ns after p4, falls about 0.2 ns after the next p2 |
| ckc | x and x delayed through two slow inverters, where x is a in conversion and b with cal high | rises with p2 (conversion) or p3 (cal high) |
| rstc | not x and not b delayed | falls with x, rises with p1 |
| rstf | a, a delayed and a slow copy of not b taken on the falling CLK4X edge | rises with p2, falls about 0.35 ns after the falling CLK4X edge in p3 |
| ckd | tapped from the p2 driver, so a 1.25 ns pulse | rises with p2 |

The measured table below is from the first form of this block, with ckc 0.4 ns after p2 and without rstf. In the whole converter the 0.4 ns came straight out of the fine path, so the coarse delay chain is now two slow inverters and ckc rises with p2 (0.025 ns after it at tt in the adc bench's hand run), and the fine preamplifier reset moved here as rstf (doc/notes/adc-fine-timing.md). These edges have not been measured at ss_cold and ff_hot in this testbench yet.

The swap enable is no longer made here. It comes from the coarse latches themselves (design/swenable.sp, doc/notes/swap-timing.md).

## Fine latch clock

The fine latches fire half a CLK4X period into the counter's state 01 and evaluate for half a sample period, through p1 and into the next p2. A negative-edge master-slave flip-flop of two transmission gates takes ab, so ckf is a delayed by half a CLK4X period and inverted. The master is open while CLK4X is high, which is when the counter moves and when its third TSPC stage glitches, and it has settled long before the slave opens on the falling edge. The flip-flop has no state of its own beyond one clock edge, so ckf follows the counter from the first falling edge after the counter is defined. The sampling instant (p1 falling) comes 3.0 ns before ckf rises at every corner, which is the time the fine path has.

The fine latch still regenerates when p1 rises, about 1 ns after ckf, and the T/H then starts to track and the swap opens. A fine latch that has not decided by then sees its input change, which matters only for inputs very close to its threshold.

## Coarse latch clock and reset

In calibration the hold capacitors are tied only after p1 falls, so the lines settle during p2. The coarse preamplifiers therefore stay in reset through p2 with cal high (rstc is p1 and p2), and ckc moves by one phase to p3 + 0.4 ns until the end of p4. One mux picks the timing source x, a in conversion and b with cal high. rstc falls with x and ckc rises with x delayed through one chain of four slow inverters, so the preamplifiers amplify for the same time from reset to latch in both modes, to within 3 ps at every corner (table below). rstc rises on the delayed copy of b that also starts p1. With cal high ckc falls about 0.2 ns before that, so the preamplifiers never enter reset while the coarse latches evaluate.

A change of cal moves x from one counter bit to the other and can give one short ckc or rstc pulse. This happens once, when calibration ends, and the sample it hits is not used.

## Measured timing

These are schematic figures from a testbench that drove CLK4X at 800 MHz with 50 ps edges through 50 Ω and loaded the outputs with the gate loads of the blocks as cparasitic (ckf 400 fF, p2 200 fF, rstc 150 fF, p1 100 fF, ckc 60 fF, ckd 50 fF, p3 and p4 30 fF each), on top of the wire estimates inside the block. The counter started from `.ic v(xdut.a)=0 v(xdut.b)=0`. Times are from the 50 % crossings of one sample period after 20 ns, and gaps are taken at 10 % of the supply (a phase below 10 % before the next one passes 10 %). Negative figures are edges that come first.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| p1, p2, p3, p4 high (ps) | 958, 1013, 933, 1118 | 839, 959, 869, 1104 | 1008, 1035, 984, 1136 |
| gaps p1-p2, p2-p3, p3-p4, p4-p1 (ps) | 164, 126, 104, 195 | 158, 91, 120, 265 | 163, 141, 87, 153 |
| ckf rise after p4 rise (ps) | 410 | 376 | 423 |
| ckf rise after the sampling instant, p1 fall (ps) | 3046 | 3026 | 3056 |
| ckf fall after the next p2 rise (ps) | 233 | 98 | 295 |
| ckf high (ps) | 2470 | 2426 | 2487 |
| ckc rise after p2 rise, conversion (ps) | 407 | 622 | 289 |
| ckc fall after p4 rise, conversion (ps) | -46 | -23 | -59 |
| ckc rise after p3 rise, cal high (ps) | 417 | 682 | 283 |
| ckc fall after the next p1 rise, cal high (ps) | -212 | -275 | -176 |
| rstc fall after p1 fall, conversion (ps) | 58 | 91 | 45 |
| rstc fall after p2 fall, cal high (ps) | 1 | 18 | 2 |
| rstc rise after p1 rise (ps) | 20 | 35 | 11 |
| rstc fall to ckc rise, conversion and cal high (ps) | 632, 632 | 886, 883 | 492, 492 |
| ckd rise after p2 rise (ps) | -24 | -49 | -15 |
| VDDD current (mA) and power (mW) | 0.61, 0.73 | 0.58, 0.63 | 0.74, 0.97 |

Over three periods at each corner and in both modes, every output crossed half the supply exactly once each way per period, and away from its edges (0.3 ns) no output dipped below 93 % of the supply or rose above 2 % of it. The counter bit b itself dips to 86 % at ss_cold (the TSPC evaluation glitch), which the mux and the flip-flop do not pass on. The startup bench (the supply ramp from 0 V) gave no phase errors at tt, ss_cold and ff_hot with this version.

The block has 140 MOS devices and five MIM capacitors.

## Failures met

- The first decoder used the same two-inverter gap delay on every phase. At tt, p2 and p3 overlapped by 0.2 ns at the 10 % level because the heavily loaded p2 falls slowly. The delay that starts p3 is longer than the others, and the p2 driver has a wider NMOS.
- The operating point at ss_cold failed ("timestep too small"), because the TSPC outputs float while the clock is low and the counter loop has no DC solution. A bench must start the counter from a defined state, for example `.ic v(xdut.a)=0 v(xdut.b)=0`, or ramp the supply from 0 V.
- With the slow delay chain driving the NAND gates directly, ckc rose 0.5 ns later than its tap at ss_cold, since a three-high NMOS stack reacts late to a slow edge. An inverter pair now restores each tap.
- swen was first b OR (a AND a delayed by 0.7 ns), then p4 OR ckc delayed by 0.3 ns. Both were fixed delays, and in the whole converter the coarse SR outputs settled after swen at tt (design review, finding 20). swen now comes from the coarse latches' completion in its own block.
- Removing the buffers of p3 and p4 made p3 rise earlier, and at ss_cold it overlapped the slow fall of p2 by up to 0.13 ns. A 2.2 µm MIM on the first inverter of the p3 start delay restores a gap of 92 ps there.
- Taking the calibration ckc from the p4 output added four gate delays (ckc 266 ps after p4 at tt), so it is decoded from the counter again.
- rstc first rose on the slow delayed copy of b that starts p3, 0.4 ns after p1 at tt, which took a third off the coarse reset. It now rises on the copy that starts p1.

# Clock generator

The clock generator divides CLK4X by four in a two-stage Johnson counter of TSPC flip-flops. Its outputs a and b step through 00, 10, 11, 01, so every state is used and the counter needs no reset, and only one bit changes at a time, so the decoded phases cannot glitch. Each phase is a three-input NAND of a, b and a delayed copy of the bit whose edge starts the phase, followed by a driver. A phase therefore falls on the prompt edge and rises on the delayed one, which leaves a gap between neighbours.

| Output | Made from | Edge that matters |
|---|---|---|
| p1 … p4 | states 00, 10, 11, 01 | rises after the gap delay |
| ckf | complement of a through one slow inverter and three buffers | falls about 0.1 ns after p1 |
| ckc | a AND a delayed by about 0.4 ns, or p4 with cal high | rises about 0.4 ns after p2 at tt |
| swen | p4 OR ckc delayed by about 0.3 ns | rises after ckc at every corner, falls before p1 |
| ckd | tapped from the p2 driver, so a 1.25 ns pulse | rises with p2 |

The delays are inverters with l = 0.3 µm or 0.5 µm, some loaded by small MIM capacitors, and a normal inverter restores the slow edge before it feeds a gate. The swap enable starts from ckc itself, so it moves with the coarse latch clock and keeps about 0.3 ns after it for the StrongARM and its SR latch to decide. It falls with the prompt edge of b at the end of p4, while p1 waits for the delayed copy of b. With cal high, swen stays high from p4 until 0.3 ns into p1, which the swap ignores in calibration.

The p3 and p4 drivers are single inverters, because they drive about 30 fF. The delay that starts p3 carries a MIM load instead, since p2, with the heaviest load, falls late at every corner. The block has 138 MOS devices (170 in the first cut).

## Measured timing

The testbench drove CLK4X with 50 ps edges and loaded the outputs with the gate loads of the blocks as cparasitic (ckf 400 fF, p2 200 fF, p1 100 fF, ckc 60 fF, ckd 50 fF, swen, p3 and p4 30 fF each), on top of the wire estimates inside the block. The counter started from `.ic v(xdut.a)=0 v(xdut.b)=0`. Times are from the 50 % crossings of one sample period after 20 ns, and gaps are taken at 10 % of the supply (a phase below 10 % before the next one passes 10 %).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| p1, p2, p3, p4 high (ps) | 1027, 1008, 955, 1050 | 929, 952, 905, 1008 | 1061, 1032, 1000, 1088 |
| gaps p1-p2, p2-p3, p3-p4, p4-p1 (ps) | 159, 127, 180, 97 | 149, 92, 234, 124 | 159, 143, 138, 80 |
| ckf fall after p1 fall (ps) | 120 | 148 | 101 |
| ckc rise after p2 rise (ps) | 402 | 629 | 283 |
| ckc rise after ckd rise (ps) | 426 | 678 | 298 |
| swen rise after ckc rise (ps) | 224 | 319 | 171 |
| swen rise after p2 rise (ps) | 626 | 948 | 454 |
| swen fall before p1 rise (ps) | 186 | 258 | 146 |
| with cal high, ckc rise and fall after p4 (ps) | 99, 99 | 162, 155 | 70, 71 |
| VDDD current (mA) and power (mW) | 0.54, 0.65 | 0.51, 0.55 | 0.58, 0.77 |

No phase pulses twice in a period, and at no time are two phases above 10 % of the supply together (checked on the ss_cold waveform over three periods).

Note that the swap now closes later at ss_cold (p2 + 0.95 ns against p2 + 0.72 ns before), which leaves 1.24 ns from swen to p4 there. The fine-line settling was budgeted with swen at p2 + 0.6 ns, so it must be checked again against this table.

## Failures met

- The first decoder used the same two-inverter gap delay on every phase. At tt, p2 and p3 overlapped by 0.2 ns at the 10 % level because the heavily loaded p2 falls slowly. The delay that starts p3 is longer than the others, and the p2 driver has a wider NMOS.
- The operating point at ss_cold failed ("timestep too small"), because the TSPC outputs float while the clock is low and the counter loop has no DC solution. A bench must start the counter from a defined state, for example `.ic v(xdut.a)=0 v(xdut.b)=0`, or ramp the supply from 0 V.
- With the slow delay chain driving the NAND gates directly, ckc rose 0.5 ns later than its tap at ss_cold, since a three-high NMOS stack reacts late to a slow edge. An inverter pair now restores each tap.
- swen was first b OR (a AND a delayed by 0.7 ns). At ss_cold the delay chain is slow enough that b, which rises at the start of p3, came first, and swen rose only 93 ps after ckc, before the coarse latches had decided. swen is now p4 OR ckc delayed, so its rise is tied to ckc at every corner.
- Removing the buffers of p3 and p4 made p3 rise earlier, and at ss_cold it overlapped the slow fall of p2 by up to 0.13 ns. A 2.2 µm MIM on the first inverter of the p3 start delay restores a gap of 92 ps there.
- Taking the calibration ckc from the p4 output added four gate delays (ckc 266 ps after p4 at tt), so it is decoded from the counter again.

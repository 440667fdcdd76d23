# Clock generator

The clock generator divides CLK4X by four in a two-stage Johnson counter of TSPC flip-flops. Its outputs a and b step through 00, 10, 11, 01, so every state is used and the counter needs no reset, and only one bit changes at a time, so the decoded phases cannot glitch. Each phase is a three-input NAND of a, b and a delayed copy of the bit whose edge starts the phase, followed by a driver. A phase therefore falls on the prompt edge and rises on the delayed one, which leaves a gap between neighbours.

| Output | Made from | Edge that matters |
|---|---|---|
| p1 … p4 | states 00, 10, 11, 01 | rises after the gap delay |
| ckf | complement of a through a longer buffer | falls about 0.1 ns after p1 |
| ckc | a AND a delayed by about 0.5 ns, or p4 with cal high | rises about 0.4 ns after p2 |
| swen | b OR (a AND a delayed by about 0.7 ns) | rises about 0.6 ns after p2, falls before p1 |
| ckd | tapped from the p2 driver, so a 1.25 ns pulse | rises with p2 |

The delays are inverter chains with l = 0.3 µm loaded by small MIM capacitors, and a normal inverter pair restores the edge before a chain feeds a gate.

## Measured timing

The testbench drove CLK4X with 50 ps edges and loaded the outputs with the gate loads of the blocks as cparasitic (ckf 400 fF, p2 200 fF, p1 100 fF, ckc 60 fF, ckd 50 fF, swen, p3 and p4 30 fF each), on top of the wire estimates inside the block. Times are from the 50 % crossings of one sample period after 20 ns, and gaps are taken at 10 % of the supply (a phase below 10 % before the next one passes 10 %).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| p1, p2, p3, p4 high (ps) | 1023, 985, 1072, 977 | 925, 907, 1060, 894 | 1059, 1026, 1100, 1041 |
| gaps p1-p2, p2-p3, p3-p4, p4-p1 (ps) | 182, 74, 200, 130 | 197, 34, 257, 163 | 166, 87, 153, 105 |
| ckf fall after p1 fall (ps) | 87 | 136 | 63 |
| ckc rise after p2 rise (ps) | 416 | 627 | 308 |
| ckc rise after ckd rise (ps) | 440 | 676 | 323 |
| swen rise after p2 rise (ps) | 597 | 720 | 457 |
| swen fall before p1 rise (ps) | 238 | 321 | 190 |
| with cal high, ckc rise and fall after p4 (ps) | 87, 87 | 132, 132 | 64, 61 |
| VDDD current (mA) and power (mW) | 0.56, 0.67 | 0.52, 0.56 | 0.60, 0.79 |

The p2-p3 gap is the smallest because p2 carries the largest load and so falls the slowest.

## Failures met

- The first decoder used the same two-inverter gap delay on every phase. At tt, p2 and p3 overlapped by 0.2 ns at the 10 % level because the heavily loaded p2 falls slowly. The delays that start p2 and p3 now have four stages and the p2 driver a wider NMOS.
- The operating point at ss_cold failed ("timestep too small"), because the TSPC outputs float while the clock is low and the counter loop has no DC solution. A bench must start the counter from a defined state, for example `.ic v(xdut.a)=0 v(xdut.b)=0`.
- With the slow delay chain driving the NAND gates directly, ckc rose 0.5 ns later than its tap at ss_cold, since a three-high NMOS stack reacts late to a slow edge. An inverter pair now restores each tap.

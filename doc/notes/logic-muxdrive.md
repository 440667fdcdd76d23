# Reference MUX select driver

One driver decodes the coarse result for all 20 fine reference MUXes, so the slices carry only their switches. A second copy with c0 tied high and c2 low drives the three coarse MUXes. It runs from VDDA, because its selects drive transmission gates that pass 0.35 V to 0.92 V.

| Output | Function |
|---|---|
| sel1, sel1b | b and not cal, and its complement, where b = c2 or not c0 |
| sel0, sel0b | not b and not cal, and its complement |
| selc, selcb | cal, and its complement |

## How it works

The path from a coarse output to a select is four gates. An input inverter on each coarse output feeds one decode gate a tap pair (an AOI for sel1, a three-input NOR for sel0), which drives a 16 µm inverter m. m drives the select through a 48 µm / 96 µm inverter and the complement through an always-on pass gate of the same size. The pass gate stands in for the inverter's delay, so the NMOS and PMOS gates of the MUX switches move together and their overlap charges cancel.

The selects are not break-before-make. The MUXes switch tap follower outputs, not ladder taps, so when two tap pairs overlap for a few tens of picoseconds, two followers are tied through two transmission gates (a few kΩ) and carry a few tens of µA between them. A break-before-make version (below) left the reference gates floating for about 0.1 ns at every change and turned the new pair on about 0.25 ns later. In the whole converter that time came straight out of the fine settling window (doc/notes/adc-fine-timing.md).

Each sel line carries 20 MUXes' NMOS gates (4 µm and 8 µm at l = 0.3 µm), one 3 fF assist capacitor per MUX and an estimated 150 fF of wire, about 1.3 pF. Each selb line carries the PMOS gates (6 µm and 8 µm at l = 0.13 µm), the assist capacitors and the wire, about 0.8 pF. The coarse inputs each see 9 µm of gate. selc and selcb are plain inverters, because cal is static during conversion.

## Measured delays

A scratch testbench drove c2 from a source with 50 ps edges (c0 high, cal low) and loaded the driver with 20 refmux cells whose outputs carried 40 fF each, plus the wire estimates inside the block. Delays run from the 50 % point of c2 to the 50 % point of the select, schematic, no mismatch. That bench used an earlier refmux whose NMOS on the refp side was 2 µm wide rather than 4 µm.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sel1 on after c2 rises (ps) | 264 | 401 | 193 |
| sel1b on after c2 rises (ps) | 243 | 370 | 177 |
| sel0 off after c2 rises (ps) | 193 | 286 | 146 |
| sel0 on after c2 falls (ps) | 197 | 299 | 143 |
| sel1 off after c2 falls (ps) | 218 | 324 | 163 |
| VDDA current with b changing every 5 ns (mA) | 0.27 | 0.24 | 0.32 |

## Simulating it

With Sparse and the default operating-point steps, the operating point of this block fails at ss_cold (gmin and source stepping both fail). KLU, or `itl1=300 noopiter` as in scripts/slicesim.py, converges at every corner. benches/op_top.sp and benches/ref_settle.sp use KLU.

## Failures met

- The first cut of the old NMOS-only driver decoded b in two gates before the cross-coupled NORs and used a 16 µm PMOS driver. A select rose in 250 ps at tt and turned on 0.7 ns after c2.
- A version of the old driver with a low-threshold sense inverter on each select and a NAND predriver was slower (0.79 ns to 0.93 ns on at ss_cold), because the weak PMOS of the sense inverter had to drive the predriver's gate.
- A complementary version whose selb came one inverter after sel let the two edges of a pair miss each other by 60 ps to 100 ps. Each overlap charge then reached the tap follower outputs alone, as ±60 mV, and through the followers' gate capacitance moved the ladder taps, which took over a nanosecond to recover. The pass gate fixed this.
- A break-before-make version with the interlock in its final gates turned a pair on 511 ps to 556 ps after c2 at tt and 773 ps to 839 ps at ss_cold, and drew 0.68 mA with b changing every sample. In the whole converter at tt an earlier form of it switched the MUXes 0.35 ns before the fine reset ended, and a slice 2.5 LSB from its threshold read 40 mV high at its latch input after a change of b. With this driver the margin grew to 0.5 ns and the error fell to 15 mV, and a longer fine reset removed the rest.

# Reference MUX select driver

One driver decodes the coarse result for all 20 fine reference MUXes, so the slices carry only their switches. It runs from VDDA, because the select levels must turn on an NMOS switch at the top tap (0.416 V) at ss_cold.

| Output | Function |
|---|---|
| sel1 | b and not cal, where b = c2 or not c0 |
| sel0 | not b and not cal |
| selc | cal |

Each of sel1 and sel0 comes from one complex gate that combines the decode, cal and the other select, and then from two inverters. The other select drives a wide NMOS in that gate, so a select can start to rise only after the other has fallen to about 0.35 V, where its switches no longer conduct. The two tap pairs are therefore never joined. Each select drives 40 switch gates (sg13_lv_nmos w=2u l=0.5u) and an estimated 150 fF of wire, about 0.75 pF in all, through a 24 µm NMOS and a 48 µm PMOS. The block has 32 MOS devices, against 20 decoders of 20 devices each inside the MUXes.

## Measured delays

The testbench drove c0, c2 and cal from sources with 50 ps edges and loaded each select with 40 switch gates at 0.21 V and the wire estimate inside the block. Delays run from the 50 % point of the input to the 50 % point of the select. The break-before-make margin is the time from the falling select reaching 10 % of the supply to the rising one reaching 10 %.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| select off after c2 rise, c2 fall, c0 fall, c0 rise (ps) | 215, 267, 271, 224 | 311, 390, 395, 326 | 167, 204, 204, 173 |
| select on after c2 rise, c2 fall, c0 fall, c0 rise (ps) | 445, 503, 516, 461 | 670, 764, 775, 700 | 333, 373, 381, 343 |
| break-before-make margin at 10 % (ps) | 165 to 180 | 275 to 296 | 106 to 117 |
| select rise and fall, 10 % to 90 % (ps) | 105, 73 | 133, 96 | 85, 64 |
| selc rise and fall after cal (ps) | 89, 119 | 125, 167 | 72, 90 |
| selc rise and fall, 10 % to 90 % (ps) | 94, 69 | 120, 91 | 76, 60 |

Note that at ss_cold the new tap pair is connected about 0.7 ns after the coarse SR latch changes, on top of the latch delay after ckc. The reference follower's settling must be budgeted from that point.

## Failures met

- The first cut decoded b in two gates before the cross-coupled NORs and used a 16 µm PMOS driver. A select rose in 250 ps at tt and turned on 0.7 ns after c2. The decode now sits in the gates that also do the break-before-make, and the drivers are 1.5 times wider.
- A version with a low-threshold sense inverter on each select and a NAND predriver was slower (0.79 ns to 0.93 ns on at ss_cold), because the weak PMOS of the sense inverter had to drive the predriver's gate.

# Centring the trim residual

The trim search keeps a bit while the slice still reads 1 at zero input, so it ends on the highest code whose trip point lies below zero. Without help the residual after the search therefore lies between one step below zero and zero (-1.16 mV to 0 at tt, -1.32 mV to 0 at ff_hot), never above, and it averages half a step below zero.

## Why a fixed shift does not help

A fixed half-unit current on the side that raises the trip point moves the trip point of every code by the same half step. The search then stops one code lower in about half of the slices, but the last code that reads 1 at zero still has its trip point within one step below zero. For example, with an offset of +0.3 mV and a 1 mV step, the search ends at -0.7 mV without the shift and at -0.2 mV with it, and with an offset of -0.3 mV it ends at -0.3 mV without the shift and at -0.8 mV with it. The unit tests in tests/test_slicetrim.py hold this property of the search.

## What does centre it

The half step must apply in normal operation and not during the search, because only then does the code found at zero input in calibration land within half a step of zero in use. No pin of the slice tells calibration from a threshold of 0 LSB, since in both states the signal and reference inputs sit at the same levels. The trim DAC needs the calibration signal as a new pin.

We tried this in a copy of the cells outside design/. The trim DAC gets a pin cal after d5, and the slice passes it on. Two half units are added beside the fixed unit, each made of two unit devices (w=1u l=16u) in series so that it tracks the units. One is tied to outa. The other is steered to outb while cal is low and to outa while cal is high. In normal operation each side then carries half a unit more and code 32 stays balanced, while in calibration outa carries one unit more, which lowers the trip point by half a step. The preamplifier's replica gains the same two half units, one a side, so that the signal and reference pairs still carry equal currents.

| slice_offset, schematic, no mismatch | tt | ss_cold |
|---|---|---|
| Raw offset at 0 LSB and code 32, without the half units | -0.09 mV | +0.09 mV |
| Raw offset at 0 LSB and code 32, with them | -0.09 mV | +0.09 mV |
| Trim code and residual at 0 LSB, without | 32, -0.06 mV | 31, -0.81 mV |
| Trim code and residual at 0 LSB, with | 32, -0.06 mV | 32, +0.19 mV |
| DAC step, without and with | 1.1605 mV, 1.1605 mV | 0.9307 mV, 0.9307 mV |

The half units leave code 32 and the step where they were and move the ss_cold residual from -0.81 mV to +0.19 mV, inside the half step of 0.47 mV there. One mismatch sample at ss_cold (seed 1, which draws differently once devices are added) gave code 9 and a residual of -0.31 mV at 0 LSB and -1.19 mV at 33 LSB.

## In the design

The trim DAC and the slice now have the cal pin, after d5, and design/trimdac.sp holds the two half units and their steering switches as described above. The preamplifier's replica has one half unit a side. design/ancsub.sp ties the cal pin of all 23 slices to the top-level cal, the net that the clock generator and both MUX drivers take, and the slice benches drive it from the same source as their MUX driver's cal. doc/blocks.md gives the pins.

A hand run of the slice testbench without mismatch (trim search as in the benches, then clocked trip points at 0 LSB) shows the shift between the two states:

| Corner (schematic) | Code | Trip point with cal high | Trip point in conversion | Step |
|---|---|---|---|---|
| tt | 32 | -0.92 mV | -0.48 mV | 1.14 mV |
| ss_cold | 32 | -0.48 mV | -0.11 mV | 0.89 mV |
| ff_hot | 33 | -0.05 mV | +0.48 mV | 1.33 mV |

The half unit moves the trip point by 0.38 to 0.42 of a step rather than exactly half, because the two devices in series carry a little less than half a unit. The residual after the search then lies between about 0.6 of a step below zero and 0.4 above. With mismatch, slice_offset gives the residuals in doc/notes/slice-threshold-error.md.

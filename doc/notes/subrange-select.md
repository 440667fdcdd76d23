# Sub-range select that waits for both coarse decisions

The fine reference MUXes take b = c2 or not c0 from the select driver (design/muxdrive.sp), decoded from the SR-latch outputs of two coarse slices. When c0 and c2 both change in one sample while b keeps its value (from +20 LSB to -20 LSB, for example), a later decision of one latch lets b glitch, the 20 fine MUXes switch to the other tap pair and back, and the references start settling again.

## What was tried

A driver that takes b from the c0 and c2 StrongARM outputs and holds it in a latch of its own until both have decided (commit 8bc804b) removed the glitch. An extended ref_settle bench, with the later coarse decision 0.25 ns after the other, counted 4 stray select edges at tt and ff_hot with the old driver and none at any corner with the new one (schematic, no mismatch). The selects also settled 0.1 ns to 0.2 ns earlier.

## Why it was taken out

The new driver has 14 more devices, and mismatch is drawn per device in netlist order, so every slice behind it got new draws. With them the clean-clone CI of that commit missed residual_offset at ff_hot sample 2 (3.94 mV against 3.125 mV), and the tt staircase samples missed 1 and 2 codes. The driver itself was not at fault. The fine slice's trim range is too small for its raw offset (doc/notes/offset-sweep.md), and the new draws showed it. The driver comes back once the slice is mended, and subrange_glitch stays in signoff/pending until then.

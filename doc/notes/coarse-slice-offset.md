# Coarse slices: offset before trim beyond the trim range

## What was seen

The residual offset row covers every slice, but slice_offset measured one fine slice only, so no coarse slice's offset before or after trim was measured. The adc bench judges codes, where the three-LSB over-range absorbs a coarse error of a few millivolts, and it printed the coarse trim codes without a limit.

A hand bench of coarse slice c1 as it sits in the converter, not kept in the project (its own slice and MUX instance lines, the VRCM tap follower, the coarse select driver, both signal followers from held inputs at 0.21 V, the bias cell, the ladder, the clock generator from an 800 MHz CLK4X; schematic, kit mismatch, one sample) gave an offset before trim of +35 mV at tt and +57 mV at ff_hot, a trim search at zero input with CAL high that ended on code 0, and a residual of +3.75 mV at tt and +22.5 mV at ff_hot. Over 8 mismatch samples at tt the 24 coarse offsets before trim of that bench, each slice compared with zero on the VRCM follower, were 16.2 mV rms (-25 mV to +35 mV), against a trim range of 32 units of about 1 mV either way.

slice_offset now measures the three coarse slices too (scripts/coarsesim.py, scripts/coarsetrim.py; the bench below). With the coarse trim DAC as it was (100 nA units, 1 mV steps at tt) its 8 mismatch samples a corner gave (`signoff sim signoff/ancsub.toml slice_offset --corner tt,ff_hot --samples 8`, schematic; its own draws, which differ from those of the hand bench):

| Corner | Coarse offset before trim, rms of 24 | Range | Trim codes | Railed | Coarse residual, worst |
|---|---|---|---|---|---|
| tt | 11.65 mV | -23 mV to +21 mV | 11 to 53 | 0 | -2.125 mV and +2.125 mV |
| ff_hot | 18.90 mV | -35 mV to +37 mV | 0 to 61 | 1 (sample 3, c0, +37 mV) | +2.625 mV |

## Cause

A coarse slice's latch fires 0.33 ns after its reset ends, in conversion and with CAL high alike (rstc falls at 0.80 ns and ckc rises at 1.13 ns in the first period of the bench's clock generator at tt; with CAL high 17.05 ns and 17.38 ns). Its preamplifier has gained little by then, so the stage-2 and StrongARM offsets reach the input almost whole, as in the fine slice (doc/notes/slice-offset-attribution.md), with less time still. The coarse trim DAC had been sized for the fine slice's step (100 nA on the 10 kohm degeneration, 1 mV), so its range of about +-32 mV covered only two sigma of that offset at ff_hot, and a converter with three coarse slices rails a coarse trim in a sizeable share of its samples.

## Fix

The coarse trim DAC steps 1.5 mV at tt: its units carry 150 nA, from a local reference of 2.4 uA (xpcopy w=4.8u), and the replica that feeds the stage-1 reference pair's half tails follows (xrpcopy w=4.8u). The unit devices are those of the fine DAC: at 150 nA they stay saturated (operating point at tt: nref 0.31 V, the unit drains 0.29 V). The coarse half tails are w=46.8u rather than 48u, which hands the larger units their current: a deck of the three coarse slices drew 4.94197 mA from VDDA at tt before and 4.94147 mA after (operating point, the same mismatch sample). The fine slices are unchanged, and the device count and order are unchanged, so every slice keeps its place in the mismatch draw of every deck.

slice_offset, schematic, 8 mismatch samples a corner (`signoff sim signoff/ancsub.toml slice_offset --corner tt,ss_cold,ff_hot --samples 8`, the design as it now stands):

| Corner | Coarse offset before trim, rms of 24 | Range | Trim codes | Railed | Coarse residual | Fine residual, worst |
|---|---|---|---|---|---|---|
| tt | 11.73 mV | -23 mV to +21 mV | 18 to 47 | 0 | -1.625 mV to +1.625 mV | -1.94 mV |
| ss_cold | 8.43 mV | -25 mV to +11 mV | 24 to 51 | 0 | -2.375 mV to +1.625 mV | -2.31 mV |
| ff_hot | 19.24 mV | -35 mV to +37 mV | 10 to 52 | 0 | -2.625 mV to +1.625 mV | -2.44 mV |

The offset before trim is found to within 1 mV, the residual to within 0.125 mV. The trim step follows the corner as the fine one does (the fine step is 0.96 mV at ss_cold and 1.34 mV at ff_hot against 1.19 mV at tt in the same runs), so the coarse range is about +-38 mV at ss_cold and +-54 mV at ff_hot: 4.5 and 2.8 times the rms there. The 30-sample sweep (`make offset-sweep`) has not been run with the coarse slices yet.

Two other versions were run first and not taken:

- 2 mV steps (200 nA units) with every unit device twice as wide, to keep the units' overdrive: no rail in the 72 coarse slices of 8 samples a corner (raw 11.9, 8.3 and 19.0 mV rms at tt, ss_cold and ff_hot), but two of their residuals lay beyond +-3.125 mV, both -3.625 mV (ss_cold sample 3, c0; ff_hot sample 6, c2), and the wider units put more drain capacitance on the preamplifier's source nodes: the coarse trip right after a full-scale step of the other sign moved from -0.80 LSB to -2.11 LSB at ss_cold (coarse_step, limit 1.5 LSB; +0.80 LSB at tt, +0.42 LSB at ff_hot).
- 2 mV steps with the fine DAC's unit devices: coarse_step met (+0.23, -0.70 and +0.52 LSB at tt, ss_cold and ff_hot); not run through slice_offset, since its step leaves the same half step more of residual.

## The residual at +-16 LSB

c1 (0 LSB) stays within 1.125 mV, while c0 and c2 come nearer the limit. The trim is found at zero input on the VRCM follower, and c0 and c2 convert against the tap followers of t17 and t49, with both stage-1 pairs 200 mV off balance. In ss_cold sample 3 the offset of c0 before trim was +7 mV at its threshold and about +10 mV at zero input, so about 3 mV of its residual is the difference between the two states; the tap followers' own difference (t17 and t49 against the signal followers at the same 200 mV, operating point of the same sample) was -0.57 mV of it. The rest is the search's step. Tried on the failing samples of the 2 mV version, with the bench's own draws (hand runs of the coarse part of slice_offset, except the last row):

| Change | ss_cold sample 3, c0 | ff_hot sample 6, c2 |
|---|---|---|
| 2 mV steps, wide units | -3.625 mV | -3.625 mV |
| the same with degeneration resistors of four times the area (w=2u l=75u) | -3.625 mV | not run |
| the same with half tails l=2u, w=91.2u (four times the area) | search failed: the trip point of c0 lay outside every interval, the half tail out of saturation at -16 LSB | -2.875 mV |
| 1.5 mV steps, the fine DAC's units, half tails w=46.8u (taken; slice_offset) | -1.875 mV | -2.625 mV |

## The bench

Each slice has its own pair of signal followers and lines, so that one sample serves a step of all three trip searches; the followers' mismatch sits in the trim and in conversion alike, as on the converter's shared lines. The whole measurement is one transient at reltol 1e-4 that pauses 3.5 ns after each coarse latch clock, where it reads the three SR latches and alters the held inputs, CAL and the trim pins. In conversion that is 0.16 ns before the coarse reset begins, where the converter's T/H starts to track. After a change of CAL two periods are thrown away, and after an input step of more than 50 mV one. At reltol 1e-3 one sample's residuals moved by up to 1.2 mV, so the bench keeps 1e-4. The coarse part costs about 4 CPU-minutes a run (about 25 sample periods of 7 s to 10 s each); a deck that started from a fresh operating point for each decision took 25 s a decision.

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

## First fix: 1.5 mV steps

The coarse trim DAC stepped 1.5 mV at tt: its units carry 150 nA, from a local reference of 2.4 uA (xpcopy w=4.8u), and the replica that feeds the stage-1 reference pair's half tails follows (xrpcopy w=4.8u). The unit devices are those of the fine DAC: at 150 nA they stay saturated (operating point at tt: nref 0.31 V, the unit drains 0.29 V). The coarse half tails are w=46.8u rather than 48u, which hands the larger units their current: a deck of the three coarse slices drew 4.94197 mA from VDDA at tt before and 4.94147 mA after (operating point, the same mismatch sample). The fine slices are unchanged, and the device count and order are unchanged, so every slice keeps its place in the mismatch draw of every deck.

slice_offset, schematic, 8 mismatch samples a corner (`signoff sim signoff/ancsub.toml slice_offset --corner tt,ss_cold,ff_hot --samples 8`, that design):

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
| 1.5 mV steps, the fine DAC's units, half tails w=46.8u (the first fix; slice_offset) | -1.875 mV | -2.625 mV |

## The bench

Each slice has its own pair of signal followers and lines, so that one sample serves a step of all three trip searches; the followers' mismatch sits in the trim and in conversion alike, as on the converter's shared lines. The whole measurement is one transient at reltol 1e-4 that pauses 3.5 ns after each coarse latch clock, where it reads the three SR latches and alters the held inputs, CAL and the trim pins. In conversion that is 0.16 ns before the coarse reset begins, where the converter's T/H starts to track. After a change of CAL two periods are thrown away, and after an input step of more than 50 mV one. At reltol 1e-3 one sample's residuals moved by up to 1.2 mV, so the bench keeps 1e-4. The coarse part costs about 4 CPU-minutes a run (about 25 sample periods of 7 s to 10 s each); a deck that started from a fresh operating point for each decision took 25 s a decision.

## At ff_hot the trim still railed

### What was seen

With the 1.5 mV steps the trim reached about 50 mV below mid-code at ff_hot. A hand bench of c1 as placed (the one above, one mismatch sample of its own draws, reltol 1e-4) put the offset before trim at +57 mV there, the search ended on code 0 and left +6.25 mV; over 8 samples of that bench the 24 coarse offsets at ff_hot were 25.2 mV rms (-49 mV to +57 mV). slice_offset's own draws had held at most +37 mV, so it never showed the rail.

### Cause

The delay from the end of the coarse reset (rstc falls) to the coarse latch clock (ckc rises) came from two inverters loaded with MIM capacitors, and it followed the corner: 0.331 ns at tt, 0.475 ns at ss_cold and 0.254 ns at ff_hot (the coarse part of slice_offset's deck, no mismatch, second period). The preamplifier gains little in that time, so the stage-2 and StrongARM offsets reach the input nearly whole, and most where the gap is shortest: 8.4, 11.7 and 19.2 mV rms at ss_cold, tt and ff_hot. With the two MIMs at 3.2 um rather than 1.85 um (gap 0.46 ns at ff_hot, a hand copy of the clock generator, the same draws) the 24 ff_hot offsets of slice_offset's draws fell from 19.24 mV to 11.36 mV rms (worst from +37 mV to +23 mV). The gap, not the trim, sets how far the offset spreads.

### Fix

- The delay is referenced to IBIAS. xmn109 (w=18u l=1u, the length of the bias cell's diode) is a sink with its gate on vbn and discharges xd0 when x rises; xmp110 pulls xd0 up between samples. The delay is C (VDD - Vm) / I, where the MIM and the supply move in opposite directions across the corners. The gap is now 0.443, 0.483 and 0.437 ns at tt, ss_cold and ff_hot, and ckc comes 0.47, 0.52 and 0.47 ns after the sampling instant (0.36, 0.51 and 0.28 ns before), so ss_cold, where the fine path is tightest, keeps its timing. The clock generator gains a vbn pin. Its devices, their order and their finger counts are unchanged (the two MIMs are now the least size on xd0), so every later device keeps its mismatch draw: the ff_hot coarse offsets of the sized-MIM trial and of the new generator (with 1.75 mV steps) agree sample for sample within 2 mV. The sink conducts while x is low and adds about 23 uA to VDDD at tt, none to VDDA.
- The coarse trim DAC steps 1.9 mV at tt: 190 nA units from a 3.04 uA local reference (xpcopy and xrpcopy w=6.08u), the same unit devices, half tails w=45.85u. A deck of the three coarse slices drew 10 uA less from VDDA at tt than with 150 nA units (transient over four periods). The step is 1.55 mV at ss_cold and 2.03 mV at ff_hot, a reach of about +-63 mV there.

Versions tried on the way, not taken:

- The sink's source on xn, the coarse timing gate's output, rather than on ground, so that it drew no current between samples: the NAND's 22 mV low level takes half the current off a weakly inverted mirror, and the gap came out 1.29 ns at tt and 1.47 times as long at ss_cold as at ff_hot. A NAND eight times as wide equalized the delay but pulled rstc 0.12 ns ahead of the sampling instant at ss_cold, so the coarse preamplifier would have amplified a tracking input.
- 1.75 mV steps with the new clock (hand runs of the coarse part, 8 samples a corner): raw offsets 10.25, 8.58 and 11.87 mV rms at tt, ss_cold and ff_hot, no rail, but ss_cold sample 3 c0 left -3.375 mV, and coarse_reach left only 0.5 mV of reach past the planted offset. The same sample with 1.5, 1.6 and 1.9 mV steps left -2.625, -2.375 and -2.625 mV: about 2.5 mV of it is the difference between calibration at zero and conversion at -16 LSB (above), and the step's quantization adds or takes up to half a step, so the residual is not monotonic in the step.

### Figures with the fix

slice_offset, schematic, 8 mismatch samples a corner (`signoff sim signoff/ancsub.toml slice_offset --corner tt,ss_cold,ff_hot --samples 8`):

| Corner | Coarse offset before trim, rms of 24 | Range | Trim codes | Railed | Coarse residual | Fine residual, worst |
|---|---|---|---|---|---|---|
| tt | 10.33 mV | -21 mV to +17 mV | 23 to 43 | 0 | -1.875 mV to +1.875 mV | -1.94 mV |
| ss_cold | 8.52 mV | -25 mV to +11 mV | 25 to 48 | 0 | -2.625 mV to +2.625 mV | -2.31 mV |
| ff_hot | 11.92 mV | -23 mV to +23 mV | 21 to 43 | 0 | -2.125 mV to +2.375 mV | -2.44 mV |

With steps of 1.9, 1.55 and 2.03 mV the range is 5.9, 5.8 and 5.5 times the rms at tt, ss_cold and ff_hot. The fine slices are unchanged (their deck holds no clock generator), and so are their figures. The 30-sample sweep has still not been run with the coarse slices.

coarse_reach (`signoff sim signoff/ancsub.toml coarse_reach --corner ff_hot`, schematic, no mismatch) plants -57 mV in series with c0's input and +57 mV with c1's, in calibration and conversion alike. At ff_hot c0 (-59 mV before trim) reaches +4.5 mV past its threshold at code 63, c1 (+57 mV) -7.5 mV at code 0, and c2 (-1 mV) -66.5 mV and +61.5 mV; the search sets codes 60, 3 and 32 and leaves -1.125, -1.125 and -0.625 mV. With 1.75 mV steps c0 reached only 0.5 mV past its threshold; with 1.5 mV steps the reach at ff_hot is about +-54 mV from the steps above, short of the planted offsets (not run). The row coarse_reach holds the least reach beyond the threshold at 3.125 mV, and coarse_reach_residual the residual at 3.125 mV, at ff_hot, the corner of the largest offsets. coarse_step at ss_cold is -0.703 LSB (-0.80 LSB before).

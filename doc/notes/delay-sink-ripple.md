# The coarse delay sink on the slices' bias line

## What was seen

Since the coarse latch delay is set from IBIAS (doc/notes/coarse-slice-offset.md), a sink in the clock generator (xmn109, w=18u l=1u) discharges xd0 every sample, and its gate sat on vbn, the bias line of every slice's preamplifier tails and trim DAC reference. Its drain swings rail to rail once a sample. In a deck of one fine slice with the converter's clock generator on the same vbn, where vbn carries only that slice's gates and 200 fF of wire, vbn rippled 7.3, 5.9 and 8.3 mV peak to peak at tt, ss_cold and ff_hot (1.1 to 1.2 mV with the earlier inverter delay), and the residual of one mismatch sample at +17 LSB moved from +2.375 mV to +3.375 mV at ss_cold. With the sink's gate on a DC copy of vbn the residuals came back.

slice_offset's fine deck had no clock generator, so its figures could not move.

## How large it is in the converter

The converter's vbn carries the bias gates of 23 slices, about 7200 um² (323 um² a fine slice, 251 um² a coarse one), 22 times those of one fine slice. A hand run of the whole converter (schematic, tt, no mismatch, trims held at code 32, DC input, 40 ns, vbn saved) gave 0.80 mV peak to peak with CAL low and 1.44 mV with CAL high. The sink's two steps a sample (at the end of its discharge, and when xmp110 pulls xd0 up) are about 0.33 mV each there, and the fine bank's reset edges about 0.45 mV. A deck of one slice without the other slices' gates overstates the sink's share about 20 times.

## Cause

The sink's gate charge changes as its drain falls into triode and is pulled back up: about 17 fC a step at tt, through its overlap capacitance and the channel charge of a w=18u l=1u device. The kicks come at other times in calibration than in conversion, because ckc and its delay move with CAL, so the trim search does not take them out.

## The deck that shows it

slice_offset now takes the fine slice's trim search and residuals from a deck in which the converter's clock generator clocks the slice (rstf, ckf) and shares its vbn, with CAL on both, and in which the bias gates of the other 19 fine and 3 coarse slices load vbn as still devices (scripts/finesim.py). Its lines before the clock generator are those of the static fine deck, in the same order, so the slice draws the same mismatch in both, and the trim codes that the clocked deck finds follow the offsets before trim that the static deck measures. The deck prints the ripple on vbn with CAL high and low (row vbn_ripple, at most 0.25 mV).

With the sink's gate on vbn (`signoff sim signoff/ancsub.toml slice_offset --corner tt,ss_cold,ff_hot --samples 2`, schematic), the ripple with CAL high and low was 0.428 and 0.374 mV at tt, 0.362 and 0.317 mV at ss_cold, 0.477 and 0.421 mV at ff_hot, and the fine residuals stayed within -2.062 mV to +1.937 mV.

## Fix

The sink's gate takes vbn through a low-pass of its own, design/delayfilter.sp: about 50 kohm of rhigh (w=0.5u l=17u) and a 4 pF MIM (52 um square). No DC current flows, so vbd sits at vbn and the delay still follows IBIAS. The kick now lands on the MIM (vbd steps about 4 mV peak to peak at tt, 5 mV at ff_hot), and with a time constant of 0.2 us, 40 periods, the current that reaches vbn through the resistor is spread over many samples. The filter is the last instance of the top level and of every deck with the clock generator, so every other device keeps its mismatch draw.

Gap from the end of the coarse reset to ckc, coarse deck of slice_offset without mismatch, conversion, last periods of a 200 ns run (hand runs, schematic):

| Corner | sink on vbn | 50 kohm, 4 pF | 50 kohm, 1.9 pF |
|---|---|---|---|
| tt | 443.6 ps | 442.1 ps | 434.1 ps |
| ss_cold | 483.1 ps | 484.2 ps | 477.3 ps |
| ff_hot | 436.5 ps | 432.2 ps | 423.3 ps |

The vbd steps hold the sink's gate a little above its mean while it discharges, so a smaller MIM shortens the delay: 3 % at ff_hot with 1.9 pF, 1 % with 4 pF.

Tried and not taken: a separate bias branch for the sink (an NMOS copy of vbn into a PMOS mirror from VDDD and an NMOS diode at the sink's current density, 5 uA, with 1.9 pF on its line). It kept vbn quiet (1.27 mV peak to peak in the coarse deck at tt against 3.58 mV with the sink on vbn, the rest the coarse slices' own edges), but its copies run at other drain voltages than the bias cell's diode, so the sink's line sat 13 mV (tt) to 23 mV (ff_hot) above vbn and the gap fell to 366, 439 and 332 ps.

## Figures with the fix

`signoff sim signoff/ancsub.toml slice_offset --corner tt,ss_cold,ff_hot --samples 2` (schematic), the same draws as the run above:

| Corner | vbn ripple, CAL high / low | sink on vbn | Fine residuals | Coarse residuals |
|---|---|---|---|---|
| tt | 0.055 / 0.054 mV | 0.428 / 0.374 mV | -2.062 to +1.437 mV | -1.875 to +1.375 mV |
| ss_cold | 0.052 / 0.047 mV | 0.362 / 0.317 mV | -1.938 to +1.062 mV | -1.875 to +1.625 mV |
| ff_hot | 0.058 / 0.057 mV | 0.477 / 0.421 mV | -1.688 to +1.813 mV | -1.375 to +1.625 mV |

What is left on vbn in this deck is mostly the slice's own reset and latch edges spread over the other slices' gates. Sample by sample the fine residuals moved by at most 0.125 mV (the search's resolution) and the coarse ones by at most 0.25 mV, with every trim code unchanged, as the ripple's size in a deck with the other slices' gates lets expect; the 1 mV of the one-slice deck does not arise in the converter.

The other rows that the delay bears on, `signoff sim` of the present design, schematic: coarse_reach at ff_hot 4.5 mV of reach past the planted offsets, residual -1.375 mV (4.5 mV and -1.125 mV before); coarse_step +0.234, -0.703 and +0.703 LSB at tt, ss_cold and ff_hot (unchanged); swap_timing's swen margin 146.6, 294.9 and 64.8 ps (148, 295 and 66 ps in the clean-clone CI run of b50ca0d).

In the clean-clone CI run of d2fcd75 (8 samples a corner) vbn rippled 0.055 to 0.058 mV, the fine residuals stayed within -2.688 mV to +2.312 mV and the coarse ones within -2.875 mV to +2.375 mV, and the whole-converter rows gave what they gave before the filter, but for ss_cold sample 2, whose missing codes went from 4 to 6; every one of them lies where the ss_cold over-read starts (doc/notes/ss-cold-over-read.md).

That run ended in SIGNOFF FAIL on the planted T/H fault: with the filter's resistor and MIM in cal_hold's deck, the faulted deck's operating point at ss_cold failed ("trouble with node ibias"), so cal_hold gave no value there. The bias current in that deck had no compliance, as the slice decks' and the adc deck's have: cal_hold now carries the same diode on ibias, and the faulted deck at ss_cold then gave 400 mV (hand run of the CI's faulted deck with the diode added).

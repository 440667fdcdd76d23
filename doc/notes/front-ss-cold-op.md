# Follower operating point at ss_cold

The signal follower (m=16) and a reference follower (m=1) were run in one `.op` at ss_cold (mos_ss, res_wcs, 1.08 V, -40 °C), biased by the `bias` cell from an ideal 20 µA into ibias. The gate was set to the top of the signal range (0.41 V) and then to the bottom (0.01 V).

| Quantity | Gate at 0.41 V | Gate at 0.01 V |
|---|---|---|
| Output | 0.917 V | 0.528 V |
| \|VGS\| of the input device | 0.507 V | 0.518 V |
| VDS of the current source | 0.163 V | 0.552 V |
| Saturation voltage of the current source (PSP vdss) | 0.158 V | |
| Current (m=16) | 477 µA | 520 µA |
| vbp below VDDA | 0.585 V | |

The m=1 output equals the m=16 output to the printed digits at both levels, because the cell scales finger counts only.

At the top of the range the current source has 5 mV left above its saturation voltage, so the follower's gain falls there at ss_cold (about 0.96 against 0.975 at mid-range in a DC sweep). The 8% change of current over the range comes from the source's output conductance. A lower density in the vbp mirror (below 1.25 µA per square at l=1u) would give the source more margin, but the mirror is shared with the bias cell.

At tt the same run gives 0.840 V out at the top, |VGS| 0.430 V, and 578 µA to 598 µA for m=16, which is 20% above 480 µA because the current source sits at a larger VDS than the mirror's diode.

The deck was a plain `.op` with `follower m=16`, `follower m=1` and `bias`, models mos_ss and res_wcs, run with `ngspice -b` and one thread.

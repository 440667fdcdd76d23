# Differential gain of the track-and-hold

The ladder taps reach the slices without passing through the T/H, so any differential gain error of the T/H goes straight into the thresholds. At 31.5 LSB a code centre sits 0.5 LSB from its thresholds, so the error must stay well inside 1.6%. We aim at 0.5% at every corner.

The figure comes from benches/front_gain.sp, run with `signoff sim signoff/ancsub.toml front_gain --corner X`. The bench drives DC levels of 0, +0.39 and -0.39 V differential through 50 Ω, one level a period, in an order where every level follows a different one. It reads the hold differential at p2 + 0.4 ns and at p4 with the followers, the swap and the slice loads in place. Each pair of levels gives one gain (both halves of the range and the full range, each twice), and the bench prints the worst deviation from 1 as `th_gain_error_pct`.

## What failed

The first cut gave a gain of 0.957 at tt, which is a 4.6% error. The hold node tracked the input to a few microvolts until p1 fell, so the whole error arose at turn-off, and it had two causes.

The bootstrap pulled its bottom plate to vss as soon as its inverted clock rose, while the gate was still high. xinn still tied the bottom plate to the input, so the input was pulled down through the 50 Ω source, by 36 mV at the top of the range and by 15 mV at the bottom. The switch was still on and passed this dip to the hold node. The bottom plate is now released through a second series NMOS on the clock delayed by two inverters, so it goes to vss only after the gate has fallen. The gate pull-down went from 4 µm to 8 µm and the pg pull-up from 1 µm to 2 µm, so xonp lets go of the gate before the pull-down drains the boost capacitor. This alone brought the error to 2.1% at tt.

The rest is the switch's overlap charge after turn-off. The gate still falls by the input plus a threshold, so the charge on the hold node grows with its own input. We cancel it with cross-coupled dummies. Each is an NMOS of a quarter of the switch width, with the same 8 µm fingers, whose source and drain sit on one hold node and whose gate is the other side's bootstrapped gate. Both gates fall together, and each hold node receives the mirror image of the other side's signal-dependent charge. The dummy's channel charge depends on the difference of the two inputs, so it corrects twice as much as a plain capacitor of the same overlap. At tt a dummy of 8 µm added 0.8% of gain, 16 µm brought the error to 0.1%, and 24 µm overshot by 1.1%.

The boost capacitor also went from 0.94 pF to 1.35 pF, which keeps about 0.95 V between gate and input at ss_cold.

## Results

Gains are read at p2 + 0.4 ns over the full range. The worst error covers both reads and every pair of levels.

| Corner | Gain, first cut | Worst error, first cut | Gain now | Worst error now | Common-mode pedestal, first cut | Now |
|---|---|---|---|---|---|---|
| tt | 0.957 | 4.56% | 1.0005 | 0.07% | 38 mV | 43 mV |
| ss_cold | 0.971 | 3.14% | 1.0028 | 0.35% | 29 mV | 33 mV |
| ff_hot | 0.944 | 6.06% | 0.9969 | 0.44% | 48 mV | 54 mV |

THD from th_thd went from -68.5 to -74.2 dBc at tt, from -62.0 to -66.7 dBc at ss_cold, and from -66.3 to -62.5 dBc at ff_hot. The ff_hot figure is set by the fine read, which comes 2.1 ns after the coarse one.

The track time constant, fitted to a 10 mV step during track from an ideal source, is 22 ps at tt and 28 ps to 31 ps at ss_cold (28 ps to 32 ps before), the higher value at the top of the range. A 1.84 pF boost capacitor gives 27 ps to 29 ps at ss_cold but raises the ff_hot gain error to 0.53%.

## Caveats

The dummies add to the common-mode pedestal, and at the bottom of the range at ff_hot the hold node now sits 38 mV below ground. The pedestal is the same in calibration, so the offset it causes in the slices is trimmed. It does move the signal lines 33 mV to 54 mV below the common mode of the reference followers. The cancellation is a ratio of like devices, so it follows the corners, but the remaining spread from ss_cold to ff_hot is about 0.7% of gain.

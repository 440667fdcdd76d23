# Offset sweep of the fine slice

The fine slice is trimmed at zero input in the calibration state and then compares the held signal against a pair of ladder taps. slice_offset measures one slice behind its reference MUX, its tap followers and two signal followers. It finds the clocked trip points at -2, 0, 16, 17 and 33 LSB before the trim (raw error) and after it (residual error), and the trim DAC step from static trip points at codes 0, 31, 32 and 63. CI runs it with 8 mismatch samples a corner. The sweep below takes 30 samples a corner, which is enough to set the raw offset against the trim range and to estimate the gain error between the signal path and the reference path.

## Running it

`make offset-sweep` runs the bench and then the summary script. `JOBS` sets the cores that signoff may use (2 unless given):

    signoff sim signoff/ancsub.toml slice_offset --corner tt,ss_cold,ff_hot --samples 30 -j 2 --out build/offset_sweep
    python3 scripts/offset_sweep.py build/offset_sweep/spec/slice_offset

The figures below come from that command on the design of commit 7116cd7, simulated as a schematic (no layout exists), in run build/offset_sweep. Samples are signoff's fixed seeds 1 to 30, so samples 1 to 8 are the draws that CI takes. The 89 runs that finished took 77 CPU-minutes of ngspice on one thread each, and the sweep took 40 minutes of wall time on 2 cores beside other simulations.

ff_hot sample 25 gave no figures. Its transient stopped with "Timestep too small" at node ibias (step 6.25e-23 s, 3.84 ns into the third clocked decision of the raw search at -2 LSB). signoff sim therefore exited with an error and make stopped before the script, and the script also refuses the whole folder, because that sample's log has no raw_error_0_mv. The ff_hot row below is the same script run over a copy of the other 29 logs. The collapse was not looked into further.

## Gain error

The bench sets a threshold by moving the voltages of one tap pair, which reach the slice through the same two tap followers at every threshold, and the taps are ideal sources. The constant offset of those followers therefore drops out of the change of the residual from 0 LSB to 33 LSB. What is left is the gain of the signal path (signal followers, signal pair, its degeneration resistors and half tails) against that of the reference path (tap followers, MUX, reference pair), plus the share of the trimmed offset that returns at large inputs (doc/notes/slice-threshold-error.md).

The script takes the gain error of a run as the residual at 33 LSB less the residual at 0 LSB, divided by the threshold of 412.5 mV (33 LSB of 12.5 mV). It is positive when the reference path has the higher gain. For example, residuals of 0 mV at 0 LSB and +1.2375 mV at 33 LSB give +0.3 %. The bisection resolves each residual to 0.125 mV, which is 0.03 % of gain error in one run. The rms is taken about zero, so a systematic part counts as well, and the 3-sigma value is three times the rms.

## Results

Run build/offset_sweep, schematic:

| Corner | Runs | Raw error at 0 LSB, rms | Worst raw offset | Worst residual | Trim step, mean (least) | Trim range over the rms | Railed trims | Gain error, rms | Gain error, 3 sigma |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 12.81 mV | +23.50 mV | +4.44 mV | 1.154 mV (1.037 mV) | 2.6 sigma | 0 | 0.234 % | 0.703 % |
| ss_cold | 30 | 11.65 mV | +27.92 mV | +4.31 mV | 0.923 mV (0.803 mV) | 2.2 sigma | 0 | 0.242 % | 0.725 % |
| ff_hot | 29 | 14.29 mV | -30.80 mV | +4.19 mV | 1.307 mV (1.198 mV) | 2.7 sigma | 0 | 0.301 % | 0.904 % |

The trim range is 32 of the least steps over the rms raw error at 0 LSB. The worst raw offset and the worst residual are the largest errors of any threshold. The worst raw offsets are samples 27 (tt and ss_cold) and 29 (ff_hot), the worst residuals sample 10 at every corner, and the least step sample 21.

| Target | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| Raw error at 0 LSB, rms | at most 8 mV | 12.81 mV | 11.65 mV | 14.29 mV | no |
| Trim range over that rms | at least 4 sigma | 2.6 | 2.2 | 2.7 | no |
| Signal-to-reference gain error, 3 sigma | at most 0.3 % | 0.703 % | 0.725 % | 0.904 % | no |

None of the three targets is met at any corner. With 30 samples the rms is known to about 13 %, and the lower end of its 95 % confidence interval is 0.80 times the figure. That still leaves 9.3 mV of raw error at ss_cold and 0.56 % of gain error at tt, so each miss holds.

## Raw offset and trim range

Samples 1 to 8 reproduce the 8.43 mV, 7.93 mV and 8.28 mV rms of CI and of doc/notes/slice-threshold-error.md at tt, ss_cold and ff_hot. The other 22 samples are larger, and over 30 the rms is 11.7 mV to 14.3 mV with means within 1.2 mV of zero. No trim railed, but ss_cold sample 27 (+26.98 mV at 0 LSB) ended at code 1 and ss_cold sample 14 and ff_hot sample 29 at code 55. With a range of 2.2 sigma up to 2.8 % of the slices fall outside it at ss_cold, and a converter has 20 fine slices. The trim range would need 1.8 times the step at ss_cold, or the raw offset would need 0.55 times its rms, to reach 4 sigma.

## Gain error

The means are +0.044 %, +0.100 % and +0.008 % (tt, ss_cold, ff_hot), so the gain error is mostly random. Its correlation with the raw error at 0 LSB is 0.37, 0.27 and 0.64, because a part of the trimmed offset returns at 33 LSB (2.7 %, 2.1 % and 5.5 % of the raw error at 0 LSB from a straight-line fit). With that part taken out the gain error is still 0.214 %, 0.212 % and 0.232 % rms, or 0.64 % to 0.70 % at 3 sigma, more than twice the budget of 0.3 %. The followers, degeneration resistors and tail currents together would need their mismatch cut by a factor of about 2.2, which by area scaling is about five times their area. The attribution in doc/notes/slice-threshold-error.md, taken before the stage-1 loads changed, put the half tails first and the degeneration resistors next. It has not been repeated on this design.

## Residual

Within ±3.125 mV were 28 of 30 runs at tt, 27 of 30 at ss_cold and 27 of 29 at ff_hot, and within ±2.5 mV 27, 25 and 22. Samples 10 and 19 miss at every corner. Sample 10 already lies 2.6 mV to 3.1 mV above zero at 0 LSB, where the centred search leaves at most about 0.6 of a step (doc/notes/slice-trim-centring.md), and grows to +4.2 mV to +4.4 mV at 33 LSB. The gap at 0 LSB has the size of the tap follower difference that calibration at VRCM does not see (tap_follower_offset in signoff/pending), but it was not isolated by a separate run. The 8 samples of CI do not contain either sample.

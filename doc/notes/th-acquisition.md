# Track-and-hold acquisition with the converter's clocks

At ss_cold the whole converter over-read the magnitude by up to 2 LSB on either side of 16 LSB and at the top of the upper sub-range (adc bench without mismatch: 2 LSB and 6 missing codes, both with trapezoidal and with gear steps). A hand run of the bench's deck with the internal nodes saved showed that the levels were already wrong in the hold nodes. For +15.5 LSB after -31.5 LSB the held difference settled at 213.6 mV against 193.75 mV at the source, and every held value was off by about 3.5 % of the step from the sample before, in the direction of that step.

## Cause

The T/H tracked for only 0.76 ns at ss_cold (p1t high, 50 % to 50 %), against 0.91 ns at tt and 0.96 ns at ff_hot. The rising signal line is pulled up by the follower's current source alone, about 0.5 V/ns into roughly 1 pF (the follower's own gate-source and junction capacitance, the three coarse slices' pairs, the swap and wire). After a full-scale step it was still 111 mV short of its final level when the switch opened. The line then kept rising, and through the follower's gate-source capacitance it pulled the floating hold node with it, about 0.19 of its remaining move (holdp +20 mV on top of the pedestal, holdn pulled down with the falling line). The fine lines and the references take the same follower gain, so the whole error reached the fine decision.

The front_gain bench did not show it, because it drives the T/H with an ideal p1 of 1.2 ns.

## The bench

benches/th_acquisition runs the converter's clock generator, T/H, signal followers, coarse bank with its MUXes and tap followers, swap enable and swap, with the fine slices' line loads, from a 50 Ω source. The input steps through 13 levels (full scale of both signs, steps across 16 LSB, small inputs after large ones and one full-scale reversal) in the hold phase, and the bench reads the held difference 3.3 ns after each sampling instant, where the fine reset ends, against the source at the instant. It prints the worst error as `held_error_mv`, held to a quarter LSB (3.125 mV) by the row th_acquisition. Run it with `signoff sim signoff/ancsub.toml th_acquisition --corner X`.

## Attempts

All figures are worst held errors against the source over the same 13 levels, from the schematic, in hand runs of the same deck as the bench (the first row and the attempts) or the bench itself (the last row).

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| Clock generator as it was (p1t 0.91, 0.76, 0.96 ns) | 5.51 mV | 21.27 mV (1.70 LSB) | 1.26 mV |
| Equalizer across linep and linen for about 0.1 ns at the start of tracking, so that the rising line starts from the middle | | 17.35 mV | |
| The same, pulse about twice as long | | worse than without (measured against the input pin) | |
| 0.5 pF from each hold node to the other side's line, to cancel the gate-source coupling | 6.83 mV | 31.80 mV | 2.20 mV |
| Ideal p1t rising 0.25 ns earlier, the rest unchanged | | 14.01 mV | |
| Ideal p1t rising 0.45 ns earlier | | 7.55 mV | |
| p1 without the gap after p4 (design/clockgen.sp now) | 0.94 mV | 6.88 mV | 1.58 mV |

The cross-coupled capacitors load the 50 Ω source and the opposite line, so the input pin itself settled worse and the error changed sign. The equalizer shortens the rise but takes tracking time. Only more tracking time helped.

## Fix

p1 now rises on bb and not on bbd, so the gap between p4 and p1 (0.27 ns at ss_cold) goes to tracking: p1t is high for 1.14 ns, 1.06 ns and 1.15 ns at tt, ss_cold and ff_hot. p4 drives nothing outside the clock generator, and swen still falls with p1, so the swap now opens as early as the T/H starts tracking. The fine latches still have to resolve while the next sample tracks, so the swap's equalizer no longer ties the fine lines at the start of p1 but only once p1 has fallen, before swen rises again (design/swap.sp has p1 as a new pin). fine_window at ss_cold then gave 0 wrong decisions, with the equalizer 1.45 ns after ckf against 0.78 ns for the latch to resolve ±1 mV (0.81 ns with the earlier equalizer, 0.03 ns of margin).

## Pedestal

The switches' turn-off also lowered both hold nodes by 43 mV, 32 mV and 54 mV at tt, ss_cold and ff_hot (th_acquisition's deck, common mode of the held pair against the source's 0.21 V). Conversion therefore ran the signal pairs 30 mV to 50 mV below the reference pairs and below the common mode of calibration, where the hold nodes are tied to VRCM. The T/H now kicks both hold nodes back up once the switches are off, with a delayed inverse of p1t (three inverters) through 66 fF of MIM on each node. That leaves -1 mV, +4 mV and -9 mV. A 50 fF trial left -11 mV, -6 mV and -17 mV, and 66 fF is the value that nulls the three corners best together, because the pedestal grows faster from ss_cold to ff_hot than the supply that sets the kick. The held error of th_acquisition went from 0.94 mV, 6.88 mV and 1.58 mV to 1.47 mV, 5.13 mV and 0.24 mV, and cal_hold and hold_thd stay met (0.136 mV and -64.1 dBc at ss_cold). The fine trims of the adc bench without mismatch did not move (35 at ss_cold with and without it), so the gap to the coarse trims (coarse_cal_offset) has another cause.

## What is still open

The full-scale reversal (-31.5 LSB to +31.5 LSB) still leaves 5.13 mV at ss_cold (6.88 mV before the pedestal compensation), and steps of 0.57 V to 0.59 V left 2 mV to 3.3 mV, so th_acquisition is met at tt and ff_hot but not at ss_cold. The staircase steps by at most 0.59 V. The next levers are a faster rising line (follower current during tracking, within the power limit) and less line capacitance.

# Start-up from 0 V

The startup bench ramps VDDA and VDDD from 0 V to full supply over 20 ns, with CLK4X running from the start and the hold nodes at 0 V. It contains the clock generator, the T/H, both signal followers with 0.5 pF each as an estimate of the slices, and the bias cell fed with 20 µA. The input is 0.235 V and 0.185 V through 50 Ω. The operating point at 0 V is trivial, so the TSPC counter needs no `.ic` and comes up counting in whatever state the ramp leaves it.

The bench counts phase errors in six sample periods after the ramp: every phase must cross half the supply upwards exactly once in each period, and no two phases may be above half the supply together. For the hold nodes it reads both at each sampling instant (p1 falling through 90 % of the supply) and reports the periods from the end of the ramp to the first instant after which both stay within 5 mV of their inputs.

| Figure (signoff sim signoff/ancsub.toml startup) | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup_phase_errors | 0 | 0 | 0 |
| hold_settle_periods | 0.64 | 0.44 | 0.11 |
| hold_pedestal_mv | 35.3 | 24.3 | 46.3 |

The hold nodes reach their inputs within the first track phase after the ramp at every corner. To see that the checks can fail, we ran the ss_cold deck by hand with a fault added: a 300 Ω resistor from p2 to p3 gave 6 phase errors, and 1 kΩ from holdp to ground gave 99 periods (never settled).

## Failures met

- The first version required the hold nodes to stay within 5 mV of their inputs at every time point after the ramp. It never passed, because every sampling edge drops both hold nodes by 24 mV to 46 mV (charge injection and clock feedthrough of the sampling switches). This is a steady common-mode pedestal, not a start-up error, so the settling is now read at the sampling instants and the pedestal is printed on its own as hold_pedestal_mv (1 ns after the last sampling edge). The pedestal moves the followers' common mode away from that of the reference followers, which stage 1 of the slices must absorb.

## Rounding of the phase count

The first CI pass failed the startup_phases row at ff_hot with 2.7e-15 errors. The bench counted rising edges as the mean of a 0/1 vector times its length, which is a whole number only up to rounding. Each count is now rounded to the nearest integer before it is compared with 1, and the same deck at ff_hot gives 0 (`signoff sim signoff/ancsub.toml startup --corner ff_hot --samples 0`).

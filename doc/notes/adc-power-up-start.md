# Whole-converter runs start from a supply ramp

The first complete CI run of the adc bench lost two of its seven runs. At ss_cold with mismatch seed 2 the operating point did not converge: dynamic gmin stepping, true gmin stepping and source stepping all failed, and so did ngspice's transient fallback. Raising itl1 to 500 or starting with spice3 gmin stepping did not help in hand runs of the same deck. At tt with seed 2 the run stopped at 144 ns with "timestep too small" under trapezoidal integration.

A converter with 23 latches, a dynamic counter and four bootstrap circuits has many nodes without a well-defined DC state, so the operating point is the wrong place to start. The adc bench now starts with `uic` from 0 V, ramps VDDA, VDDD and the bias source up in the first nanosecond, and holds the clock low until 2.8 ns. The counter's two state nodes start at 0 through `.ic`, so the phases still come in the expected order, and the bench checks every sampling instant against it. The startup bench shows the same power-up at every corner. The seed-2 deck at ss_cold then ran without trouble (8 ns by hand, 7 s of CPU a nanosecond). The bench also went back to gear integration, the project's default, because the trapezoidal failure came mid-run where a rerun would cost an hour.

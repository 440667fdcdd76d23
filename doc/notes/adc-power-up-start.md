# Whole-converter runs: operating point and start-up

The whole-converter bench (benches/adc/run.py) has not yet completed a run, and it is kept out of the sign-off configuration until it does. These are the failures met so far, all schematic, in the runs of the first complete CI pass and in hand runs of the same decks.

| Start | What happened |
|---|---|
| Operating point, trapezoidal steps | At ss_cold, mismatch seed 2, the operating point did not converge: dynamic and true gmin stepping, source stepping and ngspice's transient fallback all failed. At tt, seed 2, the run stopped at 144 ns with "timestep too small". |
| Operating point, gear, by hand | The ss_cold seed-2 deck still failed: itl1 = 500, spice3 gmin stepping and a .nodeset on vbn and vbp did not help. |
| `uic` from 0 V with a supply ramp, gear | At tt the run stopped at 170 ns with "timestep too small". Before that the trim search railed every code (0 for the coarse slices, 63 for the fine ones), because the converter was never biased (below). |
| `uic` with `.ic` on the bias nodes | The bias nodes fell to a few tens of mV within 1 ns. |
| Operating point with `.ic` on vbn and vbp (and, in a second deck, on the 23 latch outputs), no `uic`, by hand | ss_cold seed 2: gmin stepping still failed, and source stepping had not finished after about 10 minutes, when the runs were stopped. |

The bias lines explain the `uic` runs. vbn carries the gates of every tail in 23 slices, about 40 pF, and it is charged through the 20 µA reference, while each trim DAC's local reference is a diode of 0.8 µA on the gates of its 64 long units. From 0 V these need microseconds, longer than the whole run, so the followers sat at about 0.2 V above their inputs instead of 0.43 V and the slices had almost no tail current. An `.ic` on those nodes does not help, because under `uic` the PSP instances start with no gate charge, and the node shares its charge with them at the first step.

The bench now starts from the operating point again (gear, reltol 1e-3, trtol 7). What is left to do is a start that is both converged and biased at every corner and sample. Holding more nodes by `.ic` during the operating point (the bootstrap and swap nodes, the StrongARM internals) is one way to try. Another is a bias chain with a start-up current that charges its lines in nanoseconds, which a real power-up would also want, so that a `uic` start becomes biased within a few periods.

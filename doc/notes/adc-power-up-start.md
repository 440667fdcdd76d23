# Whole-converter runs: operating point and start-up

These are the failures met in starting the whole-converter bench (benches/adc/run.py), all schematic, in the runs of the first complete CI pass and in hand runs of the same decks. The last section gives the start that works now.

| Start | What happened |
|---|---|
| Operating point, trapezoidal steps | At ss_cold, mismatch seed 2, the operating point did not converge: dynamic and true gmin stepping, source stepping and ngspice's transient fallback all failed. At tt, seed 2, the run stopped at 144 ns with "timestep too small". |
| Operating point, gear, by hand | The ss_cold seed-2 deck still failed: itl1 = 500, spice3 gmin stepping and a .nodeset on vbn and vbp did not help. |
| `uic` from 0 V with a supply ramp, gear | At tt the run stopped at 170 ns with "timestep too small". Before that the trim search railed every code (0 for the coarse slices, 63 for the fine ones), because the converter was never biased (below). |
| `uic` with `.ic` on the bias nodes | The bias nodes fell to a few tens of mV within 1 ns. |
| Operating point with `.ic` on vbn and vbp (and, in a second deck, on the 23 latch outputs), no `uic`, by hand | ss_cold seed 2: gmin stepping still failed, and source stepping had not finished after about 10 minutes, when the runs were stopped. |

The bias lines explain the `uic` runs. vbn carries the gates of every tail in 23 slices, about 40 pF, and it is charged through the 20 µA reference, while each trim DAC's local reference is a diode of 0.8 µA on the gates of its 64 long units. From 0 V these need microseconds, longer than the whole run, so the followers sat at about 0.2 V above their inputs instead of 0.43 V and the slices had almost no tail current. An `.ic` on those nodes does not help, because under `uic` the PSP instances start with no gate charge, and the node shares its charge with them at the first step.

The bench starts from the operating point (gear, reltol 7e-4, trtol 7, KLU). A bias chain with a start-up current that charges its lines in nanoseconds, which a real power-up would also want, would make a `uic` start possible, but is not built.

## The start that works now

With KLU, the operating point of the present deck converges at tt when two more things are set. The clock generator's two negative-edge flip-flops (ckf's and the fine reset's) get `.ic` values that match the counter's state 00, next to the counter's own. And the bench asserts reset only 0.5 ns into the transient, so at the operating point the logic's outputs are still unknown, which the dac_bridges put at 0 (`out_undef=0`). The operating point is then found with CAL low and every trim at code 0, as in the hand decks that converged, and the search starts after reset as before.

Without these, the transient's operating point failed at tt (gmin and source stepping, then the transient fallback), while a plain `op` of the same deck converged, and so did the hand deck with CAL low. A hand deck with CAL held high failed. One whole run of the bench at tt then completed in 2250 s of CPU (schematic). The other corners and samples have not been run by hand.

# CPU time of the whole-converter transient

A first probe of the converter (clock phases from ideal sources, all slices on transistors, about 3400 PSP devices) took 0.37 s a time step with the default solver, and 43 ms of it went into loading the device equations at each Newton iteration. KLU cut the factor and solve time to a few percent of the total but left the load time, so the device count and the number of time steps decide the run time.

| Options (6 ns of the probe) | Accepted steps | Transient CPU (s) |
|---|---|---|
| reltol 1e-4, tstep 20 ps | 517 | 100 |
| reltol 1e-3, tstep 20 ps | 367 | 59 |
| reltol 1e-3, tstep 20 ps, trtol 20 | 362 | 45 |
| reltol 1e-3, tstep 100 ps | 232 | 44 |
| reltol 1e-4, tstep 100 ps | 490 | 85 |

The step count is set by the edges and the latches, not by trtol. ngspice caps the step at tstep, so the adc deck asks for 100 ps and lets the error control take smaller ones at the edges. It also runs at reltol 1e-3, because every staircase level lies half an LSB (6 mV) from its thresholds. The slice benches, which resolve trip points to 0.1 mV, keep the project's 1e-4.

At those settings one 5 ns period costs about 37 s, so the roughly 90 periods of a run would take close to an hour with 3400 devices. The shared MUX select driver and a trim DAC of one device a bit remove about a third of the devices.

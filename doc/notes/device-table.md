# sg13_lv device table

Made by scripts/device_table.py (ngspice DC sweeps of one 10 µm wide device at each length, schematic level). The table sets the lengths of the input pairs, followers and current sources.

W = 10 um, |VDS| = 0.6 V. Vth is |VGS| at 100 nA per square; V1u is |VGS| at 1 uA per square.

| device | corner | L (um) | Vth (V) | gm/ID at Vth (1/V) | V1u (V) | gm/ID at V1u (1/V) |
|---|---|---|---|---|---|---|
| nmos | tt 27 C | 0.13 | 0.360 | 24.6 | 0.480 | 14.2 |
| nmos | tt 27 C | 0.2 | 0.282 | 26.6 | 0.391 | 15.8 |
| nmos | tt 27 C | 0.3 | 0.234 | 27.7 | 0.337 | 16.9 |
| nmos | tt 27 C | 0.5 | 0.197 | 28.4 | 0.296 | 17.7 |
| nmos | tt 27 C | 0.8 | 0.175 | 28.7 | 0.273 | 18.1 |
| nmos | tt 27 C | 1 | 0.167 | 28.8 | 0.264 | 18.3 |
| nmos | tt 27 C | 1.5 | 0.155 | 29.0 | 0.252 | 18.4 |
| nmos | tt 27 C | 2 | 0.148 | 29.0 | 0.244 | 18.5 |
| pmos | tt 27 C | 0.13 | 0.404 | 22.2 | 0.547 | 11.2 |
| pmos | tt 27 C | 0.2 | 0.395 | 22.3 | 0.542 | 10.7 |
| pmos | tt 27 C | 0.3 | 0.382 | 22.8 | 0.527 | 10.8 |
| pmos | tt 27 C | 0.5 | 0.369 | 23.4 | 0.510 | 11.1 |
| pmos | tt 27 C | 0.8 | 0.361 | 23.6 | 0.500 | 11.2 |
| pmos | tt 27 C | 1 | 0.358 | 23.6 | 0.497 | 11.2 |
| pmos | tt 27 C | 1.5 | 0.354 | 23.7 | 0.493 | 11.3 |
| pmos | tt 27 C | 2 | 0.352 | 23.6 | 0.492 | 11.3 |
| nmos | ss -40 C | 0.13 | 0.468 | 30.4 | 0.573 | 15.8 |
| nmos | ss -40 C | 0.2 | 0.393 | 33.6 | 0.485 | 18.2 |
| nmos | ss -40 C | 0.3 | 0.344 | 35.2 | 0.428 | 20.1 |
| nmos | ss -40 C | 0.5 | 0.304 | 36.2 | 0.383 | 21.5 |
| nmos | ss -40 C | 0.8 | 0.278 | 36.7 | 0.356 | 22.3 |
| nmos | ss -40 C | 1 | 0.269 | 36.8 | 0.346 | 22.5 |
| nmos | ss -40 C | 1.5 | 0.254 | 37.0 | 0.330 | 22.8 |
| nmos | ss -40 C | 2 | 0.245 | 37.0 | 0.321 | 23.0 |
| pmos | ss -40 C | 0.13 | 0.523 | 27.9 | 0.646 | 12.4 |
| pmos | ss -40 C | 0.2 | 0.488 | 27.6 | 0.615 | 11.9 |
| pmos | ss -40 C | 0.3 | 0.469 | 28.1 | 0.593 | 12.2 |
| pmos | ss -40 C | 0.5 | 0.453 | 28.7 | 0.574 | 12.6 |
| pmos | ss -40 C | 0.8 | 0.445 | 28.9 | 0.564 | 12.9 |
| pmos | ss -40 C | 1 | 0.442 | 29.0 | 0.561 | 12.9 |
| pmos | ss -40 C | 1.5 | 0.439 | 28.9 | 0.557 | 13.0 |
| pmos | ss -40 C | 2 | 0.437 | 28.9 | 0.555 | 13.0 |
| nmos | ff 85 C | 0.13 | 0.255 | 21.4 | 0.387 | 13.2 |
| nmos | ff 85 C | 0.2 | 0.176 | 22.7 | 0.300 | 14.2 |
| nmos | ff 85 C | 0.3 | 0.130 | 23.4 | 0.250 | 14.8 |
| nmos | ff 85 C | 0.5 | 0.096 | 23.9 | 0.213 | 15.2 |
| nmos | ff 85 C | 0.8 | 0.078 | 24.1 | 0.193 | 15.4 |
| nmos | ff 85 C | 1 | 0.071 | 24.2 | 0.186 | 15.5 |
| nmos | ff 85 C | 1.5 | 0.062 | 24.3 | 0.176 | 15.6 |
| nmos | ff 85 C | 2 | 0.056 | 24.3 | 0.171 | 15.6 |
| pmos | ff 85 C | 0.13 | 0.284 | 18.8 | 0.444 | 10.5 |
| pmos | ff 85 C | 0.2 | 0.295 | 19.2 | 0.459 | 9.9 |
| pmos | ff 85 C | 0.3 | 0.288 | 19.7 | 0.449 | 10.0 |
| pmos | ff 85 C | 0.5 | 0.277 | 20.2 | 0.435 | 10.1 |
| pmos | ff 85 C | 0.8 | 0.269 | 20.4 | 0.425 | 10.2 |
| pmos | ff 85 C | 1 | 0.266 | 20.4 | 0.422 | 10.2 |
| pmos | ff 85 C | 1.5 | 0.263 | 20.5 | 0.419 | 10.2 |
| pmos | ff 85 C | 2 | 0.261 | 20.5 | 0.417 | 10.2 |

## What we take from it

NMOS threshold falls by 0.2 V from 0.13 µm to 1 µm and then flattens, while gm/ID in weak inversion is within 2% of its long-channel value from 0.5 µm on. The stage-1 input pairs therefore use l = 0.5 µm to 1 µm at well under 1 µA per square. At ss_cold their VGS stays near 0.35 V to 0.4 V, which leaves the 0.45 V of the headroom budget with margin.

PMOS thresholds change little with length (0.52 V to 0.44 V at ss_cold). The follower's |VGS| must stay at or below about 0.57 V at ss_cold, so that the follower output at the top of the signal range (0.41 V + |VGS|) stays 0.1 V under the 1.08 V supply. That asks for a density under about 1 µA per square at ss_cold, which a short, wide device (l = 0.13 µm to 0.2 µm) reaches with the least gate capacitance on the hold node.

# Wide PMOS fingers and the follower's m parameter

The first follower sweep gave a higher |VGS| for a wider input device, which cannot be right. A DC run of single-finger sg13_lv_pmos devices at |VGS| = |VDS| = 0.5 V (tt) showed why. The current per micrometre is flat up to 12 µm a finger and then collapses.

| Finger width (l = 0.2 µm) | 8 µm | 12 µm | 16 µm | 24 µm | 32 µm |
|---|---|---|---|---|---|
| Current per µm | 2.96 µA | 2.94 µA | 2.57 µA | 0.52 µA | 0.11 µA |

At l = 1 µm it drops in the same way above 12 µm. Splitting the same width with `ng` (or `m`) gives the expected current. We therefore keep every PMOS finger at 8 µm or less, and the follower scales its finger count (`ng`) with m. sg13_lv_nmos does not collapse, but its current per micrometre still rises with finger width (by 2.5x from 1 µm to 32 µm at l = 0.2 µm), so matched NMOS devices need equal finger widths as well.

A second failure came from the parameter name. The follower's `m` was used directly in the width expressions of the kit's devices, and ngspice evaluated it as the kit subcircuit's own `m` (default 1), so every follower drew 30 µA whatever m was. The follower now copies m into a local `.param units` and uses that. An `.op` with m=1, m=16 and the default then drew 30 µA, 480 µA and 480 µA.

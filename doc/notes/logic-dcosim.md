# d_cosim with Icarus

The encoder and the bench-side trim search run inside the ngspice transients through `d_cosim` with `simulation="ivlng"`. `make` compiles them with `iverilog -g2012` into build/encoder.vvp and build/trim_search.vvp, which the decks load with `sim_args=["build/NAME.vvp"]` (a path from the run folder, for example through $ROOT).

## Bit order

ivlng walks the ports of the top module in declaration order and hands out the nodes of the instance's first bracket to the inputs and those of the second bracket to the outputs. Within a vector the leftmost declared bit comes first, so every vector here is declared counting upwards (`[0:24]`), and node number i of a bracket is bit i.

| Block | First bracket (inputs) | Second bracket (outputs) |
|---|---|---|
| encoder_cosim | c0 c1 c2 f0 … f19 ckd rst_n | code0 … code5 (code0 is the LSB) |
| trim_search | c0 c1 c2 f0 … f19 ckd rst_n | cal, trim_c0 bits 0…5, trim_c1, trim_c2, trim_f0 … trim_f19 (6 bits each, bit 0 first), done |

The trim outputs therefore follow the top level's trim pins node for node. A deck drives rst_n low for at least two sample periods and then high, because an undriven input reads 0 and would hold the block in reset.

## Bridges and delays

The bridges and `d_cosim` itself default to 1 ns delays, which shift every edge by a fifth of a sample period. Each one gets its own small delay:

```
.model tologic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model encoder d_cosim simulation="ivlng" sim_args=["build/encoder.vvp"] delay=10p
.model toanalog dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
```

`dac_bridge` takes `t_rise` and `t_fall` (ramp times), not `rise_delay`. A wrong parameter name is only a warning ("MIF: unrecognized parameter"), so the log must be read.

## 32-bit ports

An output vector of 40 bits stayed at 0 in ngspice while the Icarus model changed it, and the same test with 32 bits worked. ivlng keeps one 32-bit word a port, so no port may be wider than 32 bits. This is why trim_search has 25 separate output ports instead of one 140-bit vector. Its instance line still has one bracket of inputs and one of outputs.

## Tests

tests/test_encoder.py compares the encoder with a Python reference in Icarus (464 records, bubbles and coarse errors included) and runs four conversions through a real `d_cosim` transient, which checks the bit order above. tests/test_trim_search.py runs the search against 23 behavioural slices with offsets of both signs. A sample whose trim changed at its own CKD edge reads at random in that model, so judging a bit one period early is caught.

The search keeps a bit when the slice reads 1, so it settles on the highest code whose trip point is still below zero. The residual after the search lies between -1 and 0 trim steps, not within half a step. A code nearer than that would need the trim DAC's zero moved by half a step.

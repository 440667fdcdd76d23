# One Icarus co-simulation per ngspice run

The first whole-converter deck had two d_cosim instances with `simulation="ivlng"`, one for the controller's encoder and one for the bench's trim search. ngspice loaded the first, then warned "mismatched XSPICE/co-simulator input counts: 25/0" for the second and crashed with a segmentation fault after the operating point. ivlng runs a single Icarus simulation in one ngspice process, so the second instance got no ports.

The fix is benches/adc_logic.sv, a co-simulation top that holds the encoder (rtl/encoder_cosim.sv around rtl/encoder.sv) and the trim search side by side on the same input vector. Each keeps its own ports and sources, and the deck has one d_cosim instance. The same deck without the encoder ran to the end, which is how the cause was found.

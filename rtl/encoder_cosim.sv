`timescale 1ps/1ps

// The encoder with one input and one output vector for ngspice d_cosim.
// d_cosim connects the nodes of its first bracket to in_bits[0], in_bits[1], ...
// and those of its second bracket to out_bits[0], out_bits[1], ..., which is
// why both vectors count upwards. A port must not exceed 32 bits in ivlng.
//
//   in_bits[0:2]   c[0:2]
//   in_bits[3:22]  f[0:19]
//   in_bits[23]    ckd
//   in_bits[24]    rst_n (active low, the deck must drive it)
//   out_bits[0:5]  code[0:5], bit 0 is the LSB
module encoder_cosim (
    input  logic [0:24] in_bits,
    output logic [0:5]  out_bits
);

  logic [2:0]  c;
  logic [19:0] f;
  logic [5:0]  code;

  always_comb begin
    for (int k = 0; k < 3; k++) c[k] = in_bits[k];
    for (int k = 0; k < 20; k++) f[k] = in_bits[3 + k];
    for (int k = 0; k < 6; k++) out_bits[k] = code[k];
  end

  encoder core (
      .ckd  (in_bits[23]),
      .rst_n(in_bits[24]),
      .c    (c),
      .f    (f),
      .code (code)
  );

endmodule

`timescale 1ps/1ps

// Logic of the whole-converter bench: the controller's encoder and the bench's
// trim search side by side. ivlng runs one Icarus simulation in an ngspice
// process, so both share one d_cosim instance and its input vector.
//
//   in_bits[0:2]   c[0:2]       in_bits[3:22]  f[0:19]
//   in_bits[23]    ckd          in_bits[24]    rst_n (active low)
//   outputs        cal, trim_c0[0:5] ... trim_f19[0:5], done, code[0:5]
module adc_logic (
    input  logic [0:24] in_bits,
    output logic        cal,
    output logic [0:5]  trim_c0,
    output logic [0:5]  trim_c1,
    output logic [0:5]  trim_c2,
    output logic [0:5]  trim_f0,
    output logic [0:5]  trim_f1,
    output logic [0:5]  trim_f2,
    output logic [0:5]  trim_f3,
    output logic [0:5]  trim_f4,
    output logic [0:5]  trim_f5,
    output logic [0:5]  trim_f6,
    output logic [0:5]  trim_f7,
    output logic [0:5]  trim_f8,
    output logic [0:5]  trim_f9,
    output logic [0:5]  trim_f10,
    output logic [0:5]  trim_f11,
    output logic [0:5]  trim_f12,
    output logic [0:5]  trim_f13,
    output logic [0:5]  trim_f14,
    output logic [0:5]  trim_f15,
    output logic [0:5]  trim_f16,
    output logic [0:5]  trim_f17,
    output logic [0:5]  trim_f18,
    output logic [0:5]  trim_f19,
    output logic        done,
    output logic [0:5]  code
);

  trim_search search (.*);

  encoder_cosim encoder (
      .in_bits (in_bits),
      .out_bits(code)
  );

endmodule

`timescale 1ps/1ps

// Bench-side successive-approximation search of the 23 trim codes, for the
// transistor benches through ngspice d_cosim. After reset CAL is high and every
// code is 100000. Each bit is tried for three CKD periods and judged from the
// slice outputs registered at the CKD before: a slice that reads 1 at zero input
// trips too low, so it keeps the bit, since a higher code raises the trip point.
// After the LSB the final codes are applied, and one CKD later CAL falls and DONE
// rises.
//
// Bit order of the d_cosim vectors, each bracket counting upwards:
//   in_bits[0:2]   c[0:2]
//   in_bits[3:22]  f[0:19]
//   in_bits[23]    ckd
//   in_bits[24]    rst_n (active low, the deck must drive it)
//   outputs        cal, trim_c0[0:5], trim_c1[0:5], trim_c2[0:5],
//                  trim_f0[0:5] ... trim_f19[0:5], done
// Each trim bus lists bit 0 (LSB) first. The outputs are separate ports
// because ivlng carries at most 32 bits a port.
module trim_search #(
    parameter int PERIODS_PER_BIT = 3
) (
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
    output logic        done
);

  localparam int SLICES = 23;

  logic             ckd, rst_n;
  logic [SLICES-1:0] slice;
  logic [SLICES-1:0] slice_q;
  logic [5:0]       code [SLICES];
  logic [2:0]       position;
  logic [1:0]       period;
  logic             searching;

  assign ckd   = in_bits[23];
  assign rst_n = in_bits[24];

  always_comb begin
    for (int j = 0; j < SLICES; j++) slice[j] = in_bits[j];
  end

  always @(posedge ckd or negedge rst_n) begin
    if (!rst_n) begin
      for (int j = 0; j < SLICES; j++) code[j] <= 6'b100000;
      slice_q   <= '0;
      position  <= 3'd5;
      period    <= '0;
      searching <= 1'b1;
      cal       <= 1'b1;
      done      <= 1'b0;
    end else begin
      slice_q <= slice;

      if (searching) begin
        if (period != PERIODS_PER_BIT - 1) begin
          period <= period + 1'b1;
        end else begin
          // decide the current bit and try the next one
          if ($isunknown(slice_q))
            $display("trim_search: unknown slice output %b at %0t", slice_q, $time);
          for (int j = 0; j < SLICES; j++) begin
            if (slice_q[j] !== 1'b1) code[j][position] <= 1'b0;
            if (position != 0) code[j][position - 1] <= 1'b1;
          end
          period <= '0;
          if (position == 0) searching <= 1'b0;
          else position <= position - 1'b1;
        end
      end else if (cal) begin
        cal  <= 1'b0;
        done <= 1'b1;
        $write("trim_search done at %0t ps, codes", $time);
        for (int j = 0; j < SLICES; j++) $write(" %0d", code[j]);
        $write("\n");
      end
    end
  end

  always_comb begin
    for (int k = 0; k < 6; k++) begin
      trim_c0[k] = code[0][k];
      trim_c1[k] = code[1][k];
      trim_c2[k] = code[2][k];
      trim_f0[k] = code[3][k];
      trim_f1[k] = code[4][k];
      trim_f2[k] = code[5][k];
      trim_f3[k] = code[6][k];
      trim_f4[k] = code[7][k];
      trim_f5[k] = code[8][k];
      trim_f6[k] = code[9][k];
      trim_f7[k] = code[10][k];
      trim_f8[k] = code[11][k];
      trim_f9[k] = code[12][k];
      trim_f10[k] = code[13][k];
      trim_f11[k] = code[14][k];
      trim_f12[k] = code[15][k];
      trim_f13[k] = code[16][k];
      trim_f14[k] = code[17][k];
      trim_f15[k] = code[18][k];
      trim_f16[k] = code[19][k];
      trim_f17[k] = code[20][k];
      trim_f18[k] = code[21][k];
      trim_f19[k] = code[22][k];
    end
  end

endmodule

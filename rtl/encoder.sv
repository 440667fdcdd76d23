`timescale 1ps/1ps

// Output encoder of the Ancsub controller. The coarse code C and the fine
// thermometer F are registered on the rising edge of CKD, and each fine bit is
// replaced by the majority of itself and its two neighbours to remove bubbles.
// The count t of fine ones and the coarse sub-range b give the magnitude
// m = 16*b + t - 3, which is folded by the sign C[1] into a 6-bit offset-binary
// code and clipped to 0..63.
module encoder (
    input  logic        ckd,
    input  logic        rst_n,
    input  logic [2:0]  c,
    input  logic [19:0] f,
    output logic [5:0]  code
);

  logic [2:0]  c_q;
  logic [19:0] f_q;

  always_ff @(posedge ckd or negedge rst_n) begin
    if (!rst_n) begin
      c_q <= '0;
      f_q <= '0;
    end else begin
      c_q <= c;
      f_q <= f;
    end
  end

  // bubble removal
  // The thermometer is padded with a one below and a zero above, so the end
  // slices vote with a fixed neighbour.
  logic [21:0] padded;
  logic [19:0] fixed;

  assign padded = {1'b0, f_q, 1'b1};

  always_comb begin
    for (int k = 0; k < 20; k++) begin
      fixed[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2])
               | (padded[k] & padded[k+2]);
    end
  end

  // magnitude and sign
  logic [4:0]        ones;
  logic              upper;
  logic              positive;
  logic signed [7:0] magnitude;
  logic signed [7:0] folded;

  always_comb begin
    ones = '0;
    for (int k = 0; k < 20; k++) ones = ones + 5'(fixed[k]);
  end

  assign upper     = c_q[2] | ~c_q[0];
  assign positive  = c_q[1];
  assign magnitude = 8'sd16 * $signed({7'd0, upper}) + $signed({3'd0, ones}) - 8'sd3;
  assign folded    = positive ? 8'sd32 + magnitude : 8'sd31 - magnitude;

  assign code = (folded < 0) ? 6'd0 : (folded > 63) ? 6'd63 : folded[5:0];

endmodule

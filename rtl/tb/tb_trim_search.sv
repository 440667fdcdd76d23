`timescale 1ps/1ps

// Runs trim_search against 23 behavioural slices whose offsets, in trim steps,
// come from +offsets=FILE. A slice trips at offset + code - 32 and reads 1 at
// zero input when that is below zero. A sample whose trim changed at its own
// CKD edge reads at random, so a decision taken too early shows up. The codes
// found are printed for the caller to check.
module tb_trim_search #(
    parameter int PERIODS_PER_BIT = 3
);

  localparam int SLICES = 23;
  localparam int PERIOD = 5000;

  logic [0:24] in_bits;
  logic        cal, done;
  logic [0:5]  trim [SLICES];
  logic        ckd, rst_n;
  logic [SLICES-1:0] slice;

  trim_search #(.PERIODS_PER_BIT(PERIODS_PER_BIT)) dut (
      .in_bits(in_bits),
      .cal    (cal),
      .trim_c0(trim[0]),
      .trim_c1(trim[1]),
      .trim_c2(trim[2]),
      .trim_f0(trim[3]),
      .trim_f1(trim[4]),
      .trim_f2(trim[5]),
      .trim_f3(trim[6]),
      .trim_f4(trim[7]),
      .trim_f5(trim[8]),
      .trim_f6(trim[9]),
      .trim_f7(trim[10]),
      .trim_f8(trim[11]),
      .trim_f9(trim[12]),
      .trim_f10(trim[13]),
      .trim_f11(trim[14]),
      .trim_f12(trim[15]),
      .trim_f13(trim[16]),
      .trim_f14(trim[17]),
      .trim_f15(trim[18]),
      .trim_f16(trim[19]),
      .trim_f17(trim[20]),
      .trim_f18(trim[21]),
      .trim_f19(trim[22]),
      .done   (done)
  );

  always_comb begin
    for (int j = 0; j < SLICES; j++) in_bits[j] = slice[j];
    in_bits[23] = ckd;
    in_bits[24] = rst_n;
  end

  real    offset [SLICES];
  integer seed = 11;
  integer file, status, edges, errors;
  string  path;

  function automatic int code_of(int j);
    int value = 0;
    for (int k = 0; k < 6; k++) value += trim[j][k] << k;
    return value;
  endfunction

  // slice decisions, one a CKD period, valid from the middle of the period
  int previous [SLICES];
  always @(posedge ckd) begin
    for (int j = 0; j < SLICES; j++) previous[j] = code_of(j);
    #100;
    #(PERIOD / 2);
    for (int j = 0; j < SLICES; j++) begin
      if (code_of(j) != previous[j])
        slice[j] = $random(seed) & 1;
      else
        slice[j] = (offset[j] + code_of(j) - 32 < 0.0);
    end
  end

  initial begin
    errors = 0;
    edges  = 0;
    ckd    = 0;
    rst_n  = 0;
    slice  = '0;
    if (!$value$plusargs("offsets=%s", path)) $fatal(1, "no +offsets file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int j = 0; j < SLICES; j++) begin
      status = $fscanf(file, "%f", offset[j]);
      if (status != 1) $fatal(1, "offset file has fewer than %0d values", SLICES);
    end
    $fclose(file);

    // reset state
    #(2 * PERIOD);
    for (int j = 0; j < SLICES; j++)
      if (code_of(j) != 32) begin
        $display("FAIL slice %0d code %0d in reset", j, code_of(j));
        errors++;
      end
    if (cal !== 1'b1 || done !== 1'b0) begin
      $display("FAIL cal=%b done=%b in reset", cal, done);
      errors++;
    end
    #(PERIOD / 4) rst_n = 1;

    // search
    while (done !== 1'b1 && edges < 40) begin
      #(PERIOD / 2) ckd = 1;
      edges++;
      #(PERIOD / 2) ckd = 0;
      if (done !== 1'b1 && cal !== 1'b1) begin
        $display("FAIL cal fell before done");
        errors++;
      end
    end
    if (cal !== 1'b0) begin
      $display("FAIL cal still %b with done", cal);
      errors++;
    end
    $display("edges %0d", edges);

    // codes must stay put afterwards
    for (int j = 0; j < SLICES; j++) previous[j] = code_of(j);
    repeat (4) begin
      #(PERIOD / 2) ckd = 1;
      #(PERIOD / 2) ckd = 0;
    end
    for (int j = 0; j < SLICES; j++) begin
      if ($isunknown(trim[j]) || code_of(j) != previous[j]) begin
        $display("FAIL slice %0d code moved after done", j);
        errors++;
      end
      $display("code %0d %0d", j, code_of(j));
    end
    if (errors != 0) $fatal(1, "%0d errors", errors);
    $finish;
  end

endmodule

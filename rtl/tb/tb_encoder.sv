`timescale 1ps/1ps

// Drives encoder_cosim through its d_cosim vectors with the records of a vector
// file (+vectors=FILE, one "c f code" record a line in hex) and compares the code
// after each CKD edge.
module tb_encoder;

  logic [0:24] in_bits;
  logic [0:5]  out_bits;
  logic [5:0]  code;
  logic        ckd, rst_n;
  logic [2:0]  c;
  logic [19:0] f;

  encoder_cosim dut (.in_bits(in_bits), .out_bits(out_bits));

  always_comb begin
    for (int k = 0; k < 3; k++) in_bits[k] = c[k];
    for (int k = 0; k < 20; k++) in_bits[3 + k] = f[k];
    in_bits[23] = ckd;
    in_bits[24] = rst_n;
    for (int k = 0; k < 6; k++) code[k] = out_bits[k];
  end

  string  path;
  integer file, status, checked, failed;
  logic [2:0]  c_next;
  logic [19:0] f_next;
  logic [5:0]  expected;

  initial begin
    checked = 0;
    failed  = 0;
    ckd     = 0;
    rst_n   = 0;
    c       = 'x;
    f       = 'x;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    // reset state
    #1000;
    if ($isunknown(code)) begin
      $display("FAIL unknown code %b in reset", code);
      failed++;
    end
    rst_n = 1;

    // one record a CKD period
    while (!$feof(file)) begin
      status = $fscanf(file, "%h %h %h\n", c_next, f_next, expected);
      if (status != 3) begin
        if (!$feof(file)) $fatal(1, "garbled record after %0d records", checked);
        break;
      end
      c = c_next;
      f = f_next;
      #1000 ckd = 1;
      #500;
      checked++;
      if ($isunknown(code) || code !== expected) begin
        $display("FAIL c=%b f=%b code=%0d expected=%0d", c, f, code, expected);
        failed++;
      end
      #2000 ckd = 0;
      #1500;
    end
    $fclose(file);
    $display("tb_encoder: %0d checked, %0d failed", checked, failed);
    if (failed != 0 || checked == 0) $fatal(1, "encoder mismatch");
    $finish;
  end

endmodule

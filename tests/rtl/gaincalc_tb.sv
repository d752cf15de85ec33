// ============================================================================
// gaincalc_tb.sv : fit arithmetic against vectors of the rule
// ============================================================================

`timescale 1ns/1ps

module gaincalc_tb;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [11:0] count_low, count_mid, count_high;
  logic [14:0] word_fit, word_now;
  logic [4:0]  entry;
  logic        done, saturated, slope_bad, in_band;
  logic [4:0]  code;

  ullfracn_gaincalc dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .count_low  (count_low),
    .count_mid  (count_mid),
    .count_high (count_high),
    .word_fit   (word_fit),
    .word_now   (word_now),
    .entry      (entry),
    .done       (done),
    .code       (code),
    .saturated  (saturated),
    .slope_bad  (slope_bad),
    .in_band    (in_band)
  );

  always #10 clk = ~clk;

  initial begin
    string path;
    int    file, fields, vectors, passed, failed, cycles;
    int    c0, c1, c2, fit, now, table_entry, want_code, want_saturated, want_bad, want_band;

    vectors = 0;
    passed  = 0;
    failed  = 0;
    if (!$value$plusargs("vectors=%s", path)) path = "";
    file = (path == "") ? 0 : $fopen(path, "r");
    if (file == 0) begin
      $display("cannot open vectors '%s'", path);
      failed++;
    end

    #5 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    while (file != 0) begin
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d\n", c0, c1, c2, table_entry, fit, now,
                       want_code, want_saturated, want_bad, want_band);
      if (fields != 10) break;
      vectors++;
      @(negedge clk);
      count_low  = c0;
      count_mid  = c1;
      count_high = c2;
      entry      = table_entry;
      // the unit takes the top 15 bits of each 25-bit word
      word_fit   = 15'(fit >> 10);
      word_now   = 15'(now >> 10);
      start      = 1'b1;
      @(negedge clk);
      start  = 1'b0;
      cycles = 0;
      while (!done && cycles < 1000) begin
        @(posedge clk);
        #1 cycles++;
      end
      if (done && slope_bad == want_bad && (want_bad || (code == want_code && saturated == want_saturated
                                                         && in_band == want_band)))
        passed++;
      else begin
        failed++;
        if (failed <= 20)
          $display("vector %0d: %0d %0d %0d T %0d words %0d %0d: code %0d sat %0d bad %0d band %0d, expected %0d %0d %0d %0d",
                   vectors, c0, c1, c2, table_entry, fit, now, code, saturated, slope_bad, in_band,
                   want_code, want_saturated, want_bad, want_band);
      end
    end
    if (file != 0 && !$feof(file)) begin
      $display("unparsed line after vector %0d", vectors);
      failed++;
    end
    if (vectors == 0) failed++;
    $display("%0d vectors, %0d passed, %0d failed", vectors, passed, failed);
    $finish;
  end

endmodule

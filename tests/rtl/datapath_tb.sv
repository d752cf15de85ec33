// ============================================================================
// datapath_tb.sv : self-checking testbench of ullfracn_datapath
// ============================================================================

`timescale 1ns/1ps

module datapath_tb;

  parameter int MOD_LATENCY = 0;

  localparam int  MAX_EDGES   = 16384;
  localparam int  FIRST_CYCLE = 3;
  localparam real REF_NS      = 20.0;
  localparam real DIV_HIGH_NS = 8.0;
  localparam real CHECK_NS    = 1.0;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic [4:0]  n_int;
  logic [19:0] f_frac;
  logic        cancel, dither, dwa;
  logic [4:0]  mod;
  logic [15:0] sel;

  ullfracn_datapath #(.MOD_LATENCY(MOD_LATENCY)) dut (
    .ref_clk (ref_clk),
    .div_clk (div_clk),
    .rst_n   (rst_n),
    .n_int   (n_int),
    .f_frac  (f_frac),
    .cancel  (cancel),
    .dither  (dither),
    .dwa     (dwa),
    .mod     (mod),
    .sel     (sel)
  );

  // ==========================================================================
  // Expected sequences
  // ==========================================================================

  int          mod_expected [MAX_EDGES];
  logic [15:0] sel_expected [MAX_EDGES];
  int          offset_ps    [MAX_EDGES];
  int          edges = 0;
  bit          loaded = 0;

  int passed = 0;
  int failed = 0;
  bit forcing = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic real ref_rise_ns(input int cycle);
    return REF_NS * cycle + REF_NS / 2.0;
  endfunction

  initial begin
    string path;
    int    file, value, count, fields;
    int    mod_value, offset_value;
    logic [15:0] sel_value;

    count = 0;
    if ($value$plusargs("n_int=%d", value))  begin n_int  = value; count++; end
    if ($value$plusargs("f_frac=%d", value)) begin f_frac = value; count++; end
    if ($value$plusargs("cancel=%d", value)) begin cancel = value; count++; end
    if ($value$plusargs("dither=%d", value)) begin dither = value; count++; end
    if ($value$plusargs("dwa=%d", value))    begin dwa    = value; count++; end
    check(count == 5, "missing +n_int +f_frac +cancel +dither or +dwa");

    if (!$value$plusargs("vectors=%s", path)) path = "";
    file = (path == "") ? 0 : $fopen(path, "r");
    check(file != 0, {"cannot open vectors '", path, "'"});
    if (file != 0) begin
      while (edges < MAX_EDGES) begin
        fields = $fscanf(file, "%d %h %d\n", mod_value, sel_value, offset_value);
        if (fields != 3) break;
        mod_expected[edges] = mod_value;
        sel_expected[edges] = sel_value;
        offset_ps[edges]    = offset_value;
        edges++;
      end
      check(fields == 3 || $feof(file), "unparsed line in vectors");
      $fclose(file);
    end
    check(edges >= 16, "fewer than 16 edges in vectors");
    loaded = 1;
  end

  // ==========================================================================
  // Clocks and reset
  // ==========================================================================

  // ref_clk rises at 10 + 20 k ns and falls at 20 + 20 k ns
  initial forever begin
    #(REF_NS / 2.0) ref_clk = 1'b1;
    #(REF_NS / 2.0) ref_clk = 1'b0;
  end

  // Reset is asserted only after time zero so that every register starts unknown.
  initial begin
    #3 rst_n = 1'b0;
    #1 check(!$isunknown(mod) && !$isunknown(sel), "mod or sel unknown in reset");
    #(ref_rise_ns(1) + 5.0 - $realtime) rst_n = 1'b1;
  end

  // ==========================================================================
  // Divider edges and mod checks
  // ==========================================================================

  int carry_count [4];
  int mod_low  = 99;
  int mod_high = -1;

  initial begin
    int  carry;
    real edge_ns;

    wait (loaded);
    for (int k = 0; k < edges; k++) begin
      edge_ns = ref_rise_ns(FIRST_CYCLE + k) + offset_ps[k] / 1000.0;
      #(edge_ns - $realtime) div_clk = 1'b1;

      #(CHECK_NS);
      check(!$isunknown(mod), $sformatf("mod unknown after edge %0d", k));
      check(mod == mod_expected[k],
            $sformatf("edge %0d mod %0d, expected %0d", k, mod, mod_expected[k]));

      // The pipeline's first intervals are MOD_RESET, whatever N is.
      if (k < dut.LATENCY) begin
        #(DIV_HIGH_NS - CHECK_NS) div_clk = 1'b0;
        continue;
      end

      carry = int'(mod) - int'(n_int);
      check(carry >= -1 && carry <= 2, $sformatf("edge %0d carry %0d", k, carry));
      if (carry >= -1 && carry <= 2) carry_count[carry + 1]++;
      check(mod >= 11 && mod <= 26, $sformatf("edge %0d modulus %0d outside 11 to 26", k, mod));
      if (int'(mod) < mod_low)  mod_low  = mod;
      if (int'(mod) > mod_high) mod_high = mod;

      #(DIV_HIGH_NS - CHECK_NS) div_clk = 1'b0;
    end
  end

  // ==========================================================================
  // Select checks during the detector pulses
  // ==========================================================================

  int residue_low  = 99;
  int residue_high = -1;
  int usage [16];

  initial begin
    int residue, least, most;

    wait (loaded);
    for (int k = 0; k < edges; k++) begin
      #(ref_rise_ns(FIRST_CYCLE + k) + CHECK_NS - $realtime);
      check(!$isunknown(sel), $sformatf("sel unknown at edge %0d", k));
      check(sel === sel_expected[k],
            $sformatf("edge %0d sel %04h, expected %04h", k, sel, sel_expected[k]));

      residue = $countones(sel);
      if (residue < residue_low)  residue_low  = residue;
      if (residue > residue_high) residue_high = residue;

      // rotation keeps every cell within one use of every other
      if (cancel && dwa) begin
        least = edges;
        most  = 0;
        for (int i = 0; i < 16; i++) begin
          usage[i] += sel[i];
          if (usage[i] < least) least = usage[i];
          if (usage[i] > most)  most  = usage[i];
        end
        check(most - least <= 1, $sformatf("edge %0d cell use spread %0d", k, most - least));
      end
    end

    #(REF_NS);

    // every code the mod flops can hold gives a modulus of 8 or more
    forcing = 1'b1;
    for (int code = 0; code < 32; code++) begin
      force dut.mod_q = 5'(code);
      #1;
      check(mod >= 8 && (code < 8 || mod == code),
            $sformatf("mod flops at %0d give a modulus of %0d", code, mod));
    end
    release dut.mod_q;

    $display("latency: %0d", dut.LATENCY);
    $display("carry histogram: -1:%0d 0:%0d 1:%0d 2:%0d",
             carry_count[0], carry_count[1], carry_count[2], carry_count[3]);
    $display("modulus range: %0d to %0d", mod_low, mod_high);
    $display("residue range: %0d to %0d", residue_low, residue_high);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // ==========================================================================
  // Launch edges
  // ==========================================================================

  realtime last_fall = -1.0;
  realtime last_rise = -1.0;

  always @(negedge ref_clk) last_fall = $realtime;
  always @(posedge div_clk) last_rise = $realtime;

  always @(sel)
    if (rst_n === 1'b1)
      check($realtime == last_fall, $sformatf("sel moved to %04h off the falling ref_clk edge", sel));

  always @(mod)
    if (rst_n === 1'b1 && !forcing)
      check($realtime == last_rise, $sformatf("mod moved to %0d off the div_clk edge", mod));

  // guard against a hung run
  initial begin
    #(REF_NS * (MAX_EDGES + 100));
    check(0, "time limit reached");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

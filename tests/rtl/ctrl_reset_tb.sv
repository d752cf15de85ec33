// ============================================================================
// ctrl_reset_tb.sv : unknown outputs of the logic top around reset
// ============================================================================

`timescale 1ns/1ps

module ctrl_reset_tb;

  localparam real REF_NS = 20.0;
  localparam real DIV_NS = 23.3;

  // every input unknown until the clocks start
  logic        ref_clk   = 1'bx;
  logic        div_clk   = 1'bx;
  logic        rst_n     = 1'bx;
  logic [3:0]  reg_addr  = 'x;
  logic [23:0] reg_wdata = 'x;
  logic        reg_we    = 1'bx;
  logic [23:0] reg_rdata;
  logic [4:0]  band, pump, trim, mod;
  logic [1:0]  preset;
  logic        pd, clr_a, clr_b;
  logic [15:0] sel;
  logic        locked, lost_lock, cal_fail;

  ullfracn_ctrl dut (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .band      (band),
    .pump      (pump),
    .trim      (trim),
    .preset    (preset),
    .pd        (pd),
    .clr_a     (clr_a),
    .clr_b     (clr_b),
    .mod       (mod),
    .sel       (sel),
    .locked    (locked),
    .lost_lock (lost_lock),
    .cal_fail  (cal_fail)
  );

  // ==========================================================================
  // Bit checks
  // ==========================================================================

  // One flag a bit of every output, set once the bit is seen unknown.
  // Each bit is tested alone, because Icarus misreads $isunknown on a
  // concatenation of outputs.
  localparam int OUTPUTS = 13;

  bit [23:0] seen [OUTPUTS];
  int        samples = 0;

  task automatic check_bits(input int index, input string name, input logic [23:0] value,
                            input int width);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]) && !seen[index][i]) begin
        seen[index][i] = 1'b1;
        $display("unknown %s[%0d] at %0.1f ns", name, i, $realtime);
      end
  endtask

  task automatic check_outputs();
    samples++;
    check_bits(0,  "reg_rdata", reg_rdata, 24);
    check_bits(1,  "band",      {19'd0, band}, 5);
    check_bits(2,  "pump",      {19'd0, pump}, 5);
    check_bits(3,  "trim",      {19'd0, trim}, 5);
    check_bits(4,  "preset",    {22'd0, preset}, 2);
    check_bits(5,  "pd",        {23'd0, pd}, 1);
    check_bits(6,  "clr_a",     {23'd0, clr_a}, 1);
    check_bits(7,  "clr_b",     {23'd0, clr_b}, 1);
    check_bits(8,  "mod",       {19'd0, mod}, 5);
    check_bits(9,  "sel",       {8'd0, sel}, 16);
    check_bits(10, "locked",    {23'd0, locked}, 1);
    check_bits(11, "lost_lock", {23'd0, lost_lock}, 1);
    check_bits(12, "cal_fail",  {23'd0, cal_fail}, 1);
  endtask

  // every output at both reference edges and the divider's rising edge
  task automatic sample_cycles(input int cycles);
    repeat (cycles) begin
      @(posedge ref_clk);
      #1 check_outputs();
      @(negedge ref_clk);
      #1 check_outputs();
      @(posedge div_clk);
      #1 check_outputs();
    end
  endtask

  function automatic int unknown_bits();
    int total = 0;
    for (int i = 0; i < OUTPUTS; i++) total += $countones(seen[i]);
    return total;
  endfunction

  // ==========================================================================
  // Register writes
  // ==========================================================================

  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_N    = 4'h1;
  localparam logic [3:0] ADDR_F    = 4'h2;
  localparam int         CTRL_RUN  = 8'h2F;    // enable, cancel, dither, DWA, gain
  localparam int         CTRL_LOAD = 8'h40;

  // every output is sampled at both edges of the write as well
  task automatic write_reg(input logic [3:0] address, input int value);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = value[23:0];
    reg_we    = 1'b1;
    #1 check_outputs();
    @(negedge ref_clk);
    reg_we    = 1'b0;
    #1 check_outputs();
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    // reset with clocks and bus unknown
    #5 rst_n = 1'b0;
    #5 check_outputs();

    // clocks start, bus still unknown, reset held
    ref_clk = 1'b0;
    div_clk = 1'b0;
    fork
      forever #(REF_NS / 2.0) ref_clk = ~ref_clk;
      forever #(DIV_NS / 2.0) div_clk = ~div_clk;
    join_none
    repeat (8) begin
      @(posedge ref_clk);
      #1 check_outputs();
      @(negedge ref_clk);
      #1 check_outputs();
    end

    // bus idle, reset released
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    @(negedge ref_clk);
    rst_n = 1'b1;
    sample_cycles(64);

    // enable, a word and LOAD, then about 300 reference cycles of band
    // search and calibration on the free-running div_clk
    write_reg(ADDR_N, 20);
    write_reg(ADDR_F, 24'h4CCCD);
    write_reg(ADDR_CTRL, CTRL_RUN);
    write_reg(ADDR_CTRL, CTRL_RUN | CTRL_LOAD);
    sample_cycles(300);

    $display("reset test: %0d samples, %0d unknown output bits", samples, unknown_bits());
    $finish;
  end

endmodule

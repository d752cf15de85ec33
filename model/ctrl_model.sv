// ============================================================================
// ctrl_model.sv : divider and whole logic for the ngspice model
// ============================================================================

`timescale 1ps / 1ps

// The register bus comes in on pins, as a user drives it, so one build
// serves every word. The outputs take two vectors, because the d_cosim shim
// reads no port wider than 32 bits. The deck lists them in the order of the
// shim's outputs.h, which vlnggen writes in port order.
module ctrl_model #(
  parameter int MOD_LATENCY = 0,
  parameter int START       = 8
) (
  input  logic [31:0] pins_in,
  output logic [17:0] pins_out,
  output logic [22:0] codes_out
);

  logic        ref_clk, osc, rst_n;
  logic        div_a, div_b;
  logic [4:0]  mod;
  logic [15:0] sel;
  logic [23:0] reg_rdata;
  logic [4:0]  band, pump, trim;
  logic [1:0]  preset;
  logic        pd, clr_a, clr_b;
  logic        locked, lost_lock, cal_fail;

  assign ref_clk = pins_in[0];
  assign osc     = pins_in[1];
  assign rst_n   = pins_in[2];

  divider_model #(.MOD_LATENCY(MOD_LATENCY), .START(START)) divider (
    .pins_in  ({mod, osc}),
    .pins_out ({div_a, div_b})
  );

  ullfracn_ctrl logic_top (
    .ref_clk   (ref_clk),
    .div_clk   (div_a),
    .rst_n     (rst_n),
    .reg_addr  (pins_in[7:4]),
    .reg_wdata (pins_in[31:8]),
    .reg_we    (pins_in[3]),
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

  assign pins_out  = {sel, div_a, div_b};
  assign codes_out = {cal_fail, lost_lock, locked, clr_b, clr_a, pd, preset, trim, pump, band};

endmodule

// ============================================================================
// digital_model.sv : divider and datapath for the ngspice model
// ============================================================================

`timescale 1ps / 1ps

// Two verilated libraries in one deck share their exported names, so the
// divider and the logic run in one library. The word and modes come in on
// pins, so that one build serves every word and a run can step the word.
// LATENCY is the pre-run that the deck gives the datapath, and the build
// fails unless the datapath's own pipeline matches it.
module digital_model #(
  parameter int MOD_LATENCY = 0,
  parameter int START       = 8,
  parameter int LATENCY     = 10
) (
  input  logic [30:0] pins_in,
  output logic [17:0] pins_out
);

  logic        ref_clk, osc, rst_n;
  logic        div_a, div_b;
  logic [4:0]  mod;
  logic [15:0] sel;

  assign ref_clk = pins_in[0];
  assign osc     = pins_in[1];
  assign rst_n   = pins_in[2];

  divider_model #(.MOD_LATENCY(MOD_LATENCY), .START(START)) divider (
    .pins_in  ({mod, osc}),
    .pins_out ({div_a, div_b})
  );

  ullfracn_datapath #(.MOD_LATENCY(MOD_LATENCY)) datapath (
    .ref_clk (ref_clk),
    .div_clk (div_a),
    .rst_n   (rst_n),
    .n_int   (pins_in[7:3]),
    .f_frac  (pins_in[27:8]),
    .cancel  (pins_in[28]),
    .dither  (pins_in[29]),
    .dwa     (pins_in[30]),
    .mod     (mod),
    .sel     (sel)
  );

  assign pins_out = {sel, div_a, div_b};

  if (datapath.LATENCY != LATENCY) begin : g_latency
    $error("datapath LATENCY %0d, deck's pre-run %0d", datapath.LATENCY, LATENCY);
  end

endmodule

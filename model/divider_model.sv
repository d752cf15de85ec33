// ============================================================================
// divider_model.sv : behavioural divider and retime pair
// ============================================================================

`timescale 1ps / 1ps

// Inputs {mod[4:0], clk}, outputs {div_a, div_b}, one vector each way for
// d_cosim. div_a rises on the oscillator edge that ends an interval and div_b
// one oscillator period later, as the two retime flops give them.
module divider_model #(
  parameter int MOD_LATENCY = 0,
  parameter int START       = 6
) (
  input  logic [5:0] pins_in,
  output logic [1:0] pins_out
);

  // mod is read this many oscillator edges after a divider edge, well after
  // the datapath has registered it on div_clk
  localparam int SAMPLE  = 3;
  localparam int HIGH_AT = 4;

  logic       clk;
  logic [4:0] mod;
  logic       div_a, div_b, started;
  int         count, period, pending;

  assign clk      = pins_in[0];
  assign mod      = pins_in[5:1];
  assign pins_out = {div_a, div_b};

  initial begin
    div_a   = 1'b0;
    div_b   = 1'b0;
    started = 1'b0;
    count   = 0;
    period  = START;
    pending = START;
  end

  // MOD_LATENCY 0 applies the mod registered at divider edge k to the
  // interval k to k+1, and 1 applies it to k+1 to k+2. The first interval is
  // START edges long, so the deck sets where the first divider edge falls.
  always @(posedge clk) begin
    div_b <= div_a;
    if (count == period - 1) begin
      count   <= 0;
      div_a   <= 1'b1;
      started <= 1'b1;
      if (MOD_LATENCY != 0) period <= pending;
    end else begin
      count <= count + 1;
      if (count + 1 == HIGH_AT) div_a <= 1'b0;
      if (count + 1 == SAMPLE) begin
        if (MOD_LATENCY == 0 && started) period <= int'(mod);
        if (MOD_LATENCY != 0) pending <= int'(mod);
      end
    end
  end

endmodule

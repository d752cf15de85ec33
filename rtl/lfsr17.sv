// ============================================================================
// lfsr17.sv : 17-bit dither sequence generator
// ============================================================================

module lfsr17 #(
  parameter logic [16:0] SEED = 17'h1B5A3
) (
  input  logic clk,
  input  logic rst_n,
  output logic bit_out
);

  logic [16:0] state;

  // x^17 + x^14 + 1, maximal length
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) state <= SEED;
    else        state <= {state[15:0], state[16] ^ state[13]};

  assign bit_out = state[16];

endmodule

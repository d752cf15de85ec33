// ============================================================================
// ullfracn_counter.sv : divider edge count seen from ref_clk
// ============================================================================

module ullfracn_counter (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  output logic [15:0] div_total
);

  logic [15:0] binary_div;
  logic [15:0] gray_div;
  logic [15:0] gray_ref;
  logic        low_full;

  // Binary count on div_clk in two bytes. The high byte steps on the edge
  // that wraps the low byte, from a flag set one edge ahead, so no carry
  // runs through all 16 bits in one div_clk cycle.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      binary_div <= '0;
      low_full   <= 1'b0;
    end else begin
      binary_div[7:0] <= binary_div[7:0] + 8'd1;
      low_full        <= binary_div[7:0] == 8'hFE;
      if (low_full) binary_div[15:8] <= binary_div[15:8] + 8'd1;
    end

  // Gray count, one edge behind the binary count so that no incrementer lies
  // in front of it
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) gray_div <= '0;
    else        gray_div <= binary_div ^ (binary_div >> 1);

  // Only one bit of the Gray word moves at a divider edge, so a sample taken
  // on that edge reads the old or the new count and nothing else.
  ullfracn_sync #(.WIDTH(16)) u_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (gray_div),
    .q     (gray_ref)
  );

  // back to binary
  function automatic logic [15:0] binary_of(input logic [15:0] gray);
    logic [15:0] binary;
    binary[15] = gray[15];
    for (int i = 14; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // registered, so the sequencer's window arithmetic starts from a flop
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) div_total <= '0;
    else        div_total <= binary_of(gray_ref);

endmodule

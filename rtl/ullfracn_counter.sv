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

  // Gray count on div_clk
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      binary_div <= '0;
      gray_div   <= '0;
    end else begin
      binary_div <= binary_div + 16'd1;
      gray_div   <= (binary_div + 16'd1) ^ ((binary_div + 16'd1) >> 1);
    end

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

  assign div_total = binary_of(gray_ref);

endmodule

// ============================================================================
// ullfracn_handoff.sv : accepted word into the divider domain
// ============================================================================

module ullfracn_handoff (
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        request,
  input  logic [4:0]  n_ref,
  input  logic [19:0] f_ref,
  input  logic [2:0]  mode_ref,
  output logic [4:0]  n_div,
  output logic [19:0] f_div,
  output logic [2:0]  mode_div,
  output logic        ack
);

  logic request_div;
  logic take;

  ullfracn_sync u_request (
    .clk   (div_clk),
    .rst_n (rst_n),
    .d     (request),
    .q     (request_div)
  );

  // The ref_clk side holds the word until ack follows request, so the whole
  // word is taken at one divider edge. That edge comes a cycle after the
  // toggle is seen, from a flag, so the word's thirty load enables hang on a
  // flop and not on the comparison.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      take     <= 1'b0;
      n_div    <= 5'd20;
      f_div    <= '0;
      mode_div <= 3'b111;
      ack      <= 1'b0;
    end else begin
      take <= request_div != ack && !take;
      if (take) begin
        n_div    <= n_ref;
        f_div    <= f_ref;
        mode_div <= mode_ref;
        ack      <= request_div;
      end
    end

endmodule

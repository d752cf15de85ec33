// ============================================================================
// ullfracn_watchdog.sv : reference loss seen from div_clk
// ============================================================================

module ullfracn_watchdog #(
  parameter int LOST_CYCLES  = 8,
  parameter int RETURN_STEPS = 4
) (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic rst_n,
  output logic ref_lost
);

  logic [3:0] count_ref;
  logic [3:0] gray_ref;
  logic [3:0] gray_div;
  logic [3:0] gray_last;
  logic       moved;
  logic [3:0] quiet;
  logic [2:0] steps;

  // four-bit Gray count of reference cycles
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      count_ref <= '0;
      gray_ref  <= '0;
    end else begin
      count_ref <= count_ref + 4'd1;
      gray_ref  <= (count_ref + 4'd1) ^ ((count_ref + 4'd1) >> 1);
    end

  // A single toggle bit would alias when the divider runs at half the
  // reference rate, and read as stopped when it samples right on the
  // reference edge at lock. Sixteen Gray states move on at every sample for
  // any divider from 1/15 of the reference up, and repeat at most twice when
  // the two clocks are aligned.
  ullfracn_sync #(.WIDTH(4)) u_sync (
    .clk   (div_clk),
    .rst_n (rst_n),
    .d     (gray_ref),
    .q     (gray_div)
  );

  // Lost after LOST_CYCLES divider cycles without a step. Back after
  // RETURN_STEPS steps, so the ref_clk side sees the loss before it clears.
  // A step is registered before it is counted, one divider cycle later, to
  // keep the comparison out of the counters' cycle at div_clk's top rate.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      gray_last <= '0;
      moved     <= 1'b0;
      quiet     <= '0;
      steps     <= '0;
      ref_lost  <= 1'b0;
    end else begin
      gray_last <= gray_div;
      moved     <= gray_div != gray_last;
      if (moved) begin
        quiet <= '0;
        if (!ref_lost)                             steps <= '0;
        else if (steps == 3'(RETURN_STEPS - 1)) begin
          ref_lost <= 1'b0;
          steps    <= '0;
        end else                                   steps <= steps + 3'd1;
      end else if (quiet == 4'(LOST_CYCLES - 1)) begin
        ref_lost <= 1'b1;
        steps    <= '0;
      end else begin
        quiet <= quiet + 4'd1;
      end
    end

endmodule

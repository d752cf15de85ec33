// ============================================================================
// ullfracn_lockdet.sv : lock windows and running edge difference
// ============================================================================

module ullfracn_lockdet #(
  parameter int WINDOW = 1024,
  parameter int SPREAD = 1,
  parameter int DRIFT  = 2
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] div_total,
  input  logic [15:0] window_count,
  input  logic        window_end,
  output logic        window_done,
  output logic        window_good,
  output logic        locked,
  output logic        slip
);

  logic [15:0] ref_total;
  logic [15:0] difference;
  logic [15:0] difference_at_lock;
  logic [15:0] drift;

  localparam logic signed [15:0] DRIFT_LIMIT = 16'(DRIFT);
  logic        good, moved, previous_good;

  // ==========================================================================
  // Windows
  // ==========================================================================

  // The window of WINDOW reference cycles is the sequencer's own, which
  // starts it at release and ends it every WINDOW cycles while enabled.
  assign good = window_count >= 16'(WINDOW - SPREAD) && window_count <= 16'(WINDOW + SPREAD);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      window_done <= 1'b0;
      window_good <= 1'b0;
    end else if (!enable) begin
      window_done <= 1'b0;
      window_good <= 1'b0;
    end else begin
      window_done <= window_end;
      if (window_end) window_good <= good;
    end

  // ==========================================================================
  // Running difference
  // ==========================================================================

  // Divider edges less reference cycles, modulo 2^16. It holds still in lock
  // but for the one edge that a sample on the reference edge can miss, so a
  // move of DRIFT is a slip, however slowly it builds up.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_total <= '0;
    else        ref_total <= ref_total + 16'd1;

  assign difference = div_total - ref_total;
  assign drift      = difference - difference_at_lock;
  assign moved      = $signed(drift) >= DRIFT_LIMIT || $signed(drift) <= -DRIFT_LIMIT;

  // ==========================================================================
  // Lock
  // ==========================================================================

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      previous_good      <= 1'b0;
      locked             <= 1'b0;
      slip               <= 1'b0;
      difference_at_lock <= '0;
    end else if (!enable) begin
      previous_good <= 1'b0;
      locked        <= 1'b0;
      slip          <= 1'b0;
    end else begin
      slip <= 1'b0;
      if (locked && moved) begin
        locked        <= 1'b0;
        slip          <= 1'b1;
        previous_good <= 1'b0;
      end else if (window_done) begin
        previous_good <= window_good;
        if (!window_good) begin
          slip   <= locked;
          locked <= 1'b0;
        end else if (previous_good && !locked) begin
          locked             <= 1'b1;
          difference_at_lock <= difference;
        end
      end
    end

endmodule

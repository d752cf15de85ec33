// ============================================================================
// dwa.sv : data-weighted averaging of the 16 pump cells
// ============================================================================

module dwa (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        rotate,
  input  logic [3:0]  residue,
  output logic [15:0] sel
);

  logic [3:0]  pointer;
  logic [15:0] thermometer;
  logic [15:0] rotated;

  // r cells from cell 0, then rotated to start at the pointer
  assign thermometer = 16'((17'd1 << residue) - 17'd1);
  assign rotated     = (thermometer << pointer) | (thermometer >> (5'd16 - pointer));

  // Clocked on the falling edge of ref_clk so that sel never moves inside a
  // detector pulse. The residue comes from the div_clk domain as a half-cycle path.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      pointer <= 4'd0;
      sel     <= '0;
    end else if (!enable) begin
      pointer <= 4'd0;
      sel     <= '0;
    end else if (!rotate) begin
      pointer <= 4'd0;
      sel     <= thermometer;
    end else begin
      pointer <= pointer + residue;
      sel     <= rotated;
    end

endmodule

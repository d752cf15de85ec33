// ============================================================================
// phase_accumulator.sv : 4-bit fine phase accumulator
// ============================================================================

module phase_accumulator (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic signed [5:0] step,
  output logic signed [2:0] carry,
  output logic [3:0]        residue
);

  logic signed [6:0] sum;

  // step spans -1 to 17, so sum spans -1 to 32
  assign sum   = $signed({3'b000, residue}) + 7'(step);
  assign carry = 3'(sum >>> 4);

  // cleared while disabled so cancel mode starts from zero phase
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       residue <= 4'd0;
    else if (!enable) residue <= 4'd0;
    else              residue <= sum[3:0];

endmodule

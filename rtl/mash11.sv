// ============================================================================
// mash11.sv : second-order MASH 1-1 modulator
// ============================================================================

module mash11 #(
  parameter int WIDTH = 21
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] x,
  output logic signed [2:0] y
);

  logic [WIDTH-1:0] acc1, acc2;
  logic [WIDTH:0]   sum1, sum2;
  logic             carry2_last;

  // stage sums
  assign sum1 = {1'b0, acc1} + {1'b0, x};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[WIDTH-1:0]};

  // y = c1 + c2 - c2 delayed, -1 to +2
  assign y = $signed({2'b00, sum1[WIDTH]}) + $signed({2'b00, sum2[WIDTH]})
           - $signed({2'b00, carry2_last});

  // state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_last <= 1'b0;
    end else begin
      acc1        <= sum1[WIDTH-1:0];
      acc2        <= sum2[WIDTH-1:0];
      carry2_last <= sum2[WIDTH];
    end

endmodule

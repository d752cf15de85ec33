// ============================================================================
// ullfracn_multiplier.sv : shift-and-add multiplier, one bit a cycle
// ============================================================================

module ullfracn_multiplier #(
  parameter int WIDTH_A = 55,
  parameter int WIDTH_B = 26
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [WIDTH_A-1:0] a,
  input  logic [WIDTH_B-1:0] b,
  output logic               done,
  output logic [WIDTH_A-1:0] product
);

  logic [WIDTH_A-1:0] addend;
  logic [WIDTH_B-1:0] bits;
  logic               busy;

  // The product must fit in WIDTH_A bits, which the caller sizes for.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      addend  <= '0;
      bits    <= '0;
      busy    <= 1'b0;
      done    <= 1'b0;
      product <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        addend  <= a;
        bits    <= b;
        busy    <= 1'b1;
        product <= '0;
      end else if (busy) begin
        if (bits[0]) product <= product + addend;
        addend <= addend << 1;
        bits   <= bits >> 1;
        if (bits[WIDTH_B-1:1] == '0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule

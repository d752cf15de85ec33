// ============================================================================
// mash11.sv : second-order MASH 1-1 modulator, pipelined
// ============================================================================

module mash11 #(
  parameter int WIDTH = 21,
  parameter int PART  = 5
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [WIDTH-1:0]  x,
  output logic signed [2:0] y
);

  // The top part takes what is left of WIDTH.
  localparam int PARTS = (WIDTH + PART - 1) / PART;

  // Each accumulator is cut into parts of up to PART bits. Part j runs j cycles
  // behind part 0 on the registered carry of part j-1, and takes x through a
  // delay line of the same length. The second stage adds the first stage's
  // registered parts. No adder then spans more than PART bits in a div_clk
  // cycle, and y is the unpipelined modulator's sequence for the same inputs,
  // PARTS + 3 cycles later.

  logic [PARTS-1:0] carry1, carry2;
  logic             carry1_last, carry2_last;

  // ==========================================================================
  // Parts
  // ==========================================================================

  for (genvar j = 0; j < PARTS; j++) begin : g_part
    localparam int BITS = (j == PARTS - 1) ? WIDTH - j * PART : PART;

    logic [j:0][BITS-1:0] line;
    logic [BITS-1:0]      acc1, acc2;
    logic [BITS:0]        sum1, sum2;
    logic                 carry1_in, carry2_in;

    // x part, j + 1 cycles late
    if (j == 0) begin : g_first
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) line <= '0;
        else        line <= x[BITS-1:0];

      assign carry1_in = 1'b0;
      assign carry2_in = 1'b0;
    end else begin : g_next
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) line <= '0;
        else        line <= {line[j-1:0], x[j*PART +: BITS]};

      assign carry1_in = carry1[j-1];
      assign carry2_in = carry2[j-1];
    end

    assign sum1 = {1'b0, acc1} + {1'b0, line[j]} + (BITS+1)'(carry1_in);
    assign sum2 = {1'b0, acc2} + {1'b0, acc1}    + (BITS+1)'(carry2_in);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        acc1      <= '0;
        acc2      <= '0;
        carry1[j] <= 1'b0;
        carry2[j] <= 1'b0;
      end else begin
        acc1      <= sum1[BITS-1:0];
        acc2      <= sum2[BITS-1:0];
        carry1[j] <= sum1[BITS];
        carry2[j] <= sum2[BITS];
      end
  end

  // ==========================================================================
  // Output
  // ==========================================================================

  // y = c1 + c2 - c2 delayed, -1 to +2
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      carry1_last <= 1'b0;
      carry2_last <= 1'b0;
      y           <= '0;
    end else begin
      carry1_last <= carry1[PARTS-1];
      carry2_last <= carry2[PARTS-1];
      y           <= $signed({2'b00, carry1_last}) + $signed({2'b00, carry2[PARTS-1]})
                   - $signed({2'b00, carry2_last});
    end

endmodule

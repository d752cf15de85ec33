// ============================================================================
// ullfracn_gaincalc.sv : pump code and band test from the stored fit
// ============================================================================

module ullfracn_gaincalc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] count_low,
  input  logic [11:0] count_mid,
  input  logic [11:0] count_high,
  input  logic [24:0] word_fit,
  input  logic [24:0] word_now,
  input  logic [4:0]  entry,
  output logic        done,
  output logic [4:0]  code,
  output logic        saturated,
  output logic        slope_bad,
  output logic        in_band
);

  // Counts c0, c1, c2 at 0.5, 0.85 and 1.2 V give the parabola
  // c(u) = c1 + b u + a u^2 with u = (vctl - 0.85 V) / 0.35 V, and the code is
  //   pump + 16 = (T + 16) 307.2 / s,  s = (b + 2 a x) / 0.35,  x = (1024 - c1) / b.
  // With b2 = 2b, a2 = 2a and the counts scaled by k = word_fit / word_now
  // this is one quotient,
  //   pump + 16 = (T + 16) 5376 b2 word_now
  //             / (25 (word_fit b2^2 + 4 a2 (1024 word_now - word_fit c1))),
  // rounded half up. In band means 1024 word_now / word_fit lies between the
  // parabola at 0.6 V and 1.1 V (u = -5/7 and 5/7), that is
  //   word_fit (98 c1 - 35 b2 + 25 a2) <= 100352 word_now
  //                                    <= word_fit (98 c1 + 35 b2 + 25 a2).

  localparam logic [3:0] IDLE   = 4'd0;
  localparam logic [3:0] SPAN   = 4'd1;
  localparam logic [3:0] SQUARE = 4'd2;
  localparam logic [3:0] SCALE  = 4'd3;
  localparam logic [3:0] BEND   = 4'd4;
  localparam logic [3:0] SUM    = 4'd5;
  localparam logic [3:0] LOAD   = 4'd6;
  localparam logic [3:0] DIVIDE = 4'd7;
  localparam logic [3:0] FINISH = 4'd8;

  logic [3:0]          step;
  logic [2:0]          bit_index;

  logic signed [13:0]  b2;
  logic signed [14:0]  a2;
  logic [23:0]         b2_square;
  logic [36:0]         fit_mid;
  logic signed [21:0]  edge_low, edge_high;
  logic [36:0]         numerator_a;
  logic [48:0]         curve;
  logic signed [38:0]  offset;
  logic signed [47:0]  bound_low, bound_high;
  logic [41:0]         target;
  logic [42:0]         numerator_b;
  logic signed [54:0]  bend;
  logic [55:0]         numerator;
  logic signed [59:0]  denominator;
  logic [67:0]         remainder, divisor;
  logic [6:0]          quotient;
  logic                over;
  logic [5:0]          entry_offset;

  assign entry_offset = 6'd16 + {1'b0, entry};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step        <= IDLE;
      bit_index   <= '0;
      done        <= 1'b0;
      code        <= '0;
      saturated   <= 1'b0;
      slope_bad   <= 1'b0;
      in_band     <= 1'b0;
      b2          <= '0;
      a2          <= '0;
      b2_square   <= '0;
      fit_mid     <= '0;
      edge_low    <= '0;
      edge_high   <= '0;
      numerator_a <= '0;
      curve       <= '0;
      offset      <= '0;
      bound_low   <= '0;
      bound_high  <= '0;
      target      <= '0;
      numerator_b <= '0;
      bend        <= '0;
      numerator   <= '0;
      denominator <= '0;
      remainder   <= '0;
      divisor     <= '0;
      quotient    <= '0;
      over        <= 1'b0;
    end else begin
      done <= 1'b0;
      case (step)
        IDLE:
          if (start) step <= SPAN;

        SPAN: begin
          b2   <= $signed({2'b00, count_high}) - $signed({2'b00, count_low});
          a2   <= $signed({3'b000, count_high}) + $signed({3'b000, count_low})
                - $signed({2'b00, count_mid, 1'b0});
          step <= SQUARE;
        end

        SQUARE: begin
          b2_square   <= b2 * b2;
          fit_mid     <= word_fit * count_mid;
          edge_low    <= 22'sd98 * $signed({1'b0, count_mid}) - 22'sd35 * b2 + 22'sd25 * a2;
          edge_high   <= 22'sd98 * $signed({1'b0, count_mid}) + 22'sd35 * b2 + 22'sd25 * a2;
          numerator_a <= word_now * b2[11:0];
          step        <= SCALE;
        end

        SCALE: begin
          curve       <= word_fit * b2_square;
          offset      <= $signed({4'b0000, word_now, 10'd0}) - $signed({2'b00, fit_mid});
          bound_low   <= edge_low * $signed({1'b0, word_fit});
          bound_high  <= edge_high * $signed({1'b0, word_fit});
          target      <= 42'd100352 * word_now;
          numerator_b <= numerator_a * entry_offset;
          step        <= BEND;
        end

        BEND: begin
          bend      <= a2 * offset;
          in_band   <= bound_low <= $signed({6'd0, target}) && $signed({6'd0, target}) <= bound_high;
          numerator <= numerator_b * 13'd5376;
          step      <= SUM;
        end

        SUM: begin
          denominator <= 60'sd25 * ($signed({11'd0, curve}) + $signed({{3{bend[54]}}, bend, 2'b00}));
          step        <= LOAD;
        end

        LOAD: begin
          slope_bad <= b2 <= 0 || denominator <= 0;
          remainder <= {11'd0, numerator, 1'b0} + {8'd0, denominator};
          divisor   <= {denominator, 8'd0};
          over      <= 1'b0;
          quotient  <= '0;
          bit_index <= 3'd7;
          step      <= (b2 <= 0 || denominator <= 0) ? FINISH : DIVIDE;
        end

        // restoring division, 2 (pump + 16) rounded half up, one bit a cycle
        DIVIDE: begin
          if (bit_index == 3'd7) begin
            over <= remainder >= divisor;
          end else if (remainder >= divisor) begin
            remainder           <= remainder - divisor;
            quotient[bit_index] <= 1'b1;
          end
          divisor   <= divisor >> 1;
          bit_index <= bit_index - 3'd1;
          if (bit_index == 3'd0) step <= FINISH;
        end

        FINISH: begin
          if (slope_bad) begin
            code      <= 5'd31;
            saturated <= 1'b1;
          end else if (over || quotient > 7'd47) begin
            code      <= 5'd31;
            saturated <= 1'b1;
          end else if (quotient < 7'd16) begin
            code      <= 5'd0;
            saturated <= 1'b1;
          end else begin
            code      <= 5'(quotient - 7'd16);
            saturated <= 1'b0;
          end
          done <= 1'b1;
          step <= IDLE;
        end

        default: step <= IDLE;
      endcase
    end

endmodule

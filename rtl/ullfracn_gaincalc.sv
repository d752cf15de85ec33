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
  // The products share one serial multiplier, about 150 cycles in all.

  localparam logic [3:0] IDLE       = 4'd0;
  localparam logic [3:0] SPAN       = 4'd1;
  localparam logic [3:0] SQUARE     = 4'd2;
  localparam logic [3:0] FIT_MID    = 4'd3;
  localparam logic [3:0] BOUND_LOW  = 4'd4;
  localparam logic [3:0] BOUND_HIGH = 4'd5;
  localparam logic [3:0] CURVE      = 4'd6;
  localparam logic [3:0] BEND       = 4'd7;
  localparam logic [3:0] SLOPE      = 4'd8;
  localparam logic [3:0] GAIN       = 4'd9;
  localparam logic [3:0] SUM        = 4'd10;
  localparam logic [3:0] LOAD       = 4'd11;
  localparam logic [3:0] DIVIDE     = 4'd12;
  localparam logic [3:0] FINISH     = 4'd13;

  logic [3:0]          step;
  logic [2:0]          bit_index;
  logic                issued;

  logic signed [13:0]  b2;
  logic signed [14:0]  a2;
  logic [12:0]         b2_size;
  logic [13:0]         a2_size;
  logic signed [21:0]  edge_low, edge_high;
  logic [20:0]         edge_low_size, edge_high_size;
  logic [23:0]         b2_square;
  logic signed [38:0]  offset;
  logic [37:0]         offset_size;
  logic signed [47:0]  bound_low, bound_high;
  logic [41:0]         target;
  logic [48:0]         curve;
  logic signed [54:0]  bend;
  logic [36:0]         slope_term;
  logic [42:0]         gain_term;
  logic [55:0]         numerator;
  logic signed [59:0]  bent_curve;
  logic signed [59:0]  denominator;
  logic [67:0]         remainder, divisor;
  logic [6:0]          quotient;
  logic                over;

  logic                multiply_start, multiply_done;
  logic [54:0]         multiplicand, product;
  logic [25:0]         multiplier;
  logic [5:0]          entry_offset;

  // ==========================================================================
  // Operands
  // ==========================================================================

  assign b2_size      = b2[13] ? 13'(-b2) : b2[12:0];
  assign a2_size      = a2[14] ? 14'(-a2) : a2[13:0];
  assign offset_size  = offset[38] ? 38'(-offset) : offset[37:0];
  assign edge_low_size  = edge_low[21] ? 21'(-edge_low) : edge_low[20:0];
  assign edge_high_size = edge_high[21] ? 21'(-edge_high) : edge_high[20:0];
  assign entry_offset = 6'd16 + {1'b0, entry};

  // Constant products as shifts: 5376 = 4096 + 1024 + 256, 100352 = 65536 + 32768 + 2048.
  // They are registered every cycle, a cycle behind their operands, so that no
  // wide sum feeds another within one ref_clk cycle. Each is read at least a
  // cycle after its operands last changed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      numerator  <= '0;
      target     <= '0;
      bent_curve <= '0;
    end else begin
      numerator  <= {1'b0, gain_term, 12'd0} + {3'b0, gain_term, 10'd0} + {5'b0, gain_term, 8'd0};
      target     <= {word_now, 16'd0} + {1'b0, word_now, 15'd0} + {5'b0, word_now, 11'd0};
      bent_curve <= $signed({11'd0, curve}) + $signed({{3{bend[54]}}, bend, 2'b00});
    end

  always_comb begin
    multiplicand = '0;
    multiplier   = '0;
    case (step)
      SQUARE: begin
        multiplicand = 55'(b2_size);
        multiplier   = 26'(b2_size);
      end
      FIT_MID: begin
        multiplicand = 55'(word_fit);
        multiplier   = 26'(count_mid);
      end
      BOUND_LOW: begin
        multiplicand = 55'(word_fit);
        multiplier   = 26'(edge_low_size);
      end
      BOUND_HIGH: begin
        multiplicand = 55'(word_fit);
        multiplier   = 26'(edge_high_size);
      end
      CURVE: begin
        multiplicand = 55'(b2_square);
        multiplier   = 26'(word_fit);
      end
      BEND: begin
        multiplicand = 55'(offset_size);
        multiplier   = 26'(a2_size);
      end
      SLOPE: begin
        multiplicand = 55'(word_now);
        multiplier   = 26'(b2_size);
      end
      GAIN: begin
        multiplicand = 55'(slope_term);
        multiplier   = 26'(entry_offset);
      end
      default: ;
    endcase
  end

  assign multiply_start = !issued && step >= SQUARE && step <= GAIN;

  ullfracn_multiplier #(.WIDTH_A(55), .WIDTH_B(26)) u_multiplier (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (multiply_start),
    .a       (multiplicand),
    .b       (multiplier),
    .done    (multiply_done),
    .product (product)
  );

  // ==========================================================================
  // Steps
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step        <= IDLE;
      issued      <= 1'b0;
      bit_index   <= '0;
      done        <= 1'b0;
      code        <= '0;
      saturated   <= 1'b0;
      slope_bad   <= 1'b0;
      in_band     <= 1'b0;
      b2          <= '0;
      a2          <= '0;
      edge_low    <= '0;
      edge_high   <= '0;
      b2_square   <= '0;
      offset      <= '0;
      bound_low   <= '0;
      bound_high  <= '0;
      curve       <= '0;
      bend        <= '0;
      slope_term  <= '0;
      gain_term   <= '0;
      denominator <= '0;
      remainder   <= '0;
      divisor     <= '0;
      quotient    <= '0;
      over        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (multiply_start) issued <= 1'b1;
      if (multiply_done)  issued <= 1'b0;

      case (step)
        IDLE:
          if (start) step <= SPAN;

        SPAN: begin
          b2        <= $signed({2'b00, count_high}) - $signed({2'b00, count_low});
          a2        <= $signed({3'b000, count_high}) + $signed({3'b000, count_low})
                     - $signed({2'b00, count_mid, 1'b0});
          step      <= SQUARE;
        end

        SQUARE:
          if (multiply_done) begin
            b2_square <= product[23:0];
            edge_low  <= 22'sd98 * $signed({1'b0, count_mid}) - 22'sd35 * b2 + 22'sd25 * a2;
            edge_high <= 22'sd98 * $signed({1'b0, count_mid}) + 22'sd35 * b2 + 22'sd25 * a2;
            step      <= FIT_MID;
          end

        FIT_MID:
          if (multiply_done) begin
            offset  <= $signed({4'b0000, word_now, 10'd0}) - $signed({2'b00, product[36:0]});
            step    <= BOUND_LOW;
          end

        BOUND_LOW:
          if (multiply_done) begin
            bound_low <= edge_low[21] ? -$signed(product[47:0]) : $signed(product[47:0]);
            step      <= BOUND_HIGH;
          end

        BOUND_HIGH:
          if (multiply_done) begin
            bound_high <= edge_high[21] ? -$signed(product[47:0]) : $signed(product[47:0]);
            step       <= CURVE;
          end

        CURVE:
          if (multiply_done) begin
            curve   <= product[48:0];
            in_band <= bound_low <= $signed({6'd0, target}) && $signed({6'd0, target}) <= bound_high;
            step    <= BEND;
          end

        BEND:
          if (multiply_done) begin
            bend <= (a2[14] != offset[38]) ? -$signed(product[54:0]) : $signed(product[54:0]);
            step <= SLOPE;
          end

        SLOPE:
          if (multiply_done) begin
            slope_term <= product[36:0];
            step       <= GAIN;
          end

        GAIN:
          if (multiply_done) begin
            gain_term <= product[42:0];
            step      <= SUM;
          end

        SUM: begin
          denominator <= (bent_curve <<< 4) + (bent_curve <<< 3) + bent_curve;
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
          if (slope_bad || over || quotient > 7'd47) begin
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

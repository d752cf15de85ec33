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
  input  logic [14:0] word_fit,
  input  logic [14:0] word_now,
  input  logic [4:0]  entry,
  output logic        done,
  output logic [4:0]  code,
  output logic        saturated,
  output logic        slope_bad,
  output logic        in_band
);

  // Counts c0, c1, c2 at 0.5, 0.85 and 1.2 V give the parabola
  // c(u) = c1 + b u + a u^2 with u = (vctl - 0.85 V) / 0.35 V. Seen from a
  // new word the target moves to T = 1024 word_now / word_fit counts of the
  // fit, and with b2 = c2 - c0, a2 = c2 + c0 - 2 c1 and d = T - c1
  //   pump + 16 = (entry + 16) 0.21 T b2 / (b2^2 + 4 a2 d),
  // rounded half up. In band means |98 d - 25 a2| <= 35 b2, T between the
  // parabola at 0.6 V and 1.1 V.
  //
  // The words enter as their top 15 bits, which hold the ratio to 1e-4, and
  // T is taken in half counts (T2, d2). b2, a2 and d2 are shifted left
  // together until b2 has 10 bits; a fit whose a2 or d2 overflows on the way
  // is beyond any band's reach and reads slope_bad. The denominator is
  // brought under 2^11 by a shift that the product's exponent takes back,
  // 0.21 is 215/1024 (0.019% low), and the code is a five-step restoring
  // divide of U - 31 V by 2 V with U = 2 (pump + 16) V. calrule.py holds the
  // same steps, floor for floor. At most about 120 cycles.

  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] WORD        = 4'd1;
  localparam logic [3:0] SPAN        = 4'd2;
  localparam logic [3:0] BEND        = 4'd3;
  localparam logic [3:0] OFFSET      = 4'd4;
  localparam logic [3:0] NORMALISE   = 4'd5;
  localparam logic [3:0] BAND        = 4'd6;
  localparam logic [3:0] DENOMINATOR = 4'd7;
  localparam logic [3:0] DEN_SHIFT   = 4'd8;
  localparam logic [3:0] TIMES_ENTRY = 4'd9;
  localparam logic [3:0] TIMES_GAIN  = 4'd10;
  localparam logic [3:0] TIMES_SPAN  = 4'd11;
  localparam logic [3:0] SCALE       = 4'd12;
  localparam logic [3:0] ROUND       = 4'd13;
  localparam logic [3:0] DIVIDE      = 4'd14;
  localparam logic [3:0] CHECK       = 4'd15;

  localparam logic [3:0] FROM_NONE     = 4'd0;
  localparam logic [3:0] FROM_WORD_NOW = 4'd1;
  localparam logic [3:0] FROM_WORD_FIT = 4'd2;
  localparam logic [3:0] FROM_LOW      = 4'd3;
  localparam logic [3:0] FROM_MID      = 4'd4;
  localparam logic [3:0] FROM_HIGH     = 4'd5;
  localparam logic [3:0] FROM_HELD     = 4'd6;
  localparam logic [3:0] FROM_SPAN     = 4'd7;
  localparam logic [3:0] FROM_BEND     = 4'd8;
  localparam logic [3:0] FROM_OFFSET   = 4'd9;
  localparam logic [3:0] FROM_SPAN_16  = 4'd10;
  localparam logic [3:0] FROM_BEND_32  = 4'd11;

  localparam logic [1:0] SUM     = 2'd0;
  localparam logic [1:0] HALF    = 2'd1;
  localparam logic [1:0] TWICE   = 2'd2;
  localparam logic [1:0] RESTORE = 2'd3;

  localparam logic [5:0] TIMES_49 = 6'd49;
  localparam logic [5:0] TIMES_25 = 6'd25;
  localparam logic [5:0] TIMES_35 = 6'd35;
  localparam logic [7:0] GAIN     = 8'd215;

  // Binary, because one-hot costs twelve more flops than it saves in logic.
  (* fsm_encoding = "none" *) logic [3:0] step;
  logic [3:0]  count;
  logic [2:0]  digit;
  logic [1:0]  part;
  logic        second, flip;
  logic signed [4:0] exponent;

  // The accumulator is 18 bits and its sum 19, so that the signed steps keep
  // their sign and the unsigned ones a carry or borrow.
  logic [17:0] acc;
  logic [16:0] held;
  logic [9:0]  span;
  logic signed [10:0] bend;
  logic signed [11:0] offset;

  logic [3:0]  source;
  logic        subtract, from_zero, signed_step;
  logic [1:0]  mode;
  logic [17:0] operand, acc_in, acc_next;
  logic [18:0] sum;
  logic        negative;
  logic [5:0]  entry_16;
  logic        last;

  assign entry_16 = {entry[4], ~entry[4], entry[3:0]};
  assign digit    = 3'd5 - count[2:0];

  // quotient bits shift into offset, which the divide no longer needs
  assign code = offset[4:0];

  // ==========================================================================
  // Datapath
  // ==========================================================================

  // bend and offset are signed in the signed steps; bend holds the
  // unsigned divisor V in the last ones
  always_comb
    case (source)
      FROM_WORD_NOW: operand = 18'(word_now);
      FROM_WORD_FIT: operand = 18'({word_fit, 1'b0});
      FROM_LOW:      operand = 18'(count_low);
      FROM_MID:      operand = 18'(count_mid);
      FROM_HIGH:     operand = 18'(count_high);
      FROM_HELD:     operand = 18'(held);
      FROM_SPAN:     operand = 18'(span);
      FROM_BEND:     operand = {{7{signed_step & bend[10]}}, bend};
      FROM_OFFSET:   operand = {{6{offset[11]}}, offset};
      FROM_SPAN_16:  operand = 18'({span, 4'd0});
      FROM_BEND_32:  operand = {{2{signed_step & bend[10]}}, bend, 5'd0};
      default:       operand = '0;
    endcase

  assign acc_in   = from_zero ? '0 : acc;
  assign sum      = {signed_step & acc_in[17], acc_in}
                  + ({signed_step & operand[17], operand} ^ {19{subtract}}) + 19'(subtract);
  assign negative = sum[18];

  always_comb
    case (mode)
      HALF:    acc_next = sum[18:1];
      TWICE:   acc_next = {sum[16:0], 1'b0};
      RESTORE: acc_next = negative ? {acc[16:0], 1'b0} : {sum[16:0], 1'b0};
      default: acc_next = sum[17:0];
    endcase

  // ==========================================================================
  // Step controls
  // ==========================================================================

  always_comb begin
    source      = FROM_NONE;
    subtract    = 1'b0;
    from_zero   = 1'b0;
    signed_step = 1'b0;
    mode        = SUM;
    last        = 1'b0;
    case (step)
      IDLE: begin
        source    = start ? FROM_WORD_NOW : FROM_NONE;
        from_zero = start;
      end

      // T2 = 2048 word_now / word_fit, one quotient bit a cycle
      WORD: begin
        source   = FROM_WORD_FIT;
        subtract = 1'b1;
        mode     = RESTORE;
        last     = count == 4'd12;
      end

      // b2 = c2 - c0, a2 = c2 + c0 - 2 c1 and d2 = T2 - 2 c1, each checked
      // in the cycle after its last term
      SPAN: begin
        signed_step = 1'b1;
        source      = (count == 4'd0) ? FROM_HIGH : (count == 4'd1) ? FROM_LOW : FROM_NONE;
        from_zero   = count == 4'd0;
        subtract    = count == 4'd1;
        last        = count == 4'd2;
      end

      BEND: begin
        signed_step = 1'b1;
        case (count)
          4'd0:       source = FROM_HIGH;
          4'd1:       source = FROM_LOW;
          4'd2, 4'd3: source = FROM_MID;
          default:    source = FROM_NONE;
        endcase
        from_zero = count == 4'd0;
        subtract  = count == 4'd2 || count == 4'd3;
        last      = count == 4'd4;
      end

      OFFSET: begin
        signed_step = 1'b1;
        source      = (count == 4'd0) ? FROM_HELD : (count <= 4'd2) ? FROM_MID : FROM_NONE;
        from_zero   = count == 4'd0;
        subtract    = count == 4'd1 || count == 4'd2;
        last        = count == 4'd3;
      end

      // 49 d2 - 25 a2 by Horner's rule over six digits, its sign, then the
      // same with that sign taken out and 35 b2 taken off
      BAND: begin
        signed_step = 1'b1;
        case (part)
          2'd0: begin
            source    = TIMES_49[digit] ? FROM_OFFSET : FROM_NONE;
            subtract  = flip;
            from_zero = count == 4'd0;
          end
          2'd1: begin
            source   = TIMES_25[digit] ? FROM_BEND : FROM_NONE;
            subtract = !flip;
          end
          default: begin
            source   = TIMES_35[digit] ? FROM_SPAN : FROM_NONE;
            subtract = 1'b1;
          end
        endcase
        last = count == 4'd5 && part == (second ? 2'd2 : 2'd1);
        if (part == (second ? 2'd2 : 2'd1) && count != 4'd5) mode = TWICE;
      end

      // (b2'^2 + 2 a2' d2') / 2^7 in one LSB-first pass, each digit of d2'
      // taking b2' in one cycle and a2' in the next; d2's sign digit weighs
      // -2^11 and is taken off without the halving
      DENOMINATOR: begin
        signed_step = 1'b1;
        if (part == 2'd0) begin
          source    = (count <= 4'd9 && span[count]) ? FROM_SPAN_16 : FROM_NONE;
          from_zero = count == 4'd0;
        end else begin
          source   = offset[count] ? FROM_BEND_32 : FROM_NONE;
          subtract = count == 4'd11;
          mode     = (count == 4'd11) ? SUM : HALF;
        end
        last = count == 4'd11 && part == 2'd1;
      end

      DEN_SHIFT: begin
        signed_step = 1'b1;
        if (acc[17:11] != '0 && !acc[17]) mode = HALF;
      end

      // T2 (entry + 16) / 2, MSB first, then 215/256 and b2'/1024 LSB first,
      // each a floor
      TIMES_ENTRY: begin
        source    = entry_16[digit] ? FROM_HELD : FROM_NONE;
        from_zero = count == 4'd0;
        mode      = (count == 4'd5) ? HALF : TWICE;
        last      = count == 4'd5;
      end

      TIMES_GAIN: begin
        source    = GAIN[count[2:0]] ? FROM_HELD : FROM_NONE;
        from_zero = count == 4'd0;
        mode      = HALF;
        last      = count == 4'd7;
      end

      TIMES_SPAN: begin
        source    = span[count] ? FROM_HELD : FROM_NONE;
        from_zero = count == 4'd0;
        mode      = HALF;
        last      = count == 4'd9;
      end

      SCALE:
        if (exponent > 0)      mode = TWICE;
        else if (exponent < 0) mode = HALF;

      // U + V, then less 32 V
      ROUND: begin
        source   = (count == 4'd0) ? FROM_BEND : FROM_BEND_32;
        subtract = count == 4'd1;
      end

      DIVIDE: begin
        source   = FROM_BEND_32;
        subtract = 1'b1;
        mode     = (count == 4'd0 && !negative) ? SUM : RESTORE;
        last     = count == 4'd4;
      end

      CHECK: begin
        source   = FROM_BEND_32;
        subtract = 1'b1;
        mode     = RESTORE;
      end

      default: ;
    endcase
  end

  // ==========================================================================
  // Steps
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step      <= IDLE;
      count     <= '0;
      part      <= '0;
      second    <= 1'b0;
      flip      <= 1'b0;
      exponent  <= '0;
      acc       <= '0;
      held      <= '0;
      span      <= '0;
      bend      <= '0;
      offset    <= '0;
      done      <= 1'b0;
      saturated <= 1'b0;
      slope_bad <= 1'b0;
      in_band   <= 1'b0;
    end else begin
      acc   <= acc_next;
      done  <= 1'b0;
      count <= count + 4'd1;

      case (step)
        IDLE: begin
          count <= '0;
          if (start) begin
            step      <= WORD;
            exponent  <= 5'sd2;
            saturated <= 1'b0;
            slope_bad <= 1'b0;
            in_band   <= 1'b0;
          end
        end

        // 13 quotient bits, which push out whatever held had
        WORD: begin
          held <= {4'd0, held[11:0], !negative};
          if (last) next(SPAN);
        end

        SPAN:
          if (last) begin
            if (acc[17] || acc == '0 || acc[16:10] != '0) out_of_reach();
            else begin
              span <= acc[9:0];
              next(BEND);
            end
          end

        BEND:
          if (last) begin
            if (acc[17:10] != '0 && acc[17:10] != '1) out_of_reach();
            else begin
              bend <= acc[10:0];
              next(OFFSET);
            end
          end

        OFFSET:
          if (last) begin
            if (acc[17:11] != '0 && acc[17:11] != '1) out_of_reach();
            else begin
              offset <= acc[11:0];
              next(NORMALISE);
            end
          end

        NORMALISE:
          if (span[9]) begin
            next(BAND);
            part   <= '0;
            second <= 1'b0;
            flip   <= 1'b0;
          end else if (bend[10] != bend[9] || offset[11] != offset[10]) out_of_reach();
          else begin
            span     <= {span[8:0], 1'b0};
            bend     <= {bend[9:0], 1'b0};
            offset   <= {offset[10:0], 1'b0};
            exponent <= exponent + 5'sd1;
          end

        BAND:
          if (part != (second ? 2'd2 : 2'd1)) begin
            part  <= part + 2'd1;
            count <= count;
          end else begin
            part <= 2'd0;
            if (last) begin
              count  <= '0;
              second <= 1'b1;
              flip   <= negative;
              if (second) begin
                in_band <= negative || sum[17:0] == '0;
                next(DENOMINATOR);
              end
            end
          end

        DENOMINATOR:
          if (part == 2'd0) begin
            part  <= 2'd1;
            count <= count;
          end else begin
            part <= 2'd0;
            if (last) next(DEN_SHIFT);
          end

        DEN_SHIFT:
          if (acc[17] || acc == '0) out_of_reach();
          else if (acc[17:11] != '0) exponent <= exponent - 5'sd1;
          else begin
            bend <= acc[10:0];
            next(TIMES_ENTRY);
          end

        TIMES_ENTRY:
          if (last) begin
            held <= acc_next[16:0];
            next(TIMES_GAIN);
          end

        TIMES_GAIN:
          if (last) begin
            held <= acc_next[16:0];
            next(TIMES_SPAN);
          end

        TIMES_SPAN:
          if (last) next(SCALE);

        SCALE:
          if (exponent > 0 && acc[17]) clamp(5'd31);
          else if (exponent > 0) exponent <= exponent - 5'sd1;
          else if (exponent < 0) exponent <= exponent + 5'sd1;
          else next(ROUND);

        ROUND:
          if (negative) clamp((count == 4'd0) ? 5'd31 : 5'd0);
          else if (count == 4'd1) next(DIVIDE);

        DIVIDE: begin
          offset <= {offset[10:0], !negative};
          if (count == 4'd0 && !negative) step <= CHECK;
          else if (last) begin
            done <= 1'b1;
            step <= IDLE;
          end
        end

        // a second 32 V in what is left means a code past 31
        CHECK:
          if (!negative) clamp(5'd31);
          else begin
            step  <= DIVIDE;
            count <= count;
          end

        default: step <= IDLE;
      endcase
    end

  task automatic next(input logic [3:0] following);
    step  <= following;
    count <= '0;
  endtask

  task automatic clamp(input logic [4:0] value);
    offset[4:0] <= value;
    saturated   <= 1'b1;
    done        <= 1'b1;
    step        <= IDLE;
  endtask

  task automatic out_of_reach();
    slope_bad <= 1'b1;
    in_band   <= 1'b0;
    clamp(5'd31);
  endtask

endmodule

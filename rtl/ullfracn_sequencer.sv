// ============================================================================
// ullfracn_sequencer.sv : start-up, band search, calibration and release
// ============================================================================

module ullfracn_sequencer #(
  parameter int POWER_CYCLES  = 128,
  parameter int BAND_SETTLE   = 16,
  parameter int PRESET_SETTLE = 128,
  parameter int PARK_CYCLES   = 512,
  parameter int REARM_CYCLES  = 4,
  parameter int STALL_CYCLES  = 64
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        manual_band,
  input  logic        gain_cal,
  input  logic [4:0]  band_request,
  input  logic [79:0] pump_table,
  input  logic [14:0] word,
  input  logic        word_loaded,
  input  logic        ref_lost,

  input  logic [15:0] div_total,
  input  logic        window_done,
  input  logic        window_good,
  input  logic        slip,

  output logic [15:0] window_count,
  output logic        lock_window_end,

  output logic [3:0]  state,
  output logic [4:0]  band,
  output logic [4:0]  pump,
  output logic [1:0]  preset,
  output logic        pd,
  output logic        clear_a,
  output logic        share,
  output logic        track,
  output logic        set_cal_fail,
  output logic        set_lost_lock,
  output logic        set_saturated
);

  // ==========================================================================
  // States and constants
  // ==========================================================================

  localparam logic [3:0] IDLE          = 4'd0;
  localparam logic [3:0] POWER         = 4'd1;
  localparam logic [3:0] SEARCH_SETTLE = 4'd2;
  localparam logic [3:0] SEARCH_COUNT  = 4'd3;
  localparam logic [3:0] CAL_SETTLE    = 4'd4;
  localparam logic [3:0] CAL_COUNT     = 4'd5;
  localparam logic [3:0] CAL_FIT       = 4'd6;
  localparam logic [3:0] PARK          = 4'd7;
  localparam logic [3:0] TRACK_A       = 4'd8;
  localparam logic [3:0] SHARED        = 4'd9;
  localparam logic [3:0] REARM         = 4'd10;
  localparam logic [3:0] RECALC        = 4'd11;
  localparam logic [3:0] FAIL          = 4'd12;
  localparam logic [3:0] NO_REF        = 4'd13;

  localparam logic [1:0] PRESET_OFF  = 2'd0;
  localparam logic [1:0] PRESET_HOLD = 2'd2;

  localparam logic [15:0] SEARCH_TARGET = 16'd256;
  localparam logic [11:0] CAL_TARGET    = 12'd1024;
  localparam logic [9:0]  SEARCH_END    = 10'd255;
  localparam logic [9:0]  LONG_END      = 10'd1023;

  logic [10:0] wait_cycles;
  logic [9:0]  window_cycle;
  logic [15:0] window_start;
  logic [11:0] count_clamped;
  logic [15:0] last_total;
  logic [6:0]  stall;
  logic [15:0] previous_count;
  logic [1:0]  point;
  logic [11:0] counts [3];
  logic [14:0] word_fit;
  logic        fail_seen;
  logic        acquiring;
  logic        return_shared;
  logic        lost_seen;
  logic        recalc_again;

  logic        calc_start, calc_done, calc_saturated, calc_slope_bad, calc_in_band;
  logic [4:0]  calc_code;
  logic [4:0]  entry;

  // ==========================================================================
  // Count window
  // ==========================================================================

  // One window serves band search, calibration and the lock detector, which
  // never run together. Lock windows run back to back while the loop is
  // tracked, the counter wrapping at 1024.
  assign window_count    = div_total - window_start;
  assign lock_window_end = track && window_cycle == LONG_END;
  assign count_clamped = (window_count > 16'd4095) ? 12'd4095 : window_count[11:0];
  assign entry         = pump_table[5 * band[4:1] +: 5];

  // A divider that gives no edge for STALL_CYCLES reference cycles times the
  // window out. The watchdog covers the opposite case, a stopped reference.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      last_total <= '0;
      stall      <= '0;
    end else begin
      last_total <= div_total;
      if (div_total != last_total)  stall <= '0;
      else if (stall != 7'h7F)      stall <= stall + 7'd1;
    end

  // ==========================================================================
  // Fit arithmetic
  // ==========================================================================

  ullfracn_gaincalc u_calc (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .start      (calc_start),
    .count_low  (counts[0]),
    .count_mid  (counts[1]),
    .count_high (counts[2]),
    .word_fit   (word_fit),
    .word_now   (word),
    .entry      (entry),
    .done       (calc_done),
    .code       (calc_code),
    .saturated  (calc_saturated),
    .slope_bad  (calc_slope_bad),
    .in_band    (calc_in_band)
  );

  // ==========================================================================
  // Sequence
  // ==========================================================================

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      band           <= '0;
      pump           <= 5'd16;
      preset         <= PRESET_OFF;
      pd             <= 1'b1;
      clear_a        <= 1'b1;
      share          <= 1'b0;
      track          <= 1'b0;
      set_cal_fail   <= 1'b0;
      set_lost_lock  <= 1'b0;
      set_saturated  <= 1'b0;
      calc_start     <= 1'b0;
      wait_cycles    <= '0;
      window_cycle   <= '0;
      window_start   <= '0;
      previous_count <= '0;
      point          <= '0;
      counts[0]      <= '0;
      counts[1]      <= '0;
      counts[2]      <= '0;
      word_fit       <= '0;
      fail_seen      <= 1'b0;
      acquiring      <= 1'b0;
      return_shared  <= 1'b0;
      lost_seen      <= 1'b0;
      recalc_again   <= 1'b0;
    end else begin
      set_cal_fail  <= 1'b0;
      set_lost_lock <= 1'b0;
      set_saturated <= 1'b0;
      calc_start    <= 1'b0;
      window_cycle  <= window_cycle + 10'd1;
      wait_cycles   <= (wait_cycles == '0) ? '0 : wait_cycles - 11'd1;
      if (lock_window_end) window_start <= div_total;

      if (!enable) begin
        // the slowest band, so the divider starts slow at the next power-up
        state   <= IDLE;
        band    <= '0;
        preset  <= PRESET_OFF;
        pd      <= 1'b1;
        clear_a <= 1'b1;
        share   <= 1'b0;
        track   <= 1'b0;
      end else if (ref_lost && state != IDLE) begin
        // hold at 0.85 V until the watchdog sees the reference again
        state         <= NO_REF;
        preset        <= PRESET_HOLD;
        clear_a       <= 1'b1;
        share         <= 1'b0;
        track         <= 1'b0;
        set_lost_lock <= !lost_seen;
        lost_seen     <= 1'b1;
      end else begin
        lost_seen <= 1'b0;
        case (state)

          // ------------------------------------------------------------ start
          IDLE: begin
            state       <= POWER;
            pd          <= 1'b0;
            preset      <= PRESET_HOLD;
            wait_cycles <= 11'(POWER_CYCLES - 1);
          end

          POWER:
            if (wait_cycles == '0) begin
              start_search();
            end

          // ------------------------------------------------------------ band search
          SEARCH_SETTLE:
            if (wait_cycles == '0) begin
              state        <= SEARCH_COUNT;
              window_start <= div_total;
              window_cycle <= '0;
            end

          SEARCH_COUNT:
            if (stall >= 7'(STALL_CYCLES)) begin
              set_cal_fail <= 1'b1;
              state        <= FAIL;
            end else if (window_cycle == SEARCH_END) begin
              if (window_count > SEARCH_TARGET) begin
                // the nearer of the last two bands, the upper on a tie
                if (band != '0 && SEARCH_TARGET - previous_count < window_count - SEARCH_TARGET)
                  band <= band - 5'd1;
                start_calibration();
              end else if (band == 5'd31) begin
                start_calibration();
              end else begin
                previous_count <= window_count;
                band           <= band + 5'd1;
                state          <= SEARCH_SETTLE;
                wait_cycles    <= 11'(BAND_SETTLE - 1);
              end
            end

          // ------------------------------------------------------------ gain calibration
          CAL_SETTLE:
            if (wait_cycles == '0) begin
              state        <= CAL_COUNT;
              window_start <= div_total;
              window_cycle <= '0;
            end

          CAL_COUNT:
            if (stall >= 7'(STALL_CYCLES)) begin
              set_cal_fail <= 1'b1;
              state        <= FAIL;
            end else if (window_cycle == LONG_END) begin
              counts[point] <= count_clamped;
              if (point != 2'd2) begin
                point       <= point + 2'd1;
                preset      <= point + 2'd2;
                state       <= CAL_SETTLE;
                wait_cycles <= 11'(PRESET_SETTLE - 1);
              end else if (counts[0] > CAL_TARGET || count_clamped < CAL_TARGET) begin
                set_cal_fail <= 1'b1;
                state        <= FAIL;
                preset       <= PRESET_HOLD;
              end else begin
                word_fit   <= word;
                calc_start <= 1'b1;
                state      <= CAL_FIT;
                preset     <= PRESET_HOLD;
              end
            end

          CAL_FIT:
            if (calc_done) begin
              if (calc_slope_bad) begin
                set_cal_fail <= 1'b1;
                state        <= FAIL;
              end else begin
                pump          <= gain_cal ? calc_code : entry;
                set_saturated <= gain_cal && calc_saturated;
                state         <= PARK;
                wait_cycles   <= 11'(PARK_CYCLES - 1);
              end
            end

          // ------------------------------------------------------------ release and lock
          // C1 is brought back to 0.85 V before release, so the loop starts
          // near its lock point whatever the last preset was.
          PARK:
            if (wait_cycles == '0) release_a();

          // The first window after a rearm holds the loop's acquisition
          // from the phase it was released at, which can cost it an edge
          // beyond the window's spread, so it is not judged.
          TRACK_A:
            if (window_done && acquiring) begin
              acquiring <= 1'b0;
            end else if (window_done && window_good) begin
              state <= SHARED;
              share <= 1'b1;
            end else if (window_done || slip) begin
              window_failed();
            end

          SHARED:
            if ((window_done && !window_good) || slip) window_failed();

          REARM:
            if (wait_cycles == '0) release_a();

          // a word loaded while the last one was tested is tested again
          RECALC:
            if (calc_done && (recalc_again || word_loaded)) begin
              recalc_again <= 1'b0;
              calc_start   <= 1'b1;
            end else if (calc_done) begin
              if (calc_in_band && !calc_slope_bad) begin
                if (gain_cal) begin
                  pump          <= calc_code;
                  set_saturated <= calc_saturated;
                end
                state <= return_shared ? SHARED : TRACK_A;
              end else begin
                start_search();
              end
            end

          FAIL: ;

          NO_REF:
            start_search();

          default:
            state <= IDLE;
        endcase

        // new word: closed loops test the band, the rest start over
        if (word_loaded) begin
          case (state)
            IDLE, POWER, NO_REF: ;
            TRACK_A, SHARED, REARM: begin
              if (state == REARM) release_a();
              return_shared <= state == SHARED;
              calc_start    <= 1'b1;
              state         <= RECALC;
            end
            RECALC:  if (!calc_done) recalc_again <= 1'b1;
            default: start_search();
          endcase
        end
      end
    end

  // ==========================================================================
  // Steps
  // ==========================================================================

  task automatic start_search();
    state          <= manual_band ? CAL_SETTLE : SEARCH_SETTLE;
    band           <= manual_band ? band_request : 5'd0;
    preset         <= manual_band ? 2'd1 : PRESET_HOLD;
    point          <= '0;
    previous_count <= '0;
    clear_a        <= 1'b1;
    share          <= 1'b0;
    track          <= 1'b0;
    fail_seen      <= 1'b0;
    acquiring      <= 1'b0;
    recalc_again   <= 1'b0;
    wait_cycles    <= manual_band ? 11'(PRESET_SETTLE - 1) : 11'(BAND_SETTLE - 1);
  endtask

  task automatic start_calibration();
    state       <= CAL_SETTLE;
    point       <= '0;
    preset      <= 2'd1;
    wait_cycles <= 11'(PRESET_SETTLE - 1);
  endtask

  task automatic release_a();
    state        <= TRACK_A;
    preset       <= PRESET_OFF;
    clear_a      <= 1'b0;
    share        <= 1'b0;
    track        <= 1'b1;
    window_start <= div_total;
    window_cycle <= '0;
  endtask

  // A second failed window since the band was chosen starts over with a new
  // band search, so a loop that keeps slipping cannot stay in one band.
  task automatic window_failed();
    if (fail_seen) begin
      set_lost_lock <= 1'b1;
      start_search();
    end else begin
      fail_seen   <= 1'b1;
      acquiring   <= 1'b1;
      state       <= REARM;
      clear_a     <= 1'b1;
      share       <= 1'b0;
      track       <= 1'b0;
      wait_cycles <= 11'(REARM_CYCLES - 1);
    end
  endtask

endmodule

// ============================================================================
// ullfracn_ctrl.sv : logic top of the synthesizer
// ============================================================================

module ullfracn_ctrl (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,

  input  logic [3:0]  reg_addr,
  input  logic [23:0] reg_wdata,
  input  logic        reg_we,
  output logic [23:0] reg_rdata,

  output logic [4:0]  band,
  output logic [4:0]  pump,
  output logic [4:0]  trim,
  output logic [1:0]  preset,
  output logic        pd,
  output logic        clr_a,
  output logic        clr_b,
  output logic [4:0]  mod,
  output logic [15:0] sel,
  output logic        locked,
  output logic        lost_lock,
  output logic        cal_fail
);

  logic        enable, manual_band, gain_cal;
  logic [4:0]  band_request;
  logic [79:0] pump_table;
  logic [4:0]  word_n, n_div;
  logic [19:0] word_f, f_div;
  logic        word_cancel, word_dither, word_dwa;
  logic [2:0]  mode_div;
  logic        word_loaded, word_request, word_ack;
  logic [3:0]  state;
  logic [1:0]  preset_sequence;
  logic        clear_a, share, track;
  logic        set_cal_fail, set_lost_lock, set_saturated;
  logic        lost_lock_flag;
  logic [15:0] div_total, window_count;
  logic        window_end, window_done, window_good, locked_window, slip;
  logic        ref_lost_div, ref_lost_ref, locked_status;
  logic        clear_a_fall, share_fall;
  logic [15:0] sel_datapath;

  // ==========================================================================
  // Registers
  // ==========================================================================

  ullfracn_regs u_regs (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .manual_band   (manual_band),
    .gain_cal      (gain_cal),
    .band_request  (band_request),
    .trim          (trim),
    .pump_table    (pump_table),
    .word_n        (word_n),
    .word_f        (word_f),
    .word_cancel   (word_cancel),
    .word_dither   (word_dither),
    .word_dwa      (word_dwa),
    .word_loaded   (word_loaded),
    .word_request  (word_request),
    .word_ack      (word_ack),
    .band          (band),
    .pump          (pump),
    .state         (state),
    .locked        (locked_status),
    .ref_lost      (ref_lost_ref),
    .set_saturated (set_saturated),
    .set_cal_fail  (set_cal_fail),
    .set_lost_lock (set_lost_lock),
    .cal_fail      (cal_fail),
    .lost_lock     (lost_lock_flag)
  );

  // ==========================================================================
  // Sequencer and detectors
  // ==========================================================================

  ullfracn_counter u_counter (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .div_total (div_total)
  );

  // the gain unit takes the word's top 15 bits
  ullfracn_sequencer u_sequencer (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n),
    .enable          (enable),
    .manual_band     (manual_band),
    .gain_cal        (gain_cal),
    .band_request    (band_request),
    .pump_table      (pump_table),
    .word            ({word_n, word_f[19:10]}),
    .word_loaded     (word_loaded),
    .ref_lost        (ref_lost_ref),
    .div_total       (div_total),
    .window_done     (window_done),
    .window_good     (window_good),
    .slip            (slip),
    .window_count    (window_count),
    .lock_window_end (window_end),
    .state           (state),
    .band            (band),
    .pump            (pump),
    .preset          (preset_sequence),
    .pd              (pd),
    .clear_a         (clear_a),
    .share           (share),
    .track           (track),
    .set_cal_fail    (set_cal_fail),
    .set_lost_lock   (set_lost_lock),
    .set_saturated   (set_saturated)
  );

  ullfracn_lockdet u_lockdet (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .enable       (track),
    .div_total    (div_total),
    .window_count (window_count),
    .window_end   (window_end),
    .window_done  (window_done),
    .window_good  (window_good),
    .locked       (locked_window),
    .slip         (slip)
  );

  // ==========================================================================
  // Reference watchdog
  // ==========================================================================

  ullfracn_watchdog u_watchdog (
    .ref_clk  (ref_clk),
    .div_clk  (div_clk),
    .rst_n    (rst_n),
    .ref_lost (ref_lost_div)
  );

  ullfracn_sync u_lost (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (ref_lost_div),
    .q     (ref_lost_ref)
  );

  // The ref_clk side is frozen while the reference is away, so the watchdog
  // acts on the outputs directly. STATUS, read on ref_clk, takes the
  // synchronised flag instead.
  assign locked        = locked_window && !ref_lost_div;
  assign locked_status = locked_window && !ref_lost_ref;
  assign lost_lock = lost_lock_flag || ref_lost_div;
  assign preset    = ref_lost_div ? 2'd2 : preset_sequence;
  assign clr_a     = clear_a_fall || ref_lost_div;
  assign clr_b     = !share_fall || ref_lost_div;

  // ==========================================================================
  // Detector release
  // ==========================================================================

  // Clears and sharing change on the falling ref_clk edge, away from every
  // detector pulse, so detector B starts on the same divider edge as A.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      clear_a_fall <= 1'b1;
      share_fall   <= 1'b0;
    end else begin
      clear_a_fall <= clear_a;
      share_fall   <= share;
    end

  // ==========================================================================
  // Fractional datapath
  // ==========================================================================

  ullfracn_handoff u_handoff (
    .div_clk  (div_clk),
    .rst_n    (rst_n),
    .request  (word_request),
    .n_ref    (word_n),
    .f_ref    (word_f),
    .mode_ref ({word_cancel, word_dither, word_dwa}),
    .n_div    (n_div),
    .f_div    (f_div),
    .mode_div (mode_div),
    .ack      (word_ack)
  );

  ullfracn_datapath u_datapath (
    .ref_clk (ref_clk),
    .div_clk (div_clk),
    .rst_n   (rst_n),
    .n_int   (n_div),
    .f_frac  (f_div),
    .cancel  (mode_div[2]),
    .dither  (mode_div[1]),
    .dwa     (mode_div[0]),
    .mod     (mod),
    .sel     (sel_datapath)
  );

  // path A alone until detector B is released
  assign sel = share_fall ? sel_datapath : '0;

endmodule

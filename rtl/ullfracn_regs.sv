// ============================================================================
// ullfracn_regs.sv : register bank, word check and status flags
// ============================================================================

module ullfracn_regs (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic [3:0]  reg_addr,
  input  logic [23:0] reg_wdata,
  input  logic        reg_we,
  output logic [23:0] reg_rdata,

  output logic        enable,
  output logic        manual_band,
  output logic        gain_cal,
  output logic [4:0]  band_request,
  output logic [4:0]  trim,
  output logic [79:0] pump_table,

  output logic [4:0]  word_n,
  output logic [19:0] word_f,
  output logic        word_cancel,
  output logic        word_dither,
  output logic        word_dwa,
  output logic        word_loaded,
  output logic        word_request,
  input  logic        word_ack,

  input  logic [4:0]  band,
  input  logic [4:0]  pump,
  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        ref_lost,
  input  logic        set_saturated,
  input  logic        set_cal_fail,
  input  logic        set_lost_lock,
  output logic        cal_fail,
  output logic        lost_lock
);

  // ==========================================================================
  // Map
  // ==========================================================================

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_N      = 4'h1;
  localparam logic [3:0] ADDR_F      = 4'h2;
  localparam logic [3:0] ADDR_BAND   = 4'h3;
  localparam logic [3:0] ADDR_TRIM   = 4'h4;
  localparam logic [3:0] ADDR_STATUS = 4'h5;
  localparam logic [3:0] ADDR_PUMP   = 4'h6;
  localparam logic [3:0] ADDR_TABLE  = 4'h8;

  localparam logic [4:0]  N_RESET     = 5'd20;
  localparam logic [4:0]  N_LOW       = 5'd12;
  localparam logic [4:0]  N_HIGH      = 5'd24;
  localparam logic [4:0]  TRIM_RESET  = 5'd16;
  localparam logic [4:0]  ENTRY_RESET = 5'd16;

  logic        cancel, dither, dwa;
  logic [4:0]  shadow_n;
  logic [19:0] shadow_f;
  logic        refused, saturated, lost_reference;
  logic        load_write, load_pending;
  logic        pair_legal, handoff_idle, ack_ref;
  logic        unused_wdata;

  // no field reaches the top four data bits
  assign unused_wdata = &{1'b0, reg_wdata[23:20]};

  // ==========================================================================
  // Writes
  // ==========================================================================

  assign load_write = reg_we && reg_addr == ADDR_CTRL && reg_wdata[6];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable       <= 1'b0;
      cancel       <= 1'b1;
      dither       <= 1'b1;
      dwa          <= 1'b1;
      manual_band  <= 1'b0;
      gain_cal     <= 1'b1;
      shadow_n     <= N_RESET;
      shadow_f     <= '0;
      band_request <= '0;
      trim         <= TRIM_RESET;
      pump_table   <= {16{ENTRY_RESET}};
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable      <= reg_wdata[0];
          cancel      <= reg_wdata[1];
          dither      <= reg_wdata[2];
          dwa         <= reg_wdata[3];
          manual_band <= reg_wdata[4];
          gain_cal    <= reg_wdata[5];
        end
        ADDR_N:    shadow_n     <= reg_wdata[4:0];
        ADDR_F:    shadow_f     <= reg_wdata[19:0];
        ADDR_BAND: band_request <= reg_wdata[4:0];
        ADDR_TRIM: trim         <= reg_wdata[4:0];
        default:
          if (reg_addr[3:2] == ADDR_TABLE[3:2])
            pump_table[20 * reg_addr[1:0] +: 20] <= reg_wdata[19:0];
      endcase
    end

  // ==========================================================================
  // Word check and hand-off
  // ==========================================================================

  // The pair is checked as a whole, so N and F may be written in either order.
  assign pair_legal = shadow_n >= N_LOW && shadow_n <= N_HIGH
                   && !(shadow_n == N_HIGH && shadow_f != '0);

  ullfracn_sync u_ack (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (word_ack),
    .q     (ack_ref)
  );

  assign handoff_idle = word_request == ack_ref;

  // A LOAD that finds the last word still in flight waits for it, because
  // the divider side copies the word while the request is open.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      word_n       <= N_RESET;
      word_f       <= '0;
      word_cancel  <= 1'b1;
      word_dither  <= 1'b1;
      word_dwa     <= 1'b1;
      word_request <= 1'b0;
      word_loaded  <= 1'b0;
      load_pending <= 1'b0;
      refused      <= 1'b0;
    end else begin
      word_loaded <= 1'b0;
      if (load_write && !pair_legal) begin
        refused      <= 1'b1;
        load_pending <= 1'b0;
      end else if ((load_write || load_pending) && !handoff_idle) begin
        load_pending <= 1'b1;
      end else if (load_write || load_pending) begin
        word_n       <= shadow_n;
        word_f       <= shadow_f;
        word_cancel  <= load_write ? reg_wdata[1] : cancel;
        word_dither  <= load_write ? reg_wdata[2] : dither;
        word_dwa     <= load_write ? reg_wdata[3] : dwa;
        word_request <= ~word_request;
        word_loaded  <= 1'b1;
        load_pending <= 1'b0;
      end
      if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[0]) refused <= 1'b0;
    end

  // ==========================================================================
  // Status flags
  // ==========================================================================

  // Sticky until written with a one. ref_lost comes through a synchroniser,
  // and the watchdog holds it for four reference cycles after the reference
  // returns, so it is always seen here.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      saturated      <= 1'b0;
      cal_fail       <= 1'b0;
      lost_lock      <= 1'b0;
      lost_reference <= 1'b0;
    end else begin
      if (set_saturated)                                       saturated      <= 1'b1;
      else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1]) saturated      <= 1'b0;
      if (set_cal_fail)                                        cal_fail       <= 1'b1;
      else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[2]) cal_fail       <= 1'b0;
      if (set_lost_lock)                                       lost_lock      <= 1'b1;
      else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[3]) lost_lock      <= 1'b0;
      if (ref_lost)                                            lost_reference <= 1'b1;
      else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[9]) lost_reference <= 1'b0;
    end

  // ==========================================================================
  // Reads
  // ==========================================================================

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else begin
      case (reg_addr)
        ADDR_CTRL:   reg_rdata <= {18'd0, gain_cal, manual_band, dwa, dither, cancel, enable};
        ADDR_N:      reg_rdata <= {19'd0, shadow_n};
        ADDR_F:      reg_rdata <= {4'd0, shadow_f};
        ADDR_BAND:   reg_rdata <= {19'd0, band};
        ADDR_TRIM:   reg_rdata <= {19'd0, trim};
        ADDR_STATUS: reg_rdata <= {14'd0, lost_reference, state, locked, lost_lock, cal_fail, saturated,
                                   refused};
        ADDR_PUMP:   reg_rdata <= {19'd0, pump};
        default:     reg_rdata <= (reg_addr[3:2] == ADDR_TABLE[3:2])
                                ? {4'd0, pump_table[20 * reg_addr[1:0] +: 20]} : '0;
      endcase
    end

endmodule

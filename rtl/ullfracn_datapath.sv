// ============================================================================
// ullfracn_datapath.sv : fractional datapath, MASH to DAC select
// ============================================================================

module ullfracn_datapath #(
  parameter int MOD_LATENCY = 0
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [4:0]  n_int,
  input  logic [19:0] f_frac,
  input  logic        cancel,
  input  logic        dither,
  input  logic        dwa,
  output logic [4:0]  mod,
  output logic [15:0] sel
);

  // used for the first divider interval after reset only
  localparam logic [4:0] MOD_RESET = 5'd16;

  // y trails the MASH input by MASH_LATENCY cycles, and the step and carry
  // registers add two, so the word parts used after the MASH are delayed to
  // match.
  localparam int MASH_PART    = 5;
  localparam int MASH_LATENCY = (21 + MASH_PART - 1) / MASH_PART + 3;
  localparam int LATENCY      = MASH_LATENCY + 2;

  logic               dither_bit;
  logic [20:0]        mash_in;
  logic signed [2:0]  mash_out;
  logic signed [5:0]  fine_step;
  logic signed [2:0]  step_carry;
  logic signed [2:0]  phase_carry;
  logic signed [2:0]  carry;
  logic [3:0]         phase_residue;
  logic [3:0]         residue_mod;
  logic [3:0]         residue;
  logic [4:0]         mod_next;

  logic [LATENCY-1:0]      primed;
  logic [LATENCY-1:0][4:0] n_pipe;
  logic [LATENCY-1:0]      cancel_pipe;
  logic [MASH_LATENCY-1:0][3:0] f_high_pipe;
  logic                    cancel_phase, cancel_mod;

  // ==========================================================================
  // Modulator
  // ==========================================================================

  lfsr17 u_lfsr (
    .clk     (div_clk),
    .rst_n   (rst_n),
    .bit_out (dither_bit)
  );

  // Cancel mode feeds F[15:0] four places up, so the same 21-bit MASH steps
  // in sixteenths of a period. The dither bit sits one place below F, which
  // offsets the mean by a quarter of an F step (12 Hz) while dither is on.
  assign mash_in = cancel ? {f_frac[15:0], dither & dither_bit, 4'b0000}
                          : {f_frac, dither & dither_bit};

  mash11 #(.WIDTH(21), .PART(MASH_PART)) u_mash (
    .clk   (div_clk),
    .rst_n (rst_n),
    .x     (mash_in),
    .y     (mash_out)
  );

  // ==========================================================================
  // Word delayed with the MASH
  // ==========================================================================

  // Until the line has filled after reset, mod takes the undelayed N, and
  // the carry is zero, so the first LATENCY intervals are N exactly. Sixteen
  // there would put the loop tens of oscillator periods out of phase. The
  // choice is made after the encoder, where N reaches a data input of the
  // multiplexer and not its slow select input.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      primed      <= '0;
      n_pipe      <= {LATENCY{MOD_RESET}};
      cancel_pipe <= '0;
      f_high_pipe <= '0;
    end else begin
      primed      <= {primed[LATENCY-2:0], 1'b1};
      n_pipe      <= {n_pipe[LATENCY-2:0], n_int};
      cancel_pipe <= {cancel_pipe[LATENCY-2:0], cancel};
      f_high_pipe <= {f_high_pipe[MASH_LATENCY-2:0], f_frac[19:16]};
    end

  assign cancel_phase = cancel_pipe[MASH_LATENCY];
  assign cancel_mod   = cancel_pipe[LATENCY-1];

  // ==========================================================================
  // Phase accumulator and modulus
  // ==========================================================================

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      fine_step  <= '0;
      step_carry <= '0;
    end else begin
      fine_step  <= $signed({2'b00, f_high_pipe[MASH_LATENCY-1]}) + 6'(mash_out);
      step_carry <= mash_out;
    end

  phase_accumulator u_phase (
    .clk     (div_clk),
    .rst_n   (rst_n),
    .enable  (cancel_phase),
    .step    (fine_step),
    .carry   (phase_carry),
    .residue (phase_residue)
  );

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      carry       <= '0;
      residue_mod <= '0;
    end else begin
      carry       <= cancel_phase ? phase_carry : step_carry;
      residue_mod <= phase_residue;
    end

  // The modulus for each carry from -1 to 2 is encoded a cycle ahead from the
  // line's last but one stage, so only a selection lies between the carry
  // register and mod.
  for (genvar c = 0; c < 4; c++) begin : g_option
    logic [4:0] word, option;

    modulus_encoder u_encoder (
      .n_int    (n_pipe[LATENCY-2]),
      .carry    (3'(c - 1)),
      .mod_word (word)
    );

    always_ff @(posedge div_clk or negedge rst_n)
      if (!rst_n) option <= MOD_RESET;
      else        option <= word;
  end

  always_comb
    case (carry)
      -3'sd1:  mod_next = g_option[0].option;
      3'sd0:   mod_next = g_option[1].option;
      3'sd1:   mod_next = g_option[2].option;
      default: mod_next = g_option[3].option;
    endcase

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n)                 mod <= MOD_RESET;
    else if (primed[LATENCY-1]) mod <= mod_next;
    else                        mod <= n_int;

  // ==========================================================================
  // Residue alignment
  // ==========================================================================

  // A divider that applies mod one cycle late also moves its edge one cycle
  // late, so the residue is held back by the same cycle.
  generate
    if (MOD_LATENCY == 0) begin : g_residue_direct
      assign residue = residue_mod;
    end else begin : g_residue_delayed
      logic [3:0] residue_delayed;

      always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) residue_delayed <= 4'd0;
        else        residue_delayed <= residue_mod;

      assign residue = residue_delayed;
    end
  endgenerate

  // ==========================================================================
  // DAC select
  // ==========================================================================

  dwa u_dwa (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .enable  (cancel_mod),
    .rotate  (dwa),
    .residue (residue),
    .sel     (sel)
  );

endmodule

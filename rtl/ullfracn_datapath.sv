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

  // The first LATENCY intervals after reset are MOD_RESET with a zero
  // residue, while the word works its way down the pipeline. The chip runs
  // the datapath for thousands of edges before the loop is released, and the
  // model and the loop bench run it for LATENCY edges with the detectors held
  // clear, so no locked edge sees the fill. MOD_RESET is the lowest N, so
  // that bit 4 is low and bit 3 high after reset (see the mod flops below).
  localparam logic [4:0] MOD_RESET = 5'd12;

  // pipeline depth in divider edges, from the word at the input to the mod
  // that carries it
  localparam int MASH_PART    = 5;
  localparam int MASH_LATENCY = (21 + MASH_PART - 1) / MASH_PART + 3;
  localparam int LATENCY      = MASH_LATENCY + 2;

  logic               dither_bit;
  logic [20:0]        mash_in;
  logic signed [2:0]  mash_out;
  logic signed [5:0]  fine_step;
  logic signed [2:0]  step_carry;
  logic signed [2:0]  phase_carry;
  logic [3:0]         phase_residue;
  logic [3:0]         residue;
  logic [4:0]         mod_next;

  // word parts that act after the MASH
  logic [MASH_LATENCY-1:0][3:0] f_high_line;
  logic [LATENCY-2:0][4:0]      n_line;
  logic [LATENCY-3:0]           cancel_line;
  logic                         cancel_carry;

  // registers ahead of the modulus and the residue
  logic signed [2:0]  carry_mod;
  logic [4:0]         n_mod;
  logic               cancel_mod;
  logic               cancel_residue;
  logic [3:0]         residue_mod;
  logic [4:0]         mod_held;
  logic [4:0]         mod_q;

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

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      f_high_line <= '0;
      n_line      <= {(LATENCY-1){MOD_RESET}};
      cancel_line <= '0;
    end else begin
      f_high_line <= {f_high_line[MASH_LATENCY-2:0], f_frac[19:16]};
      n_line      <= {n_line[LATENCY-3:0], n_int};
      cancel_line <= {cancel_line[LATENCY-4:0], cancel};
    end

  // mode of the step that the phase accumulator takes next
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) cancel_carry <= 1'b0;
    else        cancel_carry <= cancel_line[LATENCY-3];

  // ==========================================================================
  // Fine step and phase accumulator
  // ==========================================================================

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      fine_step  <= '0;
      step_carry <= '0;
    end else begin
      fine_step  <= $signed({2'b00, f_high_line[MASH_LATENCY-1]}) + 6'(mash_out);
      step_carry <= mash_out;
    end

  phase_accumulator u_phase (
    .clk     (div_clk),
    .rst_n   (rst_n),
    .enable  (cancel_carry),
    .step    (fine_step),
    .carry   (phase_carry),
    .residue (phase_residue)
  );

  // ==========================================================================
  // Modulus
  // ==========================================================================

  // carry, N and mode registered, so that mod's fan-in is the encoder alone
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      carry_mod  <= '0;
      n_mod      <= MOD_RESET;
      cancel_mod <= 1'b0;
    end else begin
      carry_mod  <= cancel_carry ? phase_carry : step_carry;
      n_mod      <= n_line[LATENCY-2];
      cancel_mod <= cancel_carry;
    end

  modulus_encoder u_encoder (
    .n_int    (n_mod),
    .carry    (carry_mod),
    .mod_word (mod_next)
  );

  // The mod flops hold the code relative to MOD_RESET, so that each resets to
  // 0 and the gate on bit 3 is a NAND of two flops. A flop with an
  // asynchronous set is about 0.35 ns slower to its output, and an OR gate
  // 0.4 ns slower than a NAND, at the slow corner, where mod has 2.36 ns
  // after the div_clk edge.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      mod_held       <= '0;
      residue_mod    <= '0;
      cancel_residue <= 1'b0;
    end else begin
      mod_held       <= mod_next ^ MOD_RESET;
      residue_mod    <= phase_residue;
      cancel_residue <= cancel_mod;
    end

  assign mod_q = mod_held ^ MOD_RESET;

  // A mod flop that samples its D mid-change can hold any code, so bit 3 is
  // forced high while bit 4 is low and the divider never sees a modulus under 8.
  assign mod = {mod_q[4], mod_q[3] | ~mod_q[4], mod_q[2:0]};

  // ==========================================================================
  // Residue alignment
  // ==========================================================================

  // A divider that applies mod one cycle late also moves its edge one cycle
  // late, so the residue and its mode are held back by the same cycle.
  logic cancel_select;

  generate
    if (MOD_LATENCY == 0) begin : g_residue_direct
      assign residue       = residue_mod;
      assign cancel_select = cancel_residue;
    end else begin : g_residue_delayed
      logic [3:0] residue_delayed;
      logic       cancel_delayed;

      always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
          residue_delayed <= 4'd0;
          cancel_delayed  <= 1'b0;
        end else begin
          residue_delayed <= residue_mod;
          cancel_delayed  <= cancel_residue;
        end

      assign residue       = residue_delayed;
      assign cancel_select = cancel_delayed;
    end
  endgenerate

  // ==========================================================================
  // DAC select
  // ==========================================================================

  dwa u_dwa (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .enable  (cancel_select),
    .rotate  (dwa),
    .residue (residue),
    .sel     (sel)
  );

endmodule

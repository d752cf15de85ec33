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

  logic               dither_bit;
  logic [20:0]        mash_in;
  logic signed [2:0]  mash_out;
  logic signed [5:0]  fine_step;
  logic signed [2:0]  phase_carry;
  logic signed [2:0]  carry;
  logic [3:0]         phase_residue;
  logic [3:0]         residue;
  logic [4:0]         mod_next;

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

  mash11 #(.WIDTH(21)) u_mash (
    .clk   (div_clk),
    .rst_n (rst_n),
    .x     (mash_in),
    .y     (mash_out)
  );

  // ==========================================================================
  // Phase accumulator and modulus
  // ==========================================================================

  assign fine_step = $signed({2'b00, f_frac[19:16]}) + 6'(mash_out);

  phase_accumulator u_phase (
    .clk     (div_clk),
    .rst_n   (rst_n),
    .enable  (cancel),
    .step    (fine_step),
    .carry   (phase_carry),
    .residue (phase_residue)
  );

  assign carry = cancel ? phase_carry : mash_out;

  modulus_encoder u_encoder (
    .n_int    (n_int),
    .carry    (carry),
    .mod_word (mod_next)
  );

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) mod <= MOD_RESET;
    else        mod <= mod_next;

  // ==========================================================================
  // Residue alignment
  // ==========================================================================

  // A divider that applies mod one cycle late also moves its edge one cycle
  // late, so the residue is held back by the same cycle.
  generate
    if (MOD_LATENCY == 0) begin : g_residue_direct
      assign residue = phase_residue;
    end else begin : g_residue_delayed
      logic [3:0] residue_delayed;

      always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) residue_delayed <= 4'd0;
        else        residue_delayed <= phase_residue;

      assign residue = residue_delayed;
    end
  endgenerate

  // ==========================================================================
  // DAC select
  // ==========================================================================

  dwa u_dwa (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .enable  (cancel),
    .rotate  (dwa),
    .residue (residue),
    .sel     (sel)
  );

endmodule

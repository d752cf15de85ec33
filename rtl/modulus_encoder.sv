// ============================================================================
// modulus_encoder.sv : modulus to 2/3 chain control word
// ============================================================================

module modulus_encoder (
  input  logic [4:0]        n_int,
  input  logic signed [2:0] carry,
  output logic [4:0]        mod_word
);

  localparam logic signed [6:0] MOD_MIN = 7'sd8;
  localparam logic signed [6:0] MOD_MAX = 7'sd31;

  logic signed [6:0] modulus;

  assign modulus = $signed({2'b00, n_int}) + 7'(carry);

  // Saturate to the divider range. Only a word the register block should
  // have refused can get here.
  assign mod_word = (modulus < MOD_MIN) ? MOD_MIN[4:0]
                  : (modulus > MOD_MAX) ? MOD_MAX[4:0]
                  :                       modulus[4:0];

endmodule

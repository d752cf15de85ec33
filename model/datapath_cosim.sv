// ============================================================================
// datapath_cosim.sv : datapath wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ps / 1ps

// d_cosim sees one input and one output vector, because vlnggen reorders
// separate ports. The outputs are inverted here since every line leaves the
// subcircuit through a kit inverter.
module datapath_cosim #(
  parameter int N_INT       = 23,
  parameter int F_FRAC      = 1038090,
  parameter bit CANCEL      = 1'b1,
  parameter bit DITHER      = 1'b1,
  parameter bit DWA         = 1'b1,
  parameter int MOD_LATENCY = 0
) (
  input  logic [2:0]  pins_in,
  output logic [20:0] pins_out
);

  logic [4:0]  mod;
  logic [15:0] sel;

  ullfracn_datapath #(.MOD_LATENCY(MOD_LATENCY)) datapath (
    .ref_clk (pins_in[0]),
    .div_clk (pins_in[1]),
    .rst_n   (pins_in[2]),
    .n_int   (5'(N_INT)),
    .f_frac  (20'(F_FRAC)),
    .cancel  (CANCEL),
    .dither  (DITHER),
    .dwa     (DWA),
    .mod     (mod),
    .sel     (sel)
  );

  assign pins_out = ~{sel, mod};

endmodule

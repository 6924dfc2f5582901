// reetia_seq2_cosim: two columns' sequencers in one d_cosim instance
`include "reetia_seq_cg.sv"
`include "reetia_seq.sv"

// ngspice 45 runs one d_cosim instance a deck (a second one ends it with a segmentation fault), so every column's
// sequencer sits in this one top. vlnggen reorders ports, hence one vector each way:
//   in  = {en[1], en[0], rst_n, clk}
//   out = {ready[1], ready[0], cc_en[1], cc_en[0], bias_en[1], bias_en[0]}
// The .v name gives vlnggen's library its name.
module reetia_seq2_cosim (
    input  wire [3:0] in,
    output wire [5:0] out
);
  for (genvar k = 0; k < 2; k++) begin : g_column
    reetia_seq u_seq (
        .clk    (in[0]),
        .rst_n  (in[1]),
        .en     (in[2+k]),
        .bias_en(out[k]),
        .cc_en  (out[2+k]),
        .ready  (out[4+k])
    );
  end
endmodule

// reetia_seq_cosim: the sequencer for ngspice's d_cosim (Verilator library built by `ngspice vlnggen`).
// vlnggen reorders the ports of the top module, so there is one input vector and one output vector:
//   in  = {en, rst_n, clk}          d_cosim node list [en rst_n clk] (most significant bit first)
//   out = {ready, cc_en, bias_en}   d_cosim node list [ready cc_en bias_en]
// The file has a .v name because vlnggen names the library after the first argument ending in .v.
`include "reetia_seq_cg.sv"
`include "reetia_seq.sv"

module reetia_seq_cosim (
    input  wire [2:0] in,
    output wire [2:0] out
);
  reetia_seq u_seq (
      .clk    (in[0]),
      .rst_n  (in[1]),
      .en     (in[2]),
      .bias_en(out[0]),
      .cc_en  (out[1]),
      .ready  (out[2])
  );
endmodule

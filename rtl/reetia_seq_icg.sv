// reetia_seq_icg: latch-based clock gate of the wake-up sequencer.
//
// Behaviour of the kit's integrated clock gate sg13g2_slgcp_1 (GCLK, GATE, CLK, SCE), so that a
// synthesis flow can map this module onto that cell:
//   - a latch, transparent while clk is low, holds gate | sce;
//   - gclk = clk & latched enable.
// The latch closes at the rising edge of clk, so an enable that changes while clk is high (the
// benches change en just after a rising edge) reaches gclk only from the next rising edge on, and
// gclk carries no glitch. An enable set anywhere in the cycle before a rising edge, up to the
// latch's setup time, gives a full pulse of gclk at that edge.
module reetia_seq_icg (
    input  logic clk,   // free-running clock (kit pin CLK)
    input  logic gate,  // functional enable (kit pin GATE)
    input  logic sce,   // test enable, tie low in use (kit pin SCE)
    output logic gclk   // gated clock (kit pin GCLK)
);
  logic en_latched;

  always_latch begin
    if (!clk) en_latched = gate | sce;
  end

  assign gclk = clk & en_latched;
endmodule

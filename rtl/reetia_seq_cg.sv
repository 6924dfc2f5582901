// reetia_seq_cg: clock gate of the wake-up sequencer, an OR gate on the clock.
//
//   gclk = clk | ~enable
//
// The registers run on the rising edge of gclk, which is the rising edge of clk in every cycle whose low phase saw
// enable = 1. While enable is 0, gclk stays high and nothing behind the gate switches.
// Why no latch: the kit's integrated clock gate (sg13g2_slgcp_1) clocks its own latch and inverters every cycle,
// enable or not; at ff, 1.32 V, 100 C that alone is about 1.4 uA (10.5 fF a cycle), most of the 1.5 uA that the
// power-down budget leaves for the sequencer (see the design note on the idle clock gate). An OR gate whose other
// input is held high has no node that swings with clk but a small one inside its NOR stage.
// The rule that makes it glitch-free: enable may change only while clk is high. Then gclk = 1 whatever enable is,
// and enable is stable through each low phase. It holds here because enable = en | busy: en is synchronous to clk
// and changes just after a rising edge (the sequencer's interface), and busy is a function of the registers, which
// change just after a rising edge of gclk. A timing flow checks it as a clock-gating check on an OR-type gate
// (enable set up before clk falls, held after clk rises).
module reetia_seq_cg (
    input  logic clk,     // free-running clock
    input  logic enable,  // changes only while clk is high
    output logic gclk     // gated clock, high while disabled
);
  assign gclk = clk | ~enable;
endmodule

// reetia_seq_cg as the flow synthesises it: the same gate, gclk = clk | ~enable, on the kit's sg13g2_or2_1.
//
// The RTL's gate (rtl/reetia_seq_cg.sv) is a plain expression, and Yosys's ABC maps it to sg13g2_nand2b_1 with clk
// on A_N, whose own inverter then switches with clk in every cycle, in power-down too. Here the OR cell takes clk on
// A and the inverted enable on B: with B high (disabled) nothing in it swings but a small node inside its NOR stage,
// as the RTL's header says. The inversion is left to synthesis, which folds it into the enable's logic (a NOR).
// flow/seq_flow.sh proves this module equal to the RTL's before the flow runs; the flow keeps the cell untouched.
module reetia_seq_cg (
    input  logic clk,     // free-running clock
    input  logic enable,  // changes only while clk is high
    output logic gclk     // gated clock, high while disabled
);
  sg13g2_or2_1 u_or (
      .A(clk),
      .B(~enable),
      .X(gclk)
  );
endmodule

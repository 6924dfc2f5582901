* reetia_seq_load: kit standard cells that stand in for the supply current of the wake-up sequencer.
* Pins: vdd vss clk
*
* The sequencer runs in d_cosim, which draws no supply current (issue 4, case 1). Until its synthesised gate
* netlist replaces this stand-in (the architecture, section Order of work, third item), these cells carry
* the sequencer's power-down current in every bench that instantiates reetia:
*   - the clock gate, an OR of clk and not(en | busy) (rtl/reetia_seq_cg.sv): sg13g2_or2_1 with clk on A and the
*     inverted enable, 1 in power-down, on B, so its output gclk stays high; the NOR that makes not(en | busy).
*     It is the only cell that sees clk in power-down. (The kit's latch clock gate sg13g2_slgcp_1 switched 1.4 uA
*     in this place at fast_hot; see the design note on the idle clock gate.)
*   - flops of the minimal wake path on the free clock: none. en is synchronous to clk and stable through each
*     low phase, so the OR gate is the whole wake path; every register of the sequencer runs on gclk.
*   - held static: the flops and gates of the sequencer's logic, with each input tied to the rail of the
*     value it has in power-down (en = 0, rst_n = 1, every register 0).
* How the cells were counted: a quick Yosys synthesis of the RTL with the defaults CC_DELAY = 1,
* READY_DELAY = 8 (read_slang; synth -flatten; dfflibmap and abc on the kit's typical Liberty,
* sg13g2_stdcell_typ_1p20V_25C) gives 30 cells: 7 sg13g2_dfrbpq_1 and 23 gates, the clock gate's among them.
* Here: the 7 flops, the clock gate's NOR and OR, and 21 held gates whose mix (1 a21oi_1, 2 and2_1, 2 nand2_1,
* 3 nand2b_1, 2 nand3_1, 3 nor2_1, 1 nor2b_1, 2 nor3_1, 1 nor4_1, 1 o21ai_1, 1 or4_1, 2 xnor2_1) is that of an
* earlier synthesis with a latch clock gate; the count is the same within one gate. Each has its power-down inputs.
* The default is now READY_DELAY = 10: the count to CC_DELAY + READY_DELAY = 11 has the same 4 bits as the count
* to 9, so the flop count stands (not synthesised again). A counter bit (one flop and a few gates) is added when
* CC_DELAY + READY_DELAY reaches 16 and again at 32.
* The kit cells come from spice/reetia.spice, which every bench that uses this stand-in includes first.

.subckt reetia_seq_load vdd vss clk
* the clock gate: en_n = not(en | busy) = 1 in power-down; gclk = clk | en_n = 1
xcgn en_n vss vss vdd vss sg13g2_nor2_1
xcg  gclk clk en_n vdd vss sg13g2_or2_1

* the seven registers (four count bits, bias_q, cc_q, ready_q): CLK on the gated clock (high), D = 0, RESET_B = 1
xff0 q0 gclk vss vdd vdd vss sg13g2_dfrbpq_1
xff1 q1 gclk vss vdd vdd vss sg13g2_dfrbpq_1
xff2 q2 gclk vss vdd vdd vss sg13g2_dfrbpq_1
xff3 q3 gclk vss vdd vdd vss sg13g2_dfrbpq_1
xff4 q4 gclk vss vdd vdd vss sg13g2_dfrbpq_1
xff5 q5 gclk vss vdd vdd vss sg13g2_dfrbpq_1
xff6 q6 gclk vss vdd vdd vss sg13g2_dfrbpq_1

* the next-state, busy and output gates, inputs at their power-down values
* cc_en = cc_q & bias_q (0, 0); en & count-bit-3 term (0, 0)
xg01 y01 vss vss vdd vss sg13g2_and2_1
xg02 y02 vss vss vdd vss sg13g2_and2_1
* count == 0 terms (all inputs 0)
xg03 y03 vss vss vss vdd vss sg13g2_nor3_1
xg04 y04 vss vss vss vss vdd vss sg13g2_nor4_1
* next bias_q: A_N = en = 0, B = (count == 0) = 1
xg05 y05 vss vdd vdd vss sg13g2_nand2b_1
* next cc_q: A = (count == 0) = 1, B_N = en = 0
xg06 y06 vdd vss vdd vss sg13g2_nor2b_1
* en & count terms
xg07 y07 vss vss vdd vss sg13g2_nand2_1
xg08 y08 vdd vdd vdd vss sg13g2_nor2_1
* busy = cc_q | bias_q | ready_q | next bias_q (all 0)
xg09 y09 vss vss vss vss vdd vss sg13g2_or4_1
* counter increment
xg10 y10 vss vss vss vdd vss sg13g2_nand3_1
xg11 y11 vss vdd vdd vss sg13g2_xnor2_1
xg12 y12 vss vss vss vdd vss sg13g2_nand3_1
xg13 y13 vss vss vdd vss sg13g2_xnor2_1
xg14 y14 vss vdd vss vdd vss sg13g2_o21ai_1
xg15 y15 vdd vdd vdd vss sg13g2_nor2_1
xg16 y16 vss vss vss vdd vss sg13g2_a21oi_1
xg17 y17 vss vdd vdd vss sg13g2_nand2_1
xg18 y18 vdd vdd vdd vss sg13g2_nor2_1
xg19 y19 vss vss vdd vdd vss sg13g2_nor3_1
xg20 y20 vss vss vdd vss sg13g2_nand2b_1
xg21 y21 vss vdd vdd vss sg13g2_nand2b_1
.ends reetia_seq_load

# The kit's clock gate alone takes most of the sequencer's power-down budget

**What failed.** The sequencer's stand-in load (reetia_seq_load: the kit's clock gate sg13g2_slgcp_1 clocked at
100 MHz with its enable low, and the 7 flops and 21 gates of the sequencer's synthesis held in their power-down
state) draws 1.79 uA from vdd at fast_hot (ff, 1.32 V, 100 C), against the 1.5 uA that the architecture's table of
budgets leaves for the sequencer (the first case of the plan's second review). Measured in a scratch ngspice deck: the average of I(vdd) from
200 ns to 1.2 us, clk running, the load alone.

**Cause.** Split by supply (same deck, one source per group, 200 to 400 ns): the clock gate 1.43 uA, of which
about 0.03 uA is leakage (clk held high or low) and 1.39 uA is switching; the seven held flops 0.24 uA; the 21
held gates 0.14 uA. The gate's clock input drives two internal inverters (CLKb, CLKbb) and the latch's
transmission gates, which toggle every cycle whatever the enable: about 10.5 fF a cycle, C V f = 10.5 fF x 1.32 V
x 100 MHz = 1.39 uA. The kit's other clock gate, sg13g2_lgcp_1, has the same inverter chain. Gating the clock
already removed the flops' own clock load (7 flops would switch several uA more), so what is left is the gate.

**Fix.** The clock gate is now an OR of clk and not(en | busy) (rtl/reetia_seq_cg.sv), with the registers on the
rising edge of its output: the same edges as before, and no cell that switches with clk but the OR gate's NOR stage
(measured in the same scratch deck with a NOR in the gate's place: 0.024 uA for the gate, about 0.40 uA for the
whole load). Its rule, that the enable changes only while clk is high, holds because en changes just after a rising
edge and busy only after a rising edge of gclk; a timing flow checks it as a clock-gating check on an OR-type gate.
reetia_seq_load carries the new gate; the powerdown bench measures the whole circuit with it.

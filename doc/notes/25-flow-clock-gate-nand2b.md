# The flow's synthesis turned the OR clock gate into a cell that switches with clk

**What failed.** The stock flow's synthesis of the sequencer (Yosys with ABC on the kit's typical Liberty) mapped
the clock gate reetia_seq_cg, gclk = clk | ~enable, to one sg13g2_nand2b_1 with clk on A_N, whether the gate's
hierarchy was kept or not. That cell inverts A_N inside itself, so an inverter switches with clk in every cycle,
in power-down too: the very cost that the OR gate was chosen to avoid (design note "The kit's clock gate alone takes
most of the sequencer's power-down budget"). Measured in a scratch ngspice deck at fast_hot (ff, 1.32 V, 100 C),
clk at 100 MHz and the gate disabled, mean supply current from 200 ns to 1 us: sg13g2_nand2b_1 0.536 uA,
sg13g2_or2_1 (clk on A, B high) 0.023 uA.

**Cause.** ABC picks the smallest cell for the function; the RTL says nothing about which input is the clock.

**Fix.** The flow reads the sequencer's RTL with the clock gate mapped explicitly: flow/reetia_seq_cg_or2.sv is the
same module on the kit's sg13g2_or2_1, clk on A and the inverted enable on B (the inversion is left to synthesis,
which folds it into the enable's logic as a NOR). flow/seq_flow.sh proves it equal to the RTL's gate with Yosys
before the flow runs, the flow keeps the cell untouched (set_dont_touch), and the timing report checks that the
clock gating checks end at u_cg.u_or with clk on its pin A. The supply and power-down benches simulate this netlist.

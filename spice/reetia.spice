* reetia: the whole IP, reetia_analog with the wake-up sequencer (a level above the leaf cells, not a cell).
* Pins: vdd vss iin out vcm vpc ibias clk rst_n en ready range0 range1
*   clk: 100 MHz; rst_n: asynchronous, active low, held low after vdd rises until the bias has settled;
*   en: synchronous to clk (changed just after a rising edge); ready: logic level 0 / vdd;
*   range0, range1: the feedback range (00 and 11 20 kohm, 01 10 kohm, 10 40 kohm), changed only in power-down.
* The sequencer (rtl/reetia_seq.sv) runs in d_cosim from the Verilator library that `make cosim` builds;
* $ROOT is the project's root. d_cosim draws no supply current: the benches that judge supply current
* (supply, powerdown) add reetia_seq_gates beside this circuit, the sequencer's gate netlist from the flow's
* synthesis on the kit's cells (`make netlist`), run from the same clk, rst_n and en, so that their figures hold the
* real logic's current awake and powered down. The other benches leave those cells out: their clocked registers slow
* a run by two to three times.
.include reetia_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt reetia vdd vss iin out vcm vpc ibias clk rst_n en ready range0 range1
xana vdd vss iin out vcm vpc ibias bias_en cc_en range0 range1 reetia_analog

* pins to logic: one threshold at vdd/2 (the bench drives rail to rail); 100 ps delays, not the 1 ns default
aseq_in [clk rst_n en] [d_clk d_rst_n d_en] reetia_seq_adc
.model reetia_seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* the sequencer: node lists most significant bit first, in = {en, rst_n, clk}, out = {ready, cc_en, bias_en}
aseq [d_en d_rst_n d_clk] [d_ready d_cc_en d_bias_en] reetia_seq_cosim
.model reetia_seq_cosim d_cosim (simulation="$ROOT/build/cosim/reetia_seq_cosim.so" delay=100p)

* logic to levels 0 / vdd, then the drive that the synthesised netlist's outputs will have (design review R16):
* the flow buffers each output port with the kit platform's least buffer (MIN_BUF_CELL, sg13g2_buf_1), so a
* sg13g2_buf_1 of the kit's cells, fed from vdd, sits between each bridge and its load: bias_en and cc_en drive the
* core's own driver gates through the wiring of reetia_analog; ready is the pin
aseq_out [d_bias_en d_cc_en d_ready] [bias_en_q cc_en_q ready_q] reetia_seq_dac
.model reetia_seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
xob_bias bias_en bias_en_q vdd vss sg13g2_buf_1
xob_cc   cc_en   cc_en_q   vdd vss sg13g2_buf_1
xob_rdy  ready   ready_q   vdd vss sg13g2_buf_1
.ends reetia

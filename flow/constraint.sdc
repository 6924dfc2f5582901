# reetia_seq: timing constraints for the kit's stock OpenROAD flow and for the sign-off timing of flow/seq_sta.tcl.
# The interface (rtl/reetia_seq.sv): clk 100 MHz; en synchronous to clk, set just after a rising edge; rst_n
# asynchronous, active low; bias_en, cc_en and ready drive the analog core's switch drivers, not registers.
current_design reetia_seq

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# en: launched by the host on clk's rising edge and changed just after it (the bench: 0 to 0.1 ns after). The
# least delay is 0 (it holds the clock gate's hold check: en may not change before clk has risen at the gate);
# the most is 20% of the period. The clock gate needs en settled before clk falls, half a period later.
set_input_delay -clock clk -min 0.0 [get_ports en]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports en]

# rst_n: its fall forces the registers and the outputs low at once (asynchronous, timed to the outputs like any
# path); its rise ends the reset. With en low the clock gate holds gclk high, so no register edge can meet it; but a
# reset in mid-read (en high, the modes bench) releases it with the registers clocked, so its rise is timed as en's
# change is, just after a rising edge of clk (the benches: 0.1 to 1 ns after), in the registers' recovery and
# removal checks.
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]

# The clock gate (u_cg.u_or, an OR of clk and the inverted enable): the timer infers its checks where clk meets
# the enable. Setup: the enable settles before clk falls. Hold: it changes only after clk has risen again, at the
# rising edge that ends the low phase, the same edge that launches its next value. OpenSTA's cycle accounting puts
# the hold of an OR-type (active-low) gate on the rising edge one period before that, which passes an enable that
# changes up to a whole period too early (checked on this design: en 1 ns before the edge passed with 9.9 ns of
# slack). A hold multicycle of -1 moves the check onto its own edge (the same en then fails by 0.11 ns).
set_multicycle_path -hold -1 -to [get_pins u_cg.u_or/B]

# Outputs: levels for the core's switch drivers; 20% of the period left for the wiring to them.
set_output_delay -clock clk -min 0.0 [get_ports {bias_en cc_en ready}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {bias_en cc_en ready}]

# Drive and load at the ports: the host drives en and rst_n with a kit buffer. bias_en's load is the core's
# switch drivers and delay line (some 3.9 um2 of gate, about 50 fF with overlaps) and 100 um of wiring to them
# (12 fF, the level above's estimate); cc_en's and ready's are smaller. Each output gets bias_en's 70 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {en rst_n}]
set_load 0.070 [get_ports {bias_en cc_en ready}]

# On-chip variation: 5% on cell and net delays, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The timer checked the OR clock gate's hold one period too early

**What failed.** The timer (OpenSTA in OpenROAD) inferred the clock gating checks at the OR cell u_cg.u_or, but its
hold check compared the enable launched at a rising edge of clk with the rising edge one period before it: with en
set to change 1 ns before clk rises (the min input delay at -1 ns, a real glitch on gclk), the check still passed
with 9.89 ns of slack at the slow corner.

**Cause.** OpenSTA's cycle accounting places a gated clock's hold "in the same cycle as the setup check". For an
AND-type (active-high) gate that is right; for an OR-type (active-low) gate, whose setup is on the falling edge,
it picks the rising edge before the low phase instead of the one that ends it, one period early.

**Fix.** flow/constraint.sdc adds set_multicycle_path -hold -1 -to the OR cell's enable pin, which moves the check onto
the rising edge that ends the low phase (launch and capture on the same edge). With it, the same -1 ns input delay
fails by 0.11 ns, and the design's own constraints give 0.887 ns at slow and 0.380 ns at fast. The flow repairs
against the corrected check, and flow/seq_figures.py refuses a gating hold path whose launch and capture edges
differ.

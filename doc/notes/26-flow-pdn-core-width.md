# The platform's power grid did not fit a core sized for 30 cells

**What failed.** The stock flow stopped at its power grid step: "[ERROR PDN-0185] Insufficient width (52.80 um) to
add straps on layer TopMetal1", with CORE_UTILIZATION = 20 (the example design's value) for the sequencer's 572 um2
of cells.

**Cause.** The ihp-sg13g2 platform's grid puts its TopMetal1 and TopMetal2 straps 13.6 um into the core and needs
some 40 um for them; a 20% core for 30 cells is only 53 um wide.

**Fix.** CORE_UTILIZATION = 10 in flow/config.mk (a core of about 75 um); the platform's grid is kept as it is.

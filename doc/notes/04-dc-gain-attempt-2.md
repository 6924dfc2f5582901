# Open-loop DC gain: attempt 2, a self-cascode mirror, is not enough alone

**What failed.** After attempt 1 (the design note "Open-loop DC gain: attempt 1"), the dc_gain row (at least 60 dB at
every corner) still missed at the read level at slow_hot, where out sits at 0.89 V on a 1.08 V supply and M5 has
only 0.18 V across it.

**Cause.** Two limits multiply. Stage 1 is capped by the mirror's output conductance: the kit's lv NMOS has 4 V of
Early voltage at V_DS = V_GS3 even at L = 2 um. Stage 2 at the read level at slow_hot is capped by M5 near the edge
of saturation (gds5 about I5 / 1.0 V at the first cut's L = 0.3 um) and by M6's own gds (about 23 dB at idle by
attempt 1's sweeps). Re-sizing the pair (120 / 0.6 um for V_A2 = 6 V) and every vbp source (L = 0.5 um, 0.4 uA per
square, gds5 = I5 / 1.6 V at slow_hot) raised both, but by the hand relations in reetia_core stage 1 then gives at
most 33 to 34 dB with a plain mirror, and stage 2 at the slow_hot read level about 24 dB with a plain M6.

**Fix (part).** M3 and M4 are drawn as split-length (self-cascode) devices on one gate: a long lower part
(9 / 1 um, in triode) under a 4x wider, shorter upper part (36 / 0.5 um). The upper part holds the lower part's
drain still; the mirror's V_A rises from about 4 V to 6.6 V and stage 1 to 35 to 36 dB. Still one mirror with one
diode node, so the specification's topology stands. Stage 2 needs its own boost: attempt 3.

This note was written after the fact from the design comments in reetia_core; the run's own record of the
intermediate simulated figure was lost with its run folder, so no figure of attempt 2 alone is quoted here.

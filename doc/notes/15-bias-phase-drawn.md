# The bias phase on the drawn core

**What failed.** With the drawn core extracted (the whole signoff run of the circuits of commit cc2a1ab, the first
on the extraction), out at the end of the bias phase stood -41.9 mV from vcm at slow_cold (the project row
bias_phase_out allows 50; the schematic gave -14.5 mV), and the planted fault of design review R13 (MU5, the slice
of M5 that feeds X's bias-phase replica, with its gate on vbp: tests/faults/replica_on_vbp.patch) was no longer
caught: it moved out_pre_mv to +27 to +34 mV at the four corners, within the row. The fault had patched only the
schematic, which the whole circuit no longer simulates; patched in the layout too, it gives those figures.

**Cause.** The bias phase is one clock cycle, 10 ns. In power-down vcn, the cascode bias of M6C and of the
replicas, is clamped to vss (a cascode gate left high leaks microamperes at ff, 100 C); at release MCB's 16 uA and
the start-up unit's 2 uA charge it to 0.83 V. The drawn vcn carries 40 fF of wiring (the estimate was 7 fF), and at
slow_cold it is still rising when cc_en comes (0.67 V 7 ns into the phase against 0.80 V on the schematic; probe of
the wake bench at slow_cold on the extraction and on the core's schematic, with x, vxr, vcn, vbs and out saved).
So out ends the phase on the slope of its recovery from the release kick (it rises to 0.75 V and falls back),
and where it ends depends on that slope more than on how well the replica balances M5 and M6. The replica's
balance, which the fault upsets, is now a 30 to 70 mV part of a figure that the transient dominates.

**Tried.** MCB and the diode MCN doubled (40 um and 0.6 um, so the same vcn at twice the current), on the core's
schematic with 33 fF added on vcn: vcn reaches its level 3 ns sooner and overshoots, and out ends the phase at
+44 mV at slow_cold. Not taken.

**Fix, so far.** None in the circuit yet: the row is met at every corner on the extracted core (-2.9 / -41.9 /
-18.3 / -5.3 mV), with 8 mV to spare at slow_cold. The MU5 fault stays in, a listed miss on signoff/pending. A
slip that the row does catch on the drawn core is planted beside it: X's bias-phase switch wired to vxa, the
chain's replica fed from vbp, instead of vxr (tests/faults/x_park_on_vxa.patch, the schematic and the layout
alike): out_pre_mv 50.4 / 36.9 / 54.6 / 51.5 mV (`signoff sim signoff/reetia.toml wake` at each corner on a
patched copy). What would hold out near vcm whatever vcn does: park vcn in power-down near its level with the
cascodes' sources open, or give the bias phase more of vcn's rise.

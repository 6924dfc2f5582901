# The wake bench's length

**What failed.** CI on a clean clone took 48.5 minutes (306.7 core-minutes on 8 cores), over its 30, and the wake
deck ran about 40 times in it: at the four corners, in two more ranges, in ten mismatch samples, in the bias and
park blocks' own configurations, and for two planted faults at every corner. A wake deck with 1 us of power-down in
place of 3 us, the cut that the design review of the drawn blocks proposed, did not give the same wake: at typ the
wake-up moved 0.8 ns, out_pre_mv 1.4 mV, the charge that vpc gives over the wake from +0.080 to -0.949 pC (its row
allows 1 pC either way) and its largest running charge from 0.875 to 1.556 pC (`signoff sim signoff/reetia.toml
wake --corner typ` on each deck).

**Cause.** In power-down out and iin float and fall together through the column's 200 kohm with a time constant of
about 650 ns. After 1 us they still stand near 0.1 V, after 3 us near 6 mV, so the wake's precharge starts from
another level and draws another charge from vpc. The power-down's length is part of what the wake bench tests.

**Fix.** The power-down stays 3 us. What changed: the awake span before it is shorter (the read from 406 ns, entry
at 806 ns), and the clock stops after its edge at 895 ns and runs again from 3705 ns. Inside that span en is low,
every register of the sequencer is clear and its clock gate is closed, so its registers see no edge either way and
the analog circuit does not see the clock at all (it feeds d_cosim's bridge alone). Without the clock's corners the
simulator takes about half as many steps in the power-down. At typ every figure of the new deck is within
0.03 mV, 0.02 ns and 0.001 pC of the old one, in 185 s in place of 277 s of CPU time (both decks run alone by
`signoff sim`). The power-up deck's clock starts ten cycles before rst_n rises and stops eight cycles after en
falls, for the same reason: at typ its figures equal the old deck's to 0.01 ns and 0.4 ns of vbp's settling.

The planted faults on row bias_phase_out (replica_on_vbp, x_park_on_vxa) now rerun a bench of 60 ns, bias_phase,
which wakes the circuit from its power-down operating point and reads out_pre_mv as the wake bench does: -2.17 mV
at typ against the wake bench's -2.70 mV.

# The wake bench's length

**What failed.** CI on a clean clone of commit d5caf96 took 48.5 minutes (306.7 core-minutes on 8 cores), over its
30, and the wake deck ran about 40 times in it: at the four corners, in two more ranges, in ten mismatch samples, in
the bias and park blocks' own configurations, and for two planted faults at every corner. Two cuts that looked
free did not give the same figures:

- A wake deck with 1 us of power-down in place of 3 us, the cut that the design review of the drawn blocks proposed:
  at typ the wake-up moved 0.8 ns, out_pre_mv 1.4 mV, the charge that vpc gives over the wake from +0.080 to
  -0.949 pC (its row allows 1 pC either way) and its largest running charge from 0.875 to 1.556 pC (`signoff sim
  signoff/reetia.toml wake --corner typ` on each deck).
- A 60 ns bench that wakes the circuit from its power-down operating point and reads out_pre_mv, for the two planted
  faults on row bias_phase_out: it read -2.17 / 53.24 / 19.87 / -0.87 mV at typ / slow_cold / slow_hot / fast_hot
  against the wake bench's -2.70 / -12.56 / 20.57 / -0.84 mV, over the row's 50 mV at slow_cold (a clean-clone CI
  run of commit 6772300).

**Cause.** In power-down out and iin float and fall together through the column's 200 kohm with a time constant of
about 650 ns. After 1 us they still stand near 0.1 V, after 3 us near 6 mV, so the wake's precharge starts from
another level and draws another charge from vpc. The power-down's length is part of what the wake bench tests. At
slow_cold the bias phase rings: q swings from 0.72 to 0.24 V and back within its 10 ns, so out_pre_mv, q's value
0.5 ns before cc_en rises, is a sample of a ringing waveform and moves by tens of mV with the state that the wake
starts from.

**Fix.** The wake deck keeps its 3 us of power-down and the faults stay on it. What changed:

- The awake span before the power-down is shorter (the read from 406 ns, entry at 806 ns), and the clock stops
  after its edge at 895 ns and runs again from 3705 ns. Inside that span en is low, every register of the sequencer
  is clear and its clock gate is closed, so its registers see no edge either way and the analog circuit does not see
  the clock at all (it feeds d_cosim's bridge alone). Without the clock's corners the simulator takes about half as
  many steps in the power-down. At typ every figure is within 0.03 mV, 0.02 ns and 0.001 pC of the old deck's, in
  185 s in place of 277 s of CPU time. The power-up deck's clock starts ten cycles before rst_n rises and stops
  eight cycles after en falls, for the same reason: at typ its figures equal the old deck's to 0.01 ns and 0.4 ns of
  vbp's settling.
- The rows that judge only wake_ns and ready_margin_ns (the ten mismatch samples, the 10 and 40 kohm ranges, the
  bias and park blocks' own configurations) use wake_short, the wake-up alone from the power-down operating point,
  where every node has settled. It agrees with the wake bench within 0.11 ns at typ, slow_hot and fast_hot (42 to
  60 s of CPU time against about 190 s), within 0.04 ns at slow_cold in the bias block's configuration and within
  0.16 ns in the 40 kohm range at typ. The compare bench wakes both of its circuits the same way: at typ 82.03 and
  1495.4 ns, ratio 18.23, against 81.97, 1495 and 18.23.
- The modes bench runs in three parts, one run each, side by side; each event's wake figure is within 0.1 ns of the
  single deck's at typ but for the first of the back-to-back reads, which now follows the awake span instead of
  another event (80.38 against 79.82 ns).
- The settle, supply and range-change decks spend less time awake before their events.

A tmax of 1 ns in place of the 0.5 ns that `tran 0.5n` sets was tried too and dropped: it cut the wake deck's time
by a quarter but moved one event of the modes bench from 79.87 to 92.02 ns, since a settling figure is the last exit
from a band and a ringing tail can touch that band's edge.

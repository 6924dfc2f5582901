# The wake bench's length

**What failed.** CI on a clean clone of commit d5caf96 took 48.5 minutes (306.7 core-minutes on 8 cores), over its
30, and the wake deck ran about 40 times in it: at the four corners, in two more ranges, in ten mismatch samples, in
the bias and park blocks' own configurations, and for two planted faults at every corner. Four cuts that looked
free did not give the same figures:

- A wake deck with 1 us of power-down in place of 3 us, the cut that the design review of the drawn blocks proposed:
  at typ the wake-up moved 0.8 ns, out_pre_mv 1.4 mV, the charge that vpc gives over the wake from +0.080 to
  -0.949 pC (its row allows 1 pC either way) and its largest running charge from 0.875 to 1.556 pC (`signoff sim
  signoff/reetia.toml wake --corner typ` on each deck).
- A 60 ns bench that wakes the circuit from its power-down operating point and reads out_pre_mv, for the two planted
  faults on row bias_phase_out: it read -2.17 / 53.24 / 19.87 / -0.87 mV at typ / slow_cold / slow_hot / fast_hot
  against the wake bench's -2.70 / -12.56 / 20.57 / -0.84 mV, over the row's 50 mV at slow_cold (a clean-clone CI
  run of commit 6772300).
- The settle bench with its step at 506 ns in place of 1006 ns: vbp_kick_read went from 0.014 to 0.209 mV at typ,
  since vbp still creeps by 0.37 mV from 400 to 1000 ns after the wake (a clean-clone CI run of commit 060c852).
- wake_short (below) for the 10 and 40 kohm ranges' wake rows: within 0.5 ns of the wake bench at typ, slow_hot and
  fast_hot, but 1.04 and 1.39 ns faster at slow_cold (the same run).

**Cause.** In power-down out and iin float and fall together through the column's 200 kohm with a time constant of
about 650 ns. After 1 us they still stand near 0.1 V, after 3 us near 6 mV, so the wake's precharge starts from
another level and draws another charge from vpc. The power-down's length is part of what the wake bench tests. At
slow_cold the bias phase rings: q swings from 0.72 to 0.24 V and back within its 10 ns, so out_pre_mv, q's value
0.5 ns before cc_en rises, is a sample of a ringing waveform and moves by tens of mV with the state that the wake
starts from. At slow_cold the leakage is smallest, so 3 us leave some nodes short of where a settled power-down has
them, and the other ranges' wake-up moves by a nanosecond with that. After the wake, vbp creeps for half a
microsecond, so a read step must come well after it for its kick to be vbp's own.

**Fix.** The wake deck keeps its 3 us of power-down and the faults stay on it. What changed:

- The awake span before the power-down is shorter (the read from 406 ns, entry at 806 ns), and the clock stops
  after its edge at 895 ns and runs again from 3705 ns. Inside that span en is low, every register of the sequencer
  is clear and its clock gate is closed, so its registers see no edge either way and the analog circuit does not see
  the clock at all (it feeds d_cosim's bridge alone). Without the clock's corners the simulator takes about half as
  many steps in the power-down. At typ every figure is within 0.03 mV, 0.02 ns and 0.001 pC of the old deck's, in
  185 s in place of 277 s of CPU time. The power-up deck's clock starts ten cycles before rst_n rises and stops
  eight cycles after en falls, for the same reason: at typ its figures equal the old deck's to 0.01 ns and 0.4 ns of
  vbp's settling.
- The ten mismatch samples and the bias and park blocks' own configurations, whose rows judge only wake_ns and
  ready_margin_ns, use wake_short, the wake-up alone from the power-down operating point, where every node has
  settled. In the run of commit 060c852 it agrees with the old wake deck's run within 0.10 ns in every mismatch
  sample and within 0.08 ns in the bias and park blocks' rows at every corner, at 42 to 60 s of CPU time against
  about 190 s. The 10 and 40 kohm ranges keep the wake bench.
- The compare bench wakes both of its circuits the same way. The circuit with the hold block wakes within 0.2 ns of
  the old deck; the plain circuit at typ, slow_cold and slow_hot within 11 ns of about 1.5 to 1.8 us, but at
  fast_hot in 1405 ns against 1545 ns, so the ratio there is 15.8 against 17.4 (row hold_speedup, at least 5).
- The modes bench runs in three parts, one run each, side by side; each event's wake figure is within 0.1 ns of the
  single deck's at typ but for the first of the back-to-back reads, which now follows the awake span instead of
  another event (80.38 against 79.82 ns).
- The supply and range-change decks spend less time awake before their events (idd_ma 0.819535 against
  0.819536 mA, range_change's figures within 0.02 ns).

A tmax of 1 ns in place of the 0.5 ns that `tran 0.5n` sets was tried too and dropped: it cut the wake deck's time
by a quarter but moved one event of the modes bench from 79.87 to 92.02 ns, since a settling figure is the last exit
from a band and a ringing tail can touch that band's edge.

With these and three lanes of 8 runs in all, .ci/run on a clean clone of commit a819cfa took 27.5 minutes
(190 core-minutes), with the neighbour bench's four runs in it.

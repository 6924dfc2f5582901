# The powerup bench judged vbp against itself

**What failed.** The datasheet's 3 us of reset after power-up had 3% of margin at slow_hot (vbp settled at 2811 ns),
and the figure itself was not sound (design review R20): vbp's settling was measured against its own mean over 2900
to 3000 ns, so a line still moving read as settled, and the bench's 2 uA reference was exact from the first
instant.

**Cause.** The bench's end point was inside the settling it measured, and its reference was the best case a user's
shared bias can give.

**Fix.** The bench runs on to 1.4 us after rst_n's release and measures vbp's last exit from 1 mV about its level at
the end of the run, in two cases: the nominal 2 uA, and the reference 10% low (1.8 uA) starting 0.5 us after vdd. At
slow_hot on the schematic, with rst_n at 5 us (`signoff sim signoff/reetia.toml powerup --corner slow_hot
--schematic`, the circuits of commit 936cf22): 3491 ns nominal, 4426 ns late and low. The reference's current
charges the 5 pF line, so 10% less current and a late start add about 0.9 us. The datasheet's reset time became 6 us,
and the row powerup_bias_settled asks the slower case within 6000 / 1.3 = 4615 ns at every corner.

**A second miss.** The first whole run with that bench (.ci/run on a clean clone of commit 9fcc097) gave 6000 ns at
fast_hot: vbp never within 1 mV of its level at the end of the run. That level was taken awake, and awake the bias
chain loads vbp: 975.3 mV against 976.6 mV in power-down at fast_hot, 1.3 mV apart. The run now ends 1.5 us into a
power-down after the read, the state vbp was in before rst_n rose, and its level there is the reference: 3449 ns at
fast_hot, 4261 ns at slow_hot (the late, low case; `signoff sim signoff/reetia.toml powerup --corner C`).


# The sources' line vbs on the read step: a stronger diode

**What failed.** Design review R5 budgets the gate line of the switched sources at 3 mV of excursion, on the read
step and at release, and 20 ns to settle. The reference line vbp meets it (row vbp_kick_wake); the sources' line vbs,
which now carries the tail, M5 and the cascode bias (design note "The bias line's kick at release"), does not: the
wake bench's vbs_settle_ns, from bias_en's rise to vbs's last exit from 3 mV about its final level, is 27 / 16 / 38
/ 30 ns at typ / slow_cold / slow_hot / fast_hot in the run of record (budget:vbs_settle on the pending list).

**Cause.** Not the release: vbs's release kick (63 to 82 mV) decays with some 3 to 5 ns and is within 3 mV 15 to 18
ns after bias_en at every corner. The late exit is a second excursion: once Cc is connected, out climbs 0.4 V in
about 20 ns, M5's drain follows it through S5 (in triode), and Cgd5 lifts vbs by 3 to 4 mV for as long as out moves
(peak 4.2 mV at fast_hot, 25 ns after bias_en). A displacement current into the diode MBS: the excursion is
Cgd5 dV/dt over gm_MBS.

**Attempts** (the wake bench with the core's schematic, no layout key, on copies of commit 9f489e9, `signoff sim
signoff/reetia.toml wake --corner C`, 2026-12-25; vbs_settle_ns at typ / slow_cold / slow_hot / fast_hot, wake_ns
beside):
- As drawn (MBS 80 um, 58 uA): 27.8 / 15.7 / 38.6 / 30.8 ns; wake 76.5 / 91.7 / 93.6 / 83.4 ns.
- MBS and its sink 1.5 times (MNS, MNSC 3 fingers, MBS 120 um, switches in step; vbp's chain input MU unchanged, so
  vbp's kick is not moved): 13.5 / 12.6 / 14.3 / 27.7 ns; wake 77.9 / 92.9 / 94.9 / 83.8 ns.
- Twice (MNS, MNSC 4 fingers, MBS 160 um): slow_hot 12.6 ns, fast_hot 25.2 ns (read-step peak 3.1 mV); wake 95.4 and
  84.3 ns; the supply bench at typ 0.878 mA against 0.819 mA as drawn (+58 uA).
- The three means of the earlier note (kick-cancelling capacitors, a separate M5 line with a mirror-fed diode, a
  drain-switched diode), before vbs had its chain.

**Where it stands.** The budget needs gm_MBS more than twice the drawn one at fast_hot, where out climbs fastest:
over 116 uA more of supply, past the architecture's active-current budget of 0.9 mA (0.878 mA already at twice), and
each step of diode strength lengthened the wake-up at the slow corners by 1 to 2 ns (not traced further).
No row moves: the wake-up, settling and vbp rows are met as drawn. The sources' line stays as drawn, and
budget:vbs_settle stays on the pending list as out of reach: 38.3 ns at slow_hot as drawn (extracted, the run of
record), 25.2 ns at fast_hot the best of the attempts (twice the diode, schematic).

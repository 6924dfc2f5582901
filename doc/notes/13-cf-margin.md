# Cf between phase margin and settling

**What failed.** The whole circuit met every row on the schematic, but the phase margin at fast_hot was 60.79 deg
against the row's 60 (whole signoff run of commit b7980ad): 0.8 deg, less than drawing the core was expected to
take, and the margin had to be designed in before drawing.

**Cause.** The least phase margin and the longest settling sit at opposite corners, both set by the feedback
network's time constant Rf Cf. The feedback zero 1/(2 pi Rf Cf) gives the loop its lead at the crossover (27 to
34 MHz); at fast_hot both the rppd and the MIM are at bcs, so the zero is highest (about 22 MHz against 17.7 at
typical) and the phase lead least: 8 deg less than at typical at almost the same crossover. The settling of the read
step is some 7 Rf Cf (0.1% is 6.9 time constants), so it is longest at slow_hot, where both are at wcs. Rf Cf
spreads by about 1.5 between bcs and wcs; no size of the OTA moves that.

The wire loads are not the cause: doubling the estimates on x, y, out, cs and d5 moved the phase margin at fast_hot
by -0.19 deg (60.60 deg), so the capacitance that extraction adds at those nodes costs little.

**Tried** (`signoff sim signoff/reetia.toml BENCH --corner CORNER` on the circuits of commit 70a896d with Cf
changed, each in a copy of the project):

| Cf | phase margin, fast_hot | settling, slow_hot | wake-up, slow_hot |
|---|---|---|---|
| 0.45 pF (17.27 um square) | 60.79 deg | 71.44 ns | 90.66 ns |
| 0.475 pF (17.74 um) | 62.24 deg | 74.16 ns | 93.54 ns |
| 0.50 pF (18.2 um) | 63.57 deg | 76.48 ns | 96.05 ns |

A longer Rz lifts the phase margin by about 0.6 deg for each 10 um but lowers p2_over_gbw, which is already short
of its row (design note "p2 over GBW: attempt 4"); it was not taken.

**Fix.** Cf is 0.475 pF (17.74 um square): 2.2 deg over the phase-margin row at fast_hot and 5.8 ns under the
settling row at slow_hot, where 0.45 pF left 0.8 deg and 8.6 ns. The wake-up at slow_hot stays under the stretch
row's 100 ns (93.5 ns). The run of record gives the figures now.

**The DC gain.** The other thin row, dc_gain at slow_hot (61.40 dB, the read point, where M5 has 12.4 mV over
V_SD,sat), is not moved by extraction, which adds capacitance only. Giving M5 more headroom through a wider S5 (400
against 300 um, so less drop at the read level) was tried on the same circuits: 61.66 dB and 15.3 mV, for 0.7 deg
less phase margin at fast_hot (60.07 deg). Not taken: the row's margin is 1.4 dB at its one corner, the phase
margin's was 0.8 deg.

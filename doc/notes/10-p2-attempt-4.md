# p2 over GBW: attempt 4, the mirror sized for matching, reads 2.15; what bounds it

**What failed.** After attempt 3 (design note "p2 over GBW: attempt 3"), the mirror got back the area that the
offset needs, and the rest was sized around it. Every row holds; p2_over_gbw reads 2.15 at typical against 3.
This is the fourth recorded attempt at the row, the last that the row's limit allows before it is declared out of reach; the core stays at these sizes.

Sizes (commit b8acb97 -> now): pair M1/M2 120 / 0.6 -> 50 / 0.6 um; mirror lower parts M3/M4
9 / 1 -> 9 / 0.75 um, upper parts M3U/M4U 36 / 0.5 -> 52 / 0.6 um; M6 100 / 0.2 -> 125 / 0.2 um (X back on V_GS3
over the corners, R9); Cc 0.87 -> 0.80 pF (23 x 23 um); Rz 180 -> 160 um. M7, M6C, MCB, SCB, MCN and SX unchanged.

| corner | a0_db | gbw_mhz | p2_over_gbw | pm_deg | gm_db | settle_ns | wake_ns | vos_mv (no seed) |
|---|---|---|---|---|---|---|---|---|
| typ | 70.56 | 128.0 | **2.153** | 70.21 | 22.11 | 72.72 | 77.16 | 0.15 |
| slow_cold | 65.99 | 183.6 | 0.793 | 79.78 | 11.91 | 71.45 | 84.53 | 0.38 |
| slow_hot | 61.54 | 108.7 | 1.252 | 74.56 | 17.53 | 74.27 | 92.49 | -0.06 |
| fast_hot | 70.56 | 106.7 | 2.181 | 61.16 | 27.29 | 69.35 | 77.01 | -0.39 |

Offset sigma 1.46 mV over 40 seeds at typical; noise 328.8 uV at typical; supply 0.847 mA at typical; power-down
3.36 uA at fast_hot (plate_hold -0.10 mV); wake within 75.9 to 78.0 ns in the ten mismatch samples at typical; modes
worst 96.7 ns, powerup 92.6 ns (slow_hot). Commands: `signoff sim signoff/reetia.toml openloop loop settle offset
powerdown --corner typ,slow_cold,slow_hot,fast_hot --samples 0 -j 2`, `signoff sim signoff/reetia.toml offset
--corner typ --samples 40 -j 2`, `signoff sim signoff/reetia.toml wake modes powerup --corner
typ,slow_cold,slow_hot,fast_hot --samples 0 -j 2`, `signoff sim signoff/reetia.toml wake --corner typ -j 2`,
`signoff sim signoff/reetia.toml noise supply --corner typ -j 2`. The same commands on the core of commit b8acb97 gave
1.45, and 70.41 / 65.55 / 61.30 / 71.13 dB, 71.72 / 85.14 / 77.19 / 61.50 deg, settling 72.34 / 70.47 / 72.82 /
68.54 ns, systematic offset 0.18 / 0.44 / -0.09 / -0.41 mV, sigma 0.93 mV, noise 326.4 uV. The whole `signoff run
signoff/reetia.toml -j 2` on this core ends SIGNOFF OPEN with only pending rows failing (p2_over_gbw at 2.15 and the
rows not built yet), the planted Cf fault still caught; `signoff run signoff/reetia_schematic.toml -j 2` passes.

**Poles now** (typical, read point; scratch runs as in attempt 2): Rz zero 128 to 132 MHz (184 MHz by hand); the
mirror with the pair's common source, a real pole at 258 to 281 MHz (Y alone: 0.45 mS over 0.29 pF, 250 MHz; 205 MHz
at the hot corners); common source 1.11 mS over 0.40 pF, 444 MHz as a node (312 MHz before); output stage, a pair at
381 to 396 MHz, Q 0.66; first-stage doublet zero 1.38 GHz; right-half-plane zero 1.8 GHz. Unity gain 128 MHz, -135 deg
at 276 MHz.

**Cause: what bounds the ratio.**
- The output stage. p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)) can never pass gm6 / (2 pi (C1 + C2)) = 8.9 mS /
  (2 pi 2.5 pF) = 0.57 GHz at the read level, whatever Cc; at 0.80 pF it is 0.44 GHz, and 1/(Rz C1) beside it makes
  the 0.39 GHz pair. gm6 is fixed by I5 (M5, outside this work) and by M6's density (R9: a wider M6 moves X off
  V_GS3, a longer one adds C1). C2 at the read level is 2.2 pF, of which 0.8 pF is M5's drain and S5: S5 is in
  triode there and puts M5's drain on out (at idle the pair is at 0.48 GHz).
- The mirror. Y sits at 0.25 GHz because its lower parts carry the area that the offset needs (attempt 3: 2.49 mV
  at 3 um2) and V_GS3 is tied to M6 (R9).
- These two alone put -135 deg near 0.1 GHz: a real pole at 0.26 GHz and a 0.39 GHz pair of Q 0.66 take 45 deg at
  0.10 GHz. Only the Rz zero's lead carries the -135 deg point up to 0.28 GHz, and the same zero lifts the unity gain
  above gm1 / (2 pi Cc) = 110 MHz to 128 MHz.
- The loop at fast_hot. With Cf at its bcs 0.40 pF (zero 22 MHz) and the column's 1 pF (pole 5.5 MHz), the
  feedback network lags about 25 deg at the 32 MHz crossover, so the amplifier may add only a few degrees there;
  the zero's lead pays for the cluster's lag at the crossover. R2's placement (zero on p2 or beyond) takes that
  away: scratch runs of the openloop and loop decks at these sizes with Rz 70 um (zero near 0.43 GHz) and 100 um
  gave 2.55 and 2.56, with 55.6 and 57.4 deg at fast_hot. Between, Rz 150 um gives 2.25 and 60.5 deg, 170 um 2.06
  and 61.8 deg.
- The settling. The read step rings; the second lobe of the ring must stay inside the 0.1% band, and it is
  -0.087% of the step at slow_hot now (-0.094% before this work; the settle deck's waveform). A slower loop lets
  it out: the same sizes with Cc 0.87 pF read 2.33 and settle in 96.6 ns at slow_hot (scratch run of the settle
  deck); attempt 2 took 101 ns. gm1 / Cc cannot go lower.

So at typical the -135 deg point is about 0.28 GHz and the unity gain at least about 0.12 GHz: 2.2 to 2.3 with the
phase margin at fast_hot above 60.5 deg. Three needs the output pair and the mirror about 1.4 times higher: less of
C2 at out (M5 and S5), more I5, a mirror whose matching comes from elsewhere, or the loop's speed held by something
other than gm1 / Cc; none is among the devices changed in these attempts. A stiff cascode gate (vcn AC-grounded in a scratch
run) adds 7% (2.30); a decoupling capacitor there would slow the 10 ns bias phase, and a stiffer MCN costs current.

**Where the plan's budgets are left.** gm1 / (2 pi Cc) is 110 MHz at typical (plan 150; 135 before), the settling
and phase-margin rows holding; slew 73 uA / 0.80 pF = 92 V/us (plan 120; 85 before); the pair at gm/ID 15 (plan 18
to 22) for less capacitance at cs, X and Y, with V_SG 0.50 V at slow_cold (plan 0.45 V) and M7 still 30 mV above
V_SD,sat there; Cc 0.80 pF (plan 0.6); offset sigma 1.46 mV (plan 1.1 to 1.3, limit 2). The mirror pole meets its
250 MHz at typical (not at the hot corners, 205 MHz); before this work it was 218 MHz by the same measure, not the
270 MHz its comment said, and Rz's 180 um of rsil was 1.24 kohm at typical, not 1.29. The bias-phase vcm current
(wake, budget:m6_density) is now -49 / -308 / -130 / +412 uA (typ, slow_cold, slow_hot, fast_hot; -189 / -339 /
-318 / +253 before).

**Fix.** None within the four attempts; the row stays on the pending list at 2.15.

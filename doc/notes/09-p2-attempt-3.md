# p2 over GBW: attempt 3, gm1 and Cc cut together, holds the settling and loses the offset

**What failed.** After attempt 2 (design note "p2 over GBW: attempt 2"), this attempt cut gm1 and Cc together so
that the loop keeps its speed: pair 50 / 0.6 um, Cc 0.87 -> 0.80 pF (23 x 23 um), mirror lower parts 6 / 0.5 um
with upper parts 40 / 0.6 um (more stage-1 gain, V_GS3 kept near V_GS6), Rz 135 um. Every row held but the offset:
sigma 2.49 mV over 40 seeds at typical (limit 2). p2_over_gbw reached 2.50 at typical, not 3.

| corner | a0_db | gbw_mhz | p2_over_gbw | pm_deg | gm_db | settle_ns | wake_ns | vos_mv (no seed) |
|---|---|---|---|---|---|---|---|---|
| typ | 69.78 | 120.9 | **2.500** | 69.72 | 22.41 | 73.23 | 76.86 | 0.16 |
| slow_cold | 65.20 | 195.6 | 0.768 | 80.59 | 11.07 | 71.90 | 86.51 | 0.36 |
| slow_hot | 60.71 | 100.0 | 1.384 | 73.88 | 17.45 | 74.05 | 92.17 | -0.04 |
| fast_hot | 70.16 | 104.6 | 2.397 | 61.15 | 27.46 | 69.63 | 77.29 | -0.32 |

Noise 319.3 uV; supply 0.847 mA. Commands as in attempt 2: `signoff sim signoff/reetia.toml openloop loop settle
offset --corner typ,slow_cold,slow_hot,fast_hot --samples 0 -j 2`, `signoff sim signoff/reetia.toml offset --corner
typ --samples 40 -j 2`, `signoff sim signoff/reetia.toml wake --corner typ,slow_cold,slow_hot,fast_hot --samples 0
-j 2`, `signoff sim signoff/reetia.toml noise supply --corner typ -j 2`.

**Cause.** Offset: the lower mirror part sets the mirror's current, and at 3 um2 and L = 0.5 um the kit's lv NMOS
matches much worse than its area alone says. The same 40-seed command on cores with the 50 um pair and only the
mirror changed gave 1.10 mV with lower parts 9 / 1 um (upper 36 / 0.5 um), 1.48 mV with 9 / 0.67 um and 2.49 mV with
6 / 0.5 um (upper 40 / 0.6 um): the mirror's speed and its matching are the same area (R3).
Ratio: with the loop's speed held, the unity gain stays near 120 MHz, and the -135 deg point (302 MHz at the read
point) is held down by the mirror pole and the output stage's pole pair; the phase margin at fast_hot (61.2 deg)
stops a shorter Rz.

**Fix.** Give the mirror back the area that the offset needs and take what ratio is left: attempt 4.

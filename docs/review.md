# reetia: the project's review table

The design review of the plan (reetia plan: design review) found ten faults, R1 to R10; the plan (the architecture)
carries their fixes.
This table names, for each, the bench, row or test that covers it and its figure now.

Run of record: the whole `signoff run signoff/reetia.toml` of 2026-12-25 on the circuits, benches and sequencer of
commit 43b536d (last line SIGNOFF OPEN), all on the schematic (no layout is drawn yet). Per-corner bench figures
are the `name = number` lines that run printed in build/signoff/reetia/spec/BENCH/CORNER/; corners are typ (tt,
1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, 0 C), slow_hot (ss, wcs, 1.08 V, 100 C), fast_hot (ff, bcs, 1.32 V,
100 C). A figure listed as "met" is a signoff row that passed in that run; "printed" means the bench prints it and
no row judges it.

| id | covered by | figure now (typ / slow_cold / slow_hot / fast_hot unless named) | state |
|---|---|---|---|
| R1 | loop (row phase_margin, >= 60 deg), settle (row settling, <= 80 ns), the loop stack below | phase margin 71.96 / 85.39 / 77.44 / 61.77 deg; settling 71.85 / 70.42 / 72.81 / 68.44 ns | met |
| R2 | openloop (project row p2_over_gbw, >= 3 at typ), loop (phase_margin) | p2_over_gbw 1.46 at typ (printed: 0.68 / 0.91 / 1.74 at the other corners) | **not met**, on the pending list; phase margin met |
| R3 | offset (row offset, 40 seeds at typ, sigma <= 2 mV), loop (phase_margin) | sigma 0.928 mV (40 seeds at typ) | met |
| R4 | openloop (row dc_gain, the lower of idle and read point, >= 60 dB; prints M5's saturation margin m5_margin_mv) | dc_gain 70.41 / 65.55 / 61.30 / 71.13 dB; m5_margin_mv 209 / 58 / 13.1 / 342 mV | met; M5 has 13 mV of margin at slow_hot |
| R5 | wake and settle print vbp_kick_mv; rows wakeup and settling see the kick as transients | wake: 36.4 / 27.7 / 30.4 / 46.9 mV; settle: 9.5 / 9.1 / 10.9 / 10.9 mV | wake and settling rows met; the plan's budget (3 mV, settled in 20 ns) **not met**, on the pending list as budget:vbp_kick |
| R6 | powerup: project rows powerup_wake (<= 200 ns), powerup_ready (>= 0 ns) and powerup_bias_settled (vbp within 1 mV of its final value before rst_n rises at 3 us: <= 2900 ns) | powerup_wake 80.89 / 86.70 / 92.73 / 65.20 ns; powerup_ready 38.36 / 32.55 / 26.52 / 54.05 ns; vbp settled at 2635 / 2781 / 2793 / 2446 ns | met; the hold-off of the plan is gone (second review, case 2): rst_n is held low for at least 3 us after vdd |
| R7 | powerdown (row powerdown_current: I(vdd) plus what vcm sources, at fast_hot, <= 5 uA); wake prints iin_min_v | ipd_ua 3.33 uA at fast_hot (vdd 3.31, vcm 0.026); iin_min_v -0.118 / -0.119 / -0.114 / -0.089 V | met; iin dips about 0.1 V below vss for a few ns when the column steps with en before bias_en |
| R8 | modes: short en, re-enable after 1, 10 and 30 cycles, back-to-back bursts, rst_n in mid-read (15 events a corner); project rows modes_wake (<= 200 ns) and modes_ready (>= 0 ns) | worst wake 78.31 / 87.60 / 95.59 / 85.13 ns; worst ready margin 40.92 / 31.64 / 23.65 / 34.10 ns | met |
| R9 | offset with no seed (project row systematic_offset, within +-0.5 mV at every corner); wake prints the bias-phase vcm current ivcm_bias_ua | systematic offset 0.18 / 0.44 / -0.09 / -0.41 mV; ivcm_bias_ua -149 / -327 / -255 / +294 uA | row met; the bias-phase current is large (see below) |
| R10 | noise (stretch row noise, <= 400 uV, 1 kHz to 1 GHz at typ); it prints a lone rppd's density rf_noise_nv | 326.3 uV at typ; rf_noise_nv 18.21 nV/sqrt(Hz) (the kit's rppd makes thermal noise) | stretch row met (the plan's target 330 uV also) |

## R1: the loop at each corner

From the run of record: openloop (OTA with its feedback network, column and load, loop closed at DC only, the
lower of the idle and read points), loop (Tian's injection at the read point, the loop's own crossover) and settle
(the 20 uA read step, 0.1%).

| corner | OTA unity gain (MHz) | loop crossover (MHz) | phase margin (deg) | gain margin (dB) | settling (ns) | wake-up (ns) |
|---|---|---|---|---|---|---|
| typ | 185.3 | 36.4 | 71.96 | 20.1 | 71.85 | 81.29 |
| slow_cold | 280.8 | 37.6 | 85.39 | 8.9 | 70.42 | 87.77 |
| slow_hot | 169.2 | 29.3 | 77.44 | 15.7 | 72.81 | 92.79 |
| fast_hot | 135.1 | 33.6 | 61.77 | 26.0 | 68.44 | 65.23 |

The loop crosses over at about a fifth of the OTA's unity gain, as the feedback factor at high frequency,
Cf / (Cf + Cin), is about 0.27. The phase margin is least at fast_hot (bcs: Cf smallest, so the feedback zero
highest) and the gain margin least at slow_cold (largest gm1). The OTA's unity-gain figure includes the lift of
the Rz zero, which sits under the non-dominant poles (design note "Open-loop DC gain: attempt 3").

## Open points found in this work

- R2: with the Rz zero under p2 (R1's fix), the frequency at which the open-loop phase reaches -135 deg, the
  openloop bench's measure of p2, is 1.46 times the unity-gain figure at typ. A shorter Rz (a check run on a copy of
  the openloop deck at typ, with the rsil of Rz at 40 and 90 um instead of 180 um) moves the -135 deg point only from
  270 to 213 and 265 MHz, while the unity-gain figure drops to 114 and 127 MHz (ratio 1.87 and 2.09): the
  non-dominant poles (M6's stage with the cascode, the mirror and 1/(Rz C1)) sit near 210 to 270 MHz, about twice
  gm1 / (2 pi Cc). Meeting three needs a smaller C1 at node X (M6 is 100 / 0.2 um) or a lower gm1 / Cc: a resize
  of the core, still to come. One attempt is recorded.
- R5: the kick on vbp at release is 28 to 47 mV and recovers over hundreds of ns; the wake and settling rows pass
  with it, but out's tail at typical sits at about 0.3 of the 0.4 mV band 100 ns after en (the datasheet's plot of the wake at typical).
  None of the plan's means (M7 on its own gate line, a vbp decap, a kick-cancelling capacitor, a diode boost) is
  built yet.
- R9: in the bias phase vcm sources or sinks 150 to 330 uA through the out precharge switch: M6 is not at M4's
  current density at every corner. The systematic offset row passes; the current is printed and is not a limit.
- The second review of the plan (issue 4) added three cases, entered in the document "Design review: cases from the second review of the plan"
  with their rows
  (plate_hold, powerup_bias_settled) and the sequencer's kit-cell load in the supply and power-down benches.

# reetia: the project's review table

The design review of the plan (reetia plan: design review) found ten faults, R1 to R10; the plan (the architecture)
carries their fixes. Its second round, the review of the first whole circuit, found seven more, R11 to R17. This
table names, for each, the bench, row or test that covers it and its figure now.

Run of record: the whole `signoff run` of each configuration in signoff/ that .ci/run made on a clean clone of
commit 79bf9e4 on 2026-12-25 (`make test`): signoff/reetia.toml ended `SIGNOFF OPEN`,
signoff/reetia_schematic.toml `SIGNOFF PASS`, signoff/reetia_core.toml `SIGNOFF PASS`. The whole circuit simulates
the drawn core's extraction (capacitance only; its figures are extracted), with the other cells from their SPICE
netlists and the estimated wire loads between blocks; reetia_schematic holds the loop on the core's schematic.
The circuits' figures are the same as in the previous run of record (commit faf0876) but for the supply and
power-down benches, which now run the sequencer's synthesised gate netlist.
Per-corner bench figures are the `name = number` lines that run printed in build/signoff/NAME/spec/BENCH/CORNER/;
corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, 0 C), slow_hot (ss, wcs, 1.08 V, 100 C), fast_hot
(ff, bcs, 1.32 V, 100 C). A figure listed as "met" is a signoff row that passed in that run; "printed" means the
bench prints it and no row judges it.

| id | covered by | figure now (typ / slow_cold / slow_hot / fast_hot unless named) | state |
|---|---|---|---|
| R1 | loop (row phase_margin, >= 60 deg, in reetia on the extraction and in reetia_schematic on the schematic), settle (row settling, <= 80 ns), the loop stack below; Cf set between the two (design note "Cf between phase margin and settling") | phase margin 70.32 / 79.28 / 74.56 / 62.23 deg extracted, 70.48 / 79.54 / 74.85 / 62.38 deg schematic; settling 57.81 / 72.41 / 74.90 / 65.25 ns | met; the architecture's GBW budget is not (budget:gbw on the pending list) |
| R2 | openloop (project row p2_over_gbw, >= 3 at typ), loop (phase_margin) | p2_over_gbw 2.23 at typ (printed: 0.81 / 1.25 / 2.26 at the other corners) | **not met**, on the pending list after four recorded attempts (design notes "Open-loop DC gain: attempt 3", "p2 over GBW: attempts 2 to 4"); phase margin met |
| R3 | offset (row offset, 40 seeds at typ, sigma <= 2 mV), loop (phase_margin) | sigma 1.42 mV (40 seeds at typ, extracted) | met; mirror pole 250 MHz at typ, 205 MHz at the hot corners (budget:mirror_pole) |
| R4 | openloop (row dc_gain, the lower of idle and read point, >= 60 dB, in reetia and in reetia_core; prints M5's saturation margin m5_margin_mv from a twin of M5 at its operating point) | dc_gain 70.49 / 66.04 / 61.40 / 70.32 dB; m5_margin_mv 209 / 59 / 12.4 / 340 mV | met; M5 has 12 mV of margin at slow_hot (a wider S5 was tried: design note "Cf between phase margin and settling") |
| R5 | wake and settle print vbp_kick_mv (project rows vbp_kick_wake and vbp_kick_read, <= 3 mV) and vbs_kick_mv; wake prints vbs_settle_ns | vbp at release 2.07 / 1.43 / 1.61 / 2.91 mV, on the read step 0.015 / 0.013 / 0.025 / 0.011 mV; the sources' line vbs 73 / 63 / 69 / 82 mV at release, 4.8 / 4.1 / 5.3 / 5.7 mV on the read step, back within 3 mV 26.6 / 15.9 / 38.3 / 30.4 ns after bias_en | vbp met (0.09 mV to spare at fast_hot); vbs settles later than the budget's 20 ns at three corners (budget:vbs_settle on the pending list) |
| R6 | powerup: project rows powerup_wake (<= 200 ns), powerup_ready (>= 0 ns) and powerup_bias_settled (vbp within 1 mV of its final value before rst_n rises at 3 us: <= 2900 ns) | powerup_wake 77.01 / 91.92 / 94.39 / 84.30 ns; powerup_ready 42.30 / 27.41 / 24.94 / 34.99 ns; vbp settled at 2672 / 2806 / 2811 / 2475 ns | met; the powerup bench starts every node at 0 V, so it also shows the sources' line and its chain starting up |
| R7 | powerdown (row powerdown_current: I(vdd) plus what vcm sources, at fast_hot, <= 5 uA); wake prints iin_min_v | ipd_ua 3.40 uA at fast_hot, with the sequencer's synthesised gate netlist clocked at 100 MHz; iin_min_v -0.131 / -0.137 / -0.128 / -0.076 V | met; iin dips about 0.1 V below vss for a few ns when the column steps with en before bias_en |
| R8 | modes: short en, re-enable after 1, 10 and 30 cycles, back-to-back bursts, rst_n in mid-read (15 events a corner); project rows modes_wake (<= 200 ns) and modes_ready (>= 0 ns) | worst wake 80.04 / 93.22 / 98.51 / 85.67 ns; worst ready margin 39.26 / 26.10 / 20.81 / 33.61 ns | met |
| R9 | offset with no seed (project row systematic_offset, within +-0.5 mV at every corner); R13's row bias_phase_out | systematic offset 0.13 / 0.37 / -0.09 / -0.46 mV | met; M6 is not at M4's density (0.9 uA per square at L = 0.2 um against the mirror's 0.75 um): the bias phase balances M5 and M6 by a replica of the output stage instead, the second of the means that R13's fix names, so the architecture's density line is replaced, not pending |
| R10 | noise (stretch row noise, <= 400 uV, 1 kHz to 1 GHz at typ); it prints a lone rppd's density rf_noise_nv | 330.6 uV at typ; rf_noise_nv 18.21 nV/sqrt(Hz) (the kit's rppd makes thermal noise) | stretch row met |
| R11 | wire loads at the level above (spice/reetia_analog.spice: each net between blocks, its length on the floorplan times 0.12 fF/um, from the kit's Magic extraction rules); the core's inner nets from its extraction (layout/reetia_core.py, 719 fF of wiring), its estimates removed; reetia_schematic holds phase_margin on the core's schematic with the loads between blocks | phase margin at fast_hot 62.23 deg extracted, 62.38 deg schematic; the drawn wiring is 3 to 7 times the estimates at x (29 fF), y (34 fF), cs (26 fF) and vcn (40 fF) | met on the schematic and on the extraction; extraction moved the phase margin by 0.15 deg and bias_phase_out at slow_cold by 27 mV (R13) |
| R12 | one of R5's means: the switched sources on their own line vbs, with its own diode fed from vbp (design note "The bias line's kick at release"); project row vbp_kick_wake (<= 3 mV at every corner); wake prints out_err_pct, out's largest error from 100 ns after en to the window's end, in % of the step | vbp_kick_mv as R5; out_err_pct 0.012 / 0.016 / 0.040 / 0.018 % (the band is 0.1%) | met |
| R13 | the bias phase holds X and Cc's X plate on a replica of the output stage that follows M5's line; out's and inn's precharges are transmission gates; vcm through 100 ohm in every transient bench (design note "Out was not parked at vcm through the bias phase"); project row bias_phase_out (out less vcm's 0.4 V 0.5 ns before cc_en rises, within +-50 mV); wake prints ivcm_bias_ua; planted faults tests/faults/replica_on_vbp.patch and x_park_on_vxa.patch, both in the schematic and the layout | out_pre_mv -2.92 / -41.94 / -18.25 / -5.32 mV; ivcm_bias_ua -27 / -40 / 99 / 9 uA | met, 8 mV to spare at slow_cold (design note "The bias phase on the drawn core"); x_park_on_vxa is caught, replica_on_vbp is not on the extracted core (+27 to +34 mV: a listed miss on the pending list) |
| R14 | openloop (project row p2_over_gbw); a pole map and three more attempts in design notes "p2 over GBW: attempt 2" to "attempt 4" | 2.23 at typ | **not met**: what bounds it is in the note of attempt 4; out_of_reach is asked of the lead |
| R15 | wake with 10 fixed seeds at typ: project rows wake_mismatch (<= 200 ns in each) and ready_mismatch (>= 0 ns in each) | wake 76.54 to 77.49 ns; ready margin at least 41.81 ns (extracted) | met |
| R16 | spice/reetia.spice puts a kit sg13g2_buf_1 (the flow's port buffer, the platform's MIN_BUF_CELL) between each d_cosim bridge and its load; every bench of the whole circuit (wake, settle, modes, powerup, supply, powerdown) uses it | bias_en's edge at the core's drivers 0.36 ns from 10 to 90% (wake bench at typ, on the schematic core of commit b7980ad) | met |
| R17 | every figure beside a device recomputed from the final sizes and named as from a run: the core's Miller network, the sources' line and the bias-phase park cite the run of record (extracted); the first stage the runs of design note "p2 over GBW: attempt 4" (sizes unchanged since); reetia_fb the runs of design note "Cf between phase margin and settling"; reetia_bias and reetia_park commit 357140e (unchanged since) | read against the runs named in each comment | done, labelled by reading each comment against its run |
## R1: the loop at each corner

From the run of record: openloop (OTA with its feedback network, column and load, loop closed at DC only, the
lower of the idle and read points), loop (Tian's injection, the loop's own crossover, the lower of idle and read)
and settle (the 20 uA read step, 0.1%).

| corner | OTA unity gain (MHz) | loop crossover (MHz) | phase margin (deg) | gain margin (dB) | settling (ns) | wake-up (ns) |
|---|---|---|---|---|---|---|
| typ | 123.8 | 33.6 | 70.32 | 22.47 | 57.81 | 77.01 |
| slow_cold | 163.7 | 32.2 | 79.28 | 12.27 | 72.41 | 92.56 |
| slow_hot | 104.5 | 26.8 | 74.56 | 17.88 | 74.90 | 94.20 |
| fast_hot | 108.4 | 32.7 | 62.23 | 27.60 | 65.25 | 84.17 |

The loop crosses over at about a quarter of the OTA's unity gain, as the feedback factor at high frequency,
Cf / (Cf + Cin), is about 0.27. The phase margin is least at fast_hot (bcs: Cf smallest, so the feedback zero
highest) and the gain margin least at slow_cold (largest gm1). The OTA's unity-gain figure includes the lift of
the Rz zero, which sits under the non-dominant poles (design note "p2 over GBW: attempt 4").

## Open points found in this work

- R2, R14: p2_over_gbw reads 2.23 at typ (extracted); the note of attempt 4 shows what bounds it (the output stage's pair
  cannot pass gm6 / (2 pi (C1 + C2)) at the read level, the mirror pole is set by the area its matching needs, the
  phase margin at fast_hot needs the Rz zero under p2, and the settling needs gm1 / Cc where it is). The row
  measures the -135 deg point over a unity gain that the zero lifts; the specification's two-pole rule by hand,
  p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)) over gm1 / (2 pi Cc), gives about 4. The measure is not changed here.
- R5: the reference line vbp holds its budget; the sources' line vbs takes the kicks and is back within 3 mV in
  16 to 38 ns, not 20 at three corners (budget:vbs_settle; attempts with a stronger diode in design note "The sources'
  line vbs on the read step: a stronger diode": twice the diode reaches 25 ns at fast_hot, for 58 uA). Its charge leaves in 3 ns; what lasts is the read step, which moves M5's
  drain again as out rises after cc_en.
- The settling's last exit is decided by the second lobe of the read step's ring, close to the 0.1% band at
  slow_hot (the note of attempt 4); on the extraction it is 74.9 ns there, against 80.
- In power-down entry vbp moves by about 2 mV when the chain stops (its input's drain rises back to vdd) and comes
  back over some 1 us; a re-enable in that time starts from it (the modes bench's re-enables pass).
- The bias phase on the drawn core: out ends the phase on the slope of its recovery at slow_cold, since the cascode
  bias vcn is clamped in power-down and its drawn wiring slows its rise (design note "The bias phase on the drawn
  core"); the row holds with 8 mV to spare, and the MU5 fault of R13 is no longer caught.

Design review
=============

reetia was reviewed before any design work and again as it was built. Each review worked concrete cases through
the design and kept only the faults that it could show. The table below holds every such case with its fix and the
bench, row or test that shows the fix holding. Before you change a circuit that a case names, look up the bench that
covers it, and rerun that bench after the change.

The cases come from these reviews:

- R1 to R10, the plan's design review, held on the first plan.
- R11 to R17, the design review of the plan, section "Review of the first whole circuit".
- R18 to R23, the design review of the plan, third section (the review of the whole circuit as built).
- R24 to R28, the design review of the plan, section "Review of the plan's section beyond the specification".
- R29 to R34, the design review of the plan, section "Review of the drawn blocks and of the plan for the array".
- S1 to S3, the second review of the plan, which read the plan and the specification and simulated nothing. Its
  third case did not hold.

Each failing case is given in short, with the figures of the review that found it. The second review simulated
nothing, so its figures are those of the runs that its design notes name. The reviews give the full working.

Severity is graded by the effect of the case on the specification's rows. A case is high when a binding row fails,
or a read is not good while ready is high, at some corner or in some sequence. It is medium when the binding rows
hold but a project row, a stretch row or a budget of the architecture is missed, or when a check could not have
caught a failure. It is low when no figure moves.

The figures in the state column of R2 to R10, R12, R14 to R18, R21 to R23, R27, R28 and S1 to S3 come from an
earlier run of record, the whole ``signoff run`` of each configuration that CI made (``make test``) on a clean clone
of commit 9a72073 on 2026-12-25, on the circuits before the feedback ranges and with the drawn core alone. R1, R11,
R13, R19 and R24 to R26 cite the run of record of commit e52207c on 2026-12-26, in which all four analog
blocks are drawn and every bench of the whole circuit simulates their extractions; every case that was met is met
again there, with the figures of the README's and the datasheet's tables (the feedback ranges and the drawn blocks
moved most figures by a few percent). The schematic's figures in R1 and R11 cite the run of record of
commit db4146f on 2026-12-27, with the network's switch couplings on the schematic. R20 and R23 cite
doc/crossings.md, which names its own run. In the earlier run
the configuration reetia ended SIGNOFF OPEN (p2_over_gbw alone, out of reach), and reetia_schematic and reetia_core
ended SIGNOFF PASS; reetia simulated the drawn core's extraction with the other cells from their netlists, the
estimated wire loads between blocks and the pair's well junction (R22). reetia_schematic holds the loop on the core's schematic. Each figure is a ``name = number`` line that a bench printed at a corner in
that run. Figures are given as typ / slow_cold / slow_hot / fast_hot unless a corner is named. The corners are typ
(tt, 1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, 0 C), slow_hot (ss, wcs, 1.08 V, 100 C) and fast_hot (ff, bcs, 1.32 V,
100 C). A case is met when its rows passed in that run. A figure marked printed is printed by its bench and judged
by no row. The crossings' figures are those of doc/crossings.md (``make crossings``), which names its run.

In the run of record every case of R1 to R23, R27, S1 and S2 is met except p2_over_gbw (R2, R14), which stays
printed as unmet with its best figure, out of reach after four recorded attempts. R24 to R26 are built and met in
the run of record of commit e52207c, but for R25's 80 ohm at every level (pending: range_switch_ohm). R28's test stands on two
columns, the neighbour bench, and misses its rows until R30 and R31 are fixed; R29 is met on two columns; R30 to R32
and the array are on the pending list, as is R34's record. R29 to R34 cite the run of record of commit a819cfa on 2026-12-26, whose figures on the extractions the run of
commit db4146f gives again; the README's run of record, of commit 14ce364, moves them by 0.02 at most (ns or
deg). Five
budgets of the architecture's first cut that no row judges are out of reach by their recorded attempts and stand on
the pending list (gbw, slew, mirror_pole, cc_pair and vbs_settle). They are named in the rows of R1, R3 and R5.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 20 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - state
   * - R1
     - GBW 100 MHz with Cf 0.3 pF gave 53 deg of phase margin and 0.1% settling in 83 ns with 13% overshoot, with
       the feedback zero (23 MHz) under the crossover. The budget box of GBW and Cf was never checked at each
       corner's Rf and Cf.
     - high
     - Cf is 0.452 pF, set between the phase margin, least at fast_hot, and the settling, longest at slow_hot,
       which Rf Cf moves in opposite directions (design note "Cf between phase margin and settling"), net of the
       drawn network's own feedback capacitance (design note "The drawn network's feedback capacitance").
     - loop (row phase_margin, at least 60 deg, on the extraction in reetia and on the schematic in
       reetia_schematic) and settle (row settling, at most 80 ns)
     - Met. Phase margin 69.69 / 77.40 / 74.05 / 62.17 deg on all four blocks' extractions and 69.68 / 77.55 /
       74.22 / 62.06 deg on the schematic with the drawn switches' coupling (R11), least at fast_hot where Cf is
       smallest. Gain margin
       25.08 / 16.15 / 21.42 / 27.22 dB, loop crossover 30.7 / 29.2 / 24.5 / 30.1 MHz, OTA unity gain 135.4 / 166.2
       / 120.8 / 116.7 MHz (printed). Settling 59.65 / 73.78 / 77.48 / 71.55 ns. At slow_hot the last exit is set by
       the second lobe of the read step's ring, close to the band. The architecture's GBW budget (150 MHz at typ,
       120 MHz at slow_hot) is not met at typ and stands on the pending list as budget:gbw.
   * - R2
     - With gm6 at 3 to 4.5 mS, p2 sat at 1.4 to 1.75 times GBW, not 3, for about 52 deg of phase margin at typ.
       The estimate p2 = gm6 / C2 dropped C1 and the C1 C2 / Cc term.
     - high
     - gm6 is sized from p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)) with M5's drain and the switches in C2. The ratio
       of three is not reached after four recorded attempts (R14).
     - openloop (project row p2_over_gbw, at least 3 at typ) and loop (row phase_margin)
     - **Not met**: p2_over_gbw 2.14 at typ (0.79 / 1.17 / 2.14 printed at slow_cold, slow_hot and fast_hot; 2.23
       at typ before the well junction, R22), out of reach, on the pending list. The phase margin is met (R1).
   * - R3
     - A pair of 8 square microns left 0.7 mV of offset for the mirror. Meeting it put the mirror pole near 80 MHz
       (0.6 GBW), which cost 11 deg of phase margin.
     - high
     - The pair and the mirror are sized together for the offset and the mirror pole. The plan's gm1 of 0.6 mS,
       Cc of 0.6 pF and pair at gm/ID 18 to 22 were given up to hold the phase margin and the settling (Cc is
       0.80 pF and the pair runs at gm/ID 15, design note "p2 over GBW: attempt 4").
     - offset (row offset, 40 seeds at typ, sigma at most 2 mV) and loop (row phase_margin)
     - Met. Offset sigma 1.42 mV (40 seeds at typ). The mirror pole is 250 MHz at typ and 205 MHz at the hot
       corners. The budgets budget:mirror_pole, budget:cc_pair and budget:slew (I_tail / Cc = 93 V/us at typ
       against 120 V/us) are not met and stand on the pending list.
   * - R4
     - At wcs and 100 C, Rf of 22.3 kohm put the read level at 0.89 V and left 0.19 V at 1.08 V. M5 left
       saturation and the DC gain at the read point fell under 60 dB.
     - high
     - The output branch is budgeted at 0.19 V at the read level with a PMOS-only drain switch S5 of at most
       10 mV drop, and most of the gain comes from the first stage. M6 is cascoded (design note "Open-loop DC
       gain: attempt 3, a cascoded second stage, meets 60 dB; p2 over GBW then misses").
     - openloop (row dc_gain, the lower of the idle and read points, at least 60 dB, in reetia and reetia_core).
       The bench prints M5's saturation margin m5_margin_mv from a twin of M5 at its operating point, judged by
       the row m5_margin since R22.
     - Met. DC gain 70.49 / 66.04 / 61.40 / 70.32 dB, 60.53 dB at the crossing ff, 1.08 V, 100 C, wcs. M5's
       margin 204 / 54.4 / 8.0 / 335 mV less the rail's drop (row m5_margin since R22). A wider S5 was tried for
       more margin at slow_hot (design note "Cf between phase margin and settling").
   * - R5
     - Closing M5's drain switch and the 0.4 V read step kicked vbp by about 35 mV through Cgd5. I5 moved by 40 to
       60% and recovered in about 60 ns, so the last exit from the 0.1% band came late.
     - high
     - The budget is vbp within 3 mV and settled in 20 ns. The switched sources hang on their own line vbs with its
       own diode fed from vbp (design note "The bias line's kick at release").
     - wake and settle print vbp_kick_mv (project rows vbp_kick_wake and vbp_kick_read, at most 3 mV) and
       vbs_kick_mv. wake prints vbs_settle_ns.
     - vbp met: 2.06 / 1.43 / 1.61 / 2.91 mV at release and 0.015 / 0.013 / 0.025 / 0.011 mV on the read step. vbs
       moves 73 / 63 / 69 / 82 mV at release and 4.8 / 4.1 / 5.3 / 5.7 mV on the read step, and is back within
       3 mV 26.5 / 15.8 / 38.3 / 30.4 ns after bias_en (printed). That misses the 20 ns budget at three corners,
       so budget:vbs_settle stands on the pending list (design note "The sources' line vbs on the read step: a
       stronger diode"). At power-down entry vbp moves by about 2 mV and returns over some 1 us. A re-enable in
       that time starts from there, and the modes bench's re-enables pass.
   * - R6
     - After power-up vbp rides up with vdd, and the 2 uA reference needs about 1 us to pull it down by 0.5 V. The
       first burst got a false ready.
     - high
     - The plan's hold-off after rst_n was dropped (S2). rst_n must stay low after vdd rises until vbp has settled,
       for the reset time that the datasheet states.
     - powerup (project rows powerup_wake, at most 200 ns, powerup_ready, at least 0 ns, and
       powerup_bias_settled)
     - Met. Wake 77.18 / 92.65 / 94.57 / 86.55 ns, ready margin 42.12 / 26.67 / 24.75 / 32.73 ns on the first wake-up after 6 us of reset (R20's bench).
   * - R7
     - The power-down bench judged I(vdd) alone, while out's park drew 1.8 uA from vcm and M6 leaked 0.9 to
       3.6 uA at fast_hot, for 5.4 to 8 uA in all.
     - high
     - The power-down current counts I(vdd) and what vcm (now vcm and vpc) sources. out and iin float in
       power-down and are precharged only in the bias phase, through low-resistance gates (from vpc since R18).
     - powerdown (row powerdown_current, at most 5 uA at fast_hot). wake prints iin_min_v.
     - Met. 3.37 uA at fast_hot, with the sequencer's synthesised gate netlist clocked at 100 MHz. iin_min_v
       -0.130 / -0.136 / -0.127 / -0.075 V (printed), since iin dips about 0.1 V below vss for a few ns when the
       column steps with en before bias_en.
   * - R8
     - An en shorter than the read, rst_n in mid-read or a cold start left Cc's X plate near 0 V. The 0.5 uA
       replica needed 200 to 350 ns to restore it, and the release then dumped up to 0.14 pC onto X.
     - high
     - Cc's switches are gated by bias_en in the core, so the state with the bias off and Cc connected cannot
       occur. The bias phase re-parks the X plate from a low-impedance node (a replica of the output stage since
       R13).
     - modes (short en of 1, 2, 3 and 5 cycles, re-enable after 1, 10 and 30 cycles, back-to-back reads, rst_n in
       mid-read), project rows modes_wake (at most 200 ns) and modes_ready (at least 0 ns)
     - Met over 16 events a corner (R21's late step among them). Worst wake 87.56 / 103.24 / 105.67 / 94.59 ns
       (the late step's, counted from en), worst ready margin 31.74 / 16.08 / 13.65 / 24.68 ns.
   * - R9
     - With X held at V_GS3 in the bias phase, M6 sized at gm/ID 10 to 12 sank about 700 uA against I5 of 350 uA
       into out's park. Cc was parked 70 to 80 mV off, for 1 to 2 mV of systematic offset.
     - medium
     - M6 is not at M4's density (0.9 uA per square at L = 0.2 um against the mirror's 0.75 um). The bias phase
       balances M5 and M6 with a replica of the output stage instead, the second means that R13 names, so the
       architecture's density line is replaced rather than pending.
     - offset with no seed (project row systematic_offset, within 0.5 mV either way at every corner) and R13's
       row bias_phase_out
     - Met. Systematic offset 0.13 / 0.37 / -0.09 / -0.46 mV.
   * - R10
     - At gm1 of 0.33 mS the pair and mirror gave 10.4 nV/sqrt(Hz). With a noise gain of 4.3 above 23 MHz that is
       313 uV at the output before the other sources.
     - medium
     - gm1 is raised with R3, for a design target of 330 uV.
     - noise (stretch row noise, at most 400 uV from 1 kHz to 1 GHz at typ). The bench prints rf_noise_nv, a lone
       rppd's density, to show that the kit's resistor makes thermal noise.
     - Stretch row met. 332.6 uV at typ. rf_noise_nv 18.21 nV/sqrt(Hz) (printed).
   * - R11
     - Every figure came from schematics with no wiring, so the thinnest rows (61.8 deg of phase margin at
       fast_hot, 61.3 dB at slow_hot) would move once wires were added.
     - medium
     - Every block is drawn, and each one's inner nets come from its extraction (core 800 fF, network 275 fF,
       bias 62 fF, park 6.5 fF of wiring). Each net between blocks carries a wire load at the analog level above,
       its length on a floorplan of the four drawn blocks times 0.12 fF/um from the kit's Magic extraction rules.
       R22 adds the pair's well junction. Where the network is simulated from its netlist, the level above adds
       its drawn switches' couplings.
     - reetia_schematic's rows phase_margin, _r10 and _r40 with those loads, also at ff with 1.08 V, and every
       row of reetia on the extraction
     - Met. Phase margin at fast_hot 62.17 deg on all four extractions and 62.06 deg on the schematic. The drawn
       core's wiring is 3 to 7 times the first estimates at x, y, cs and vcn. The drawn network adds about 40 fF
       from q to iin through its off switches; Cf20 and Cf40 are drawn net of it (design note "The drawn
       network's feedback capacitance"). Without it the schematic missed 60 deg at ff with 1.08 V, 57.4 deg at
       worst (design note "The schematic network lacked its switches' coupling").
   * - R12
     - At release vbp dropped 28 to 47 mV and recovered over about 600 ns. Out's error 100 ns after en was 0.084%
       of the step at typ and 0.092% at fast_hot, against a band of 0.1%.
     - medium
     - R5's own line vbs for the switched sources (design note "The bias line's kick at release").
     - project row vbp_kick_wake (at most 3 mV at every corner). wake prints out_err_pct, out's largest error from
       100 ns after en to the end of the window, in % of the step.
     - Met. vbp as in R5. out_err_pct 0.012 / 0.011 / 0.038 / 0.018 % (printed).
   * - R13
     - Through the bias phase out was not parked at vcm. It ended the phase at 0.69 V at slow_cold while vcm
       carried 150 to 330 uA, so Cc was released against an output far from its level.
     - medium
     - The bias phase holds X and Cc's X plate on a replica of the output stage that follows M5's line. The
       precharges of out and inn are transmission gates. Every transient bench feeds vcm (and now vpc) through
       100 ohm (design note "Out was not parked at vcm through the bias phase").
     - project row bias_phase_out (out less vcm's 0.4 V, 0.5 ns before cc_en rises, within 50 mV either way).
       wake printed vcm's current in the bias phase, ivcm_bias_ua (ivpc_bias_ua since vpc). Planted faults
       replica_on_vbp and x_park_on_vxa, each in the schematic and the layout.
     - Met (the run of record of commit e52207c). out_pre_mv, the amplifier's output at Cc's release, -2.67 / -10.92 /
       20.60 / -0.84 mV; the pin behind the range's load switch -3.31 / -56.47 / 17.13 / -1.03 mV (printed; design
       note "bias_phase_out read on the pin behind the load switch"). ivpc_bias_ua 6.9 / 44.2 / 64.2 / 29.8 uA
       (printed). x_park_on_vxa is caught; replica_on_vbp moves out_pre_mv by +11 to +13 mV only and is a listed
       miss (signoff/pending).
   * - R14
     - The non-dominant poles sat about twice gm1 / (2 pi Cc) up, p2_over_gbw 1.46 at typ against the
       specification's rule of three.
     - medium
     - None within the binding rows. Three more attempts are recorded (design notes "p2 over GBW: attempt 2" to
       "attempt 4"). The output stage's pair cannot pass gm6 / (2 pi (C1 + C2)) at the read level, the mirror pole
       is set by the area its matching needs, the phase margin at fast_hot needs the Rz zero under p2, and the
       settling needs gm1 / Cc where it is. The row measures the -135 deg point over a unity gain that the zero
       lifts, while the two-pole rule by hand gives about 4. The row keeps its limit and stays printed as unmet,
       with out_of_reach on the four attempts' records.
     - openloop (project row p2_over_gbw)
     - **Not met**: 2.14 at typ, out of reach (out_of_reach on the row, with the four attempts' records), on the
       pending list.
   * - R15
     - Only the offset was run with mismatch seeds, though the replica against X, M6 against M4 and the pair all
       set the wake-up's starting point.
     - medium
     - A short fixed-seed mismatch run of the wake bench.
     - wake with 10 fixed seeds at typ (project rows wake_mismatch, at most 200 ns in each, and ready_mismatch,
       at least 0 ns in each)
     - Met. Wake 76.74 to 77.51 ns, ready margin at least 41.78 ns.
   * - R16
     - bias_en and cc_en reached the core's drivers straight from ideal bridges, with 100 ps edges and no output
       resistance.
     - medium
     - The whole circuit's netlist puts a kit sg13g2_buf_1 (the flow's port buffer, the platform's MIN_BUF_CELL)
       between each d_cosim bridge and its load.
     - every bench of the whole circuit (wake, settle, modes, powerup, supply, powerdown, hold, compare)
     - Met. bias_en's edge at the core's drivers takes 0.36 ns from 10 to 90% (wake bench at typ on the schematic
       core of commit b7980ad, not the run of record).
   * - R17
     - Comments beside devices stated figures that the runs contradicted (the pair's current density, the
       output and input parks' errors).
     - low
     - Every figure beside a device is recomputed from the final sizes and names its run. The core's Miller
       network, the line vbs and the bias-phase park cite the run of record. The first stage cites the runs of
       design note "p2 over GBW: attempt 4", reetia_fb those of "Cf between phase margin and settling", and
       reetia_bias and reetia_park commit 357140e.
     - reading each comment against the run that it names
     - Met, by reading. No row judges it.
   * - R18
     - At power-down entry vcm carried a large current for some 10 ns, because the precharge was also on for the
       cycle between cc_en and bias_en falling. At wake the precharge drew its charge from vcm. Four columns on one
       vcm would move every reading column's non-inverting input.
     - medium
     - At power-down entry the sequencer drops cc_en, bias_en and ready at one edge, as rst_n does, so nothing is
       precharged at entry. A new pin vpc precharges and parks out, inn and Cc's out plate, and vcm feeds the
       pair's gate alone.
     - wake (project rows vcm_charge_entry and vcm_charge_wake, within 0.1 pC either way; vpc_charge_entry within
       0.1 pC, vpc_peak_entry at most 0.1 mA, vpc_charge_wake within 1 pC, vpc_swing_wake at most 2.5 pC and
       vpc_peak_wake at most 4.5 mA, about twice the worst corner). seq_bench for the sequencer's order.
     - Met. vcm 0.044 / 0.043 / 0.049 / 0.048 pC at entry and -0.083 / -0.079 / -0.090 / -0.081 pC over the bias
       phase (M2's gate charge; 10% to spare at slow_hot, -0.090 pC at ss, 1.08 V, 100 C, bcs too). vpc at entry
       -0.029 / -0.032 / -0.039 / -0.022 pC, at most 0.033 mA; at wake 2.27 / 1.82 / 1.68 / 2.07 mA for about a
       nanosecond, a running charge of at most 1.19 pC (1.55 pC at the crossing sf, 1.32 V, 0 C) (design note
       "Power-down entry ran the precharge on vcm").
   * - R19
     - The row plate_hold could not fail, since it read Cc's X plate against vpx across the closed park switch.
       The figure that matters, the plate against X's awake level, was only printed.
     - medium
     - The plate is judged against X's awake level after 3 us of power-down. A hold bench wakes from the plate
       60 mV off X's awake level, either way. The review's second corner, fs at 1.32 V and 100 C, is one of the
       crossings.
     - powerdown (project row plate_x, within 50 mV either way at fast_hot). hold (project rows hold_offset, at
       least 50 mV shown absorbed, hold_wake, at most 200 ns, and hold_ready, at least 0 ns). make crossings
       (plate_x at every crossing).
     - Met (the run of record of commit e52207c and doc/crossings.md). plate_x -24.7 mV at fast_hot; at the crossings
       -40.8 to +47.6 mV, the largest at sf, 1.08 V, 100 C, inside the hold bench's offsets. The hold bench starts
       54.7 / 54.0 / 55.8 / 53.0 mV off (the lesser side) and wakes in 82.4 / 98.7 / 100.1 / 89.0 ns, ready 36.9 /
       20.6 / 19.2 / 30.3 ns after the output settled (design note "The plate row read across a closed switch").
   * - R20
     - The datasheet's 3 us of reset after power-up had 3% of margin with an exact 2 uA present from the first
       instant, and vbp's settling was measured against its own mean, so a line still moving read as settled.
     - medium
     - The powerup bench runs two cases, the nominal 2 uA and the reference 10% low starting 0.5 us after vdd. It
       measures vbp against its level at the end of a longer run. The datasheet's reset time is 6 us.
     - powerup (project rows powerup_bias_settled, at most 4615 ns, which is 6000 ns / 1.3, powerup_wake and
       powerup_ready)
     - Met. vbp settled at 3770 / 4204 / 4261 / 3449 ns (the late, low case); wake and ready as in R6 (design note "The powerup
       bench judged vbp against itself").
   * - R21
     - ready rises about 119 ns after en, so a column that steps more than 44 to 61 ns after en is not settled when
       ready rises. No bench stepped the column later than en.
     - high
     - The datasheet states when a read is good for a column that steps after en. That is at ready for a step up
       to 30 ns after en, and otherwise the settling time after the step.
     - modes, a read whose column steps 30 ns after en (project row late_step_ready, at least 0 ns)
     - Met. Ready 31.74 / 16.08 / 13.65 / 24.68 ns after the output settled on the late step.
   * - R22
     - The pair's n-well junction to the substrate was in neither the schematic nor the extraction, on a node that
       sets a non-dominant pole. No wire resistance was extracted while M5's margin at the read level was about
       12 mV at slow_hot.
     - medium
     - The well's junction is added as an estimate from the kit's junction data at the analog level above the
       core, on the flattened node. M5's margin is judged with the supply rail's drop estimated from the drawn
       rails.
     - loop (row phase_margin) and openloop (row dc_gain) with the well's capacitance. openloop (project row
       m5_margin, m5_margin_mv at least 0).
     - Met. The well (about 41 fF at 0.9 V) moved p2_over_gbw from 2.23 to 2.14 at typ and the phase margin at
       fast_hot from 62.2 to 62.0 deg; M5's margin less the rail's 8.2 ohm is 8.0 mV at slow_hot and 8.0 mV at
       the crossing fs, 1.08 V, 100 C (design note "The pair's well junction was in no netlist"). The kit's diode
       later voided operating points, and the well is now its capacitance at cs = 0.9 V, 41 fF (design note "The
       pair's well diode and the operating point").
   * - R23
     - The margins at the specification's crossings were thin (DC gain, phase margin and M5's margin at ff and fs
       at 1.08 V and 100 C), and the crossings had never been run or recorded by the project.
     - medium
     - ``make crossings`` runs wake, settle, loop, openloop and powerdown at eight crossings and writes their record
       to the documentation, failures too.
     - ``make crossings`` and its record (doc/crossings.md), also at fs, 1.32 V, 100 C for R19
     - Met at every crossing but p2_over_gbw (out of reach), in the default range (doc/crossings.md, on the four
       drawn blocks, the circuits of the run of record of commit e52207c). Worst: DC gain 60.56 dB (ff, 1.08 V, 100 C, wcs),
       phase margin 60.87 deg (ff, 1.08 V, 100 C, bcs), settling 76.86 ns (ss, 1.08 V, 100 C, bcs), wake-up
       98.89 ns and M5's margin 7.88 mV (fs, 1.08 V, 100 C), plate_x 47.57 mV (sf, 1.08 V, 100 C). The power-down
       bench needed a shunt on every node to converge at sf, 1.32 V, 0 C (design note "The power-down bench's
       operating point at a crossing"). The 10 and 40 kohm ranges were not run at the crossings.
   * - R24
     - With Rf Cf held, the 40 kohm range's crossover falls on its own feedback zero. Phase margin about 52 deg at
       fast_hot, settling about 110 ns, and ready before the read is good.
     - high
     - Each range takes its Cf from its own loop: 0.95, 0.452 and 0.309 pF (drawn, net of the network's own
       feedback capacitance). The Miller capacitor is split, and its
       0.265 pF segment is off in 40 kohm, so the unity gain rises there (design note "The 40 kohm range: its Cf and
       the amplifier's unity gain"). No range misses 80 ns, so ready keeps one delay.
     - loop, settle and wake in each range, every corner (rows phase_margin_r10 and _r40, settling_r10 and _r40,
       ready_r10 and _r40), and the modes bench's wake after a change of range (range_change_ready)
     - Met (the run of record of commit e52207c, signoff/reetia_ranges.toml). 40 kohm: phase margin 61.08 deg at fast_hot,
       settling 76.54 ns at slow_cold, wake-up 109.2 ns and ready margin 10.11 ns at slow_hot; 10 kohm: 69.44 deg,
       61.79 ns, 93.67 ns and 25.65 ns. After a change of range in power-down: range_change_wake and
       range_change_ready met.
   * - R25
     - A q-side range switch of 1 kohm makes a pole with o_k's load near 105 to 120 MHz (phase margin about 47 deg
       at fast_hot), and its drop exceeds M5's margin at slow_hot.
     - high
     - Each branch's loop switch (40 / 80 um) is sized where the phase margin binds, at most 40 ohm at fast_hot,
       and Rz grows from 160 to 200 um to pay for it. Under 80 ohm at every level is not reached: 863 ohm in
       mid-swing at slow_cold, 54 ohm at the read level (design note "The range switches: at the output, sized at
       fast_hot"; pending: range_switch_ohm).
     - phase margin and m5_margin_mv in each range (rows phase_margin, m5_margin and their _r10 and _r40 rows); the
       switch bench (rows loop_switch_read and its _r10 and _r40 rows)
     - Met for its rows (the run of record of commit e52207c): phase margin at fast_hot 62.17 / 69.44 / 61.08 deg in 20 /
       10 / 40 kohm; M5's margin at slow_hot 7.7 / 26.3 / 9.1 mV; the loop switch at the read level 55 ohm at most.
       Not met: 80 ohm at every level (at most 682 ohm at slow_cold; pending: range_switch_ohm).
   * - R26
     - In the 40 kohm range at 10 uA the read level at slow_hot puts M5 in triode and the DC gain under 60 dB,
       since the idle level vcm Rf / Rcol doubles with Rf.
     - high
     - The 40 kohm range's full scale is 9 uA, so that the read level stays at or under 0.89 V.
     - dc_gain and m5_margin_mv at each range's read point (rows dc_gain_r40, m5_margin_r40), every corner
     - Met (the run of record of commit e52207c): in 40 kohm the DC gain is 61.65 dB and M5's margin 9.1 mV at slow_hot;
       the read level at slow_hot is 0.889 V.
   * - R27
     - Stopping the precharge at entry would leave the loop uncompensated for a cycle (cc_en low, bias on, X held by
       nothing). An en low for one cycle mid-read keeps bias_en high, so the loop runs uncompensated for 20 ns.
     - high
     - R18's sequencer change: cc_en and bias_en fall at one edge, the path that rst_n already takes, so a
       re-enable after one cycle gets a full bias phase.
     - modes, with en low for one cycle mid-read. seq_bench (the sequencer's self-checking bench), whose coverage
       counts a re-enable after one low cycle through a full bias phase.
     - Met. seq_bench: 0 failures, 37 to 71 such re-enables from ready through a full bias phase to ready again
       in each parameter set; modes, the one-cycle-low case among its 16 events (R8).
   * - R28
     - With vcm as every column's precharge source, a neighbour's wake draws its precharge from the shared vcm and
       moves a reading column's non-inverting input, out of its band with ready high.
     - high
     - Precharge and parks from their own pin vpc, as in R18, so vcm feeds gates only.
     - vpc's charge and peak current in wake, as in R18. The neighbour bench (signoff/reetia_neighbour.toml), a
       column reading while its neighbour powers down and wakes on one vcm and one vpc, rows reader_entry and
       reader_wake.
     - vpc met as in R18. The reader leaves its band at every corner (R30, R31; pending).
   * - R29
     - Two d_cosim instances in one deck end ngspice 45 with a segmentation fault, and the Verilator shim keeps its
       output-change table in a file-scope static, so a deck with one sequencer a column cannot run.
     - high
     - Every column's sequencer in one d_cosim instance: a SystemVerilog top with one reetia_seq a column, one
       input vector (each column's en, then rst_n and clk) and one output vector (rtl/reetia_seq2_cosim.v for the
       two columns of spice/reetia_pair.spice). The four-column top waits on the array.
     - neighbour (project rows seq_column0 and seq_column1: each column's bias_en, cc_en and ready within 1 ns of
       the clock edges that its own en sets, reetia/sequence.py, tested in tests/test_neighbour.py)
     - Met on two columns: 0.496 / 0.600 / 0.603 / 0.437 ns for each column. Four columns: pending (array).
   * - R30
     - A neighbour's wake moves 0.08 pC through vcm, M2's gate charge as its tail switches, and a reading column
       leaves its 0.4 mV band for about 30 ns; its entry moves it 1.2 to 1.5 mV.
     - high
     - Not built yet: each column event must move no more than about 5 fC through vcm (M2's gate on vpc until Cc's
       release, or a dummy that cancels its charge).
     - neighbour (project rows reader_entry and reader_wake: the reader's largest distance from its level, at most
       0.1% of its step, at every corner), vcm's largest excursion printed
     - Not met (pending: reetia_neighbour:spec:reader_entry and reader_wake). The reader moves 0.742 to 1.175% of
       its step at the neighbour's wake and 0.266 to 0.348% at its entry; vcm jumps 7.4 to 15.0 mV at the wake.
   * - R31
     - A neighbour's wake and entry move the shared vbp by about 2 to 3 mV within 2 ns, and a reading column's vbs
       follows it: 0.47 and 0.60 mV at the reader with only vbp and vpc shared.
     - high
     - Not built yet: vbp's fast excursion at a reading column under about 0.3 mV a neighbour event, met where the
       waking column's vbs release and chain kick it.
     - neighbour (rows reader_entry and reader_wake), vbp's largest excursion printed
     - Not met (pending, as R30). vbp moves 1.2 to 2.7 mV at the neighbour's wake and 1.4 to 2.6 mV at its entry.
   * - R32
     - Four columns' vbs lines tied to vbp load the 2 uA reference with about 17 pF at power-up, and vbp is still
       6.9 mV off when rst_n rises after the datasheet's 6 us at slow_hot.
     - high
     - Not built yet: a start-up path for the array's bias while rst_n is low.
     - the array's power-up bench, not built yet
     - Pending (array).
   * - R33
     - .ci/run on a clean clone took over 30 minutes: the wake deck ran some 30 times, the planted faults sat on it,
       and more runs went at once than the machine has cores.
     - medium
     - Each deck as long as its figures need (design note "The wake bench's length"): the clock stops where the
       sequencer's clock gate is closed; the rows that judge only the wake-up's time use wake_short, from the
       power-down operating point; the modes bench runs in three parts side by side; shorter awake spans. The
       3 us power-down stays, since 1 us moved vpc's figures, and the faults on bias_phase_out stay on the wake
       bench, since a short bench read 53 mV at slow_cold (pending: bias_phase_settled). Three lanes of 8 runs in
       all, each configuration's longest bench first.
     - the clean-clone CI's wall time and each lane's time
     - Met: .ci/run on a clean clone of commit a819cfa took 27.5 minutes (190 core-minutes; 8 runs at once in three
       lanes, which ended at 26.9, 27.5 and 23.8 minutes), against 48.5 minutes (307 core-minutes) on d5caf96;
       a second run of the same benches on commit 7bc4006 took 29.2 minutes (200 core-minutes), a thin margin;
       on commit db4146f, with the loop's rows at the crossings, 28.8 minutes; on commit 14ce364, 25.3 minutes.
   * - R34
     - The crossings' record on the drawn blocks was made with --reuse from an earlier invocation's runs, on
       circuits not known to be the commit's.
     - medium
     - ``make crossings --reuse`` reads a run again only when its inputs (netlists, layouts and their GDS, decks,
       post scripts, configurations, the built libraries) hash as the tree's do.
     - ``make crossings`` and its record
     - The record has not been made again on the committed tree (pending: crossings_record).
   * - S1
     - The plan counted only the sequencer's leakage, while its clock must run in power-down so that en can be
       sampled. With the kit's latch clock gate (sg13g2_slgcp_1) at 100 MHz, the sequencer alone drew 1.79 uA at
       fast_hot, 1.39 uA of it switching inside the clock gate, against the 1.5 uA that the budget leaves it.
     - medium
     - The clock gate is an OR of clk and not(en or busy), glitch-free because its enable changes only while clk is
       high, and every register runs behind it (design note "The kit's clock gate alone takes most of the
       sequencer's power-down budget"). Since the sequencer's gate netlist was synthesised (29 kit cells with
       sg13g2_or2_1 as the clock gate), it stands in the supply and power-down benches, driven by the same clk,
       rst_n and en.
     - powerdown (row powerdown_current, at most 5 uA at fast_hot)
     - Met. 3.37 uA at fast_hot for the whole circuit (R7).
   * - S2
     - A hold-off counter started by every rise of rst_n would delay a wake-up right after a short reset by the
       time that vbp needs after power-up (about 0.5 us or more), though vbp had not moved, and the user had no
       signal for its end.
     - high
     - No hold-off. Wake-up is always timed from en, and rst_n must stay low after vdd has risen until vbp has
       settled, for the datasheet's reset time (R6, R20).
     - powerup (project rows powerup_bias_settled, powerup_wake, powerup_ready). modes, a reset in mid-read timed
       from rst_n's rise (project rows modes_wake and modes_ready).
     - Met in the run of record, figures in R6 and R8.
   * - S3
     - The case assumed 10 to 40 nA a square of NMOS leakage, so that Cc's open X-side switch would leak all of the
       replica's 0.2 uA.
     - low
     - None needed, the case did not hold. At the minimum length of every switch the kit's lv NMOS leaks about
       0.4 nA a square at ff and 100 C, so the open X-side switch (138 squares) leaks about 60 nA (design note
       "The plan's leakage figure holds for long NMOS, not for minimum-length switches").
     - powerdown (project row plate_x, R19)
     - Did not hold. The plate against X's awake level is -17.8 mV at fast_hot (row plate_x, R19).

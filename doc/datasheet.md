# reetia datasheet

Transimpedance amplifier IP for one column of an analog in-memory-compute accelerator, on IHP SG13G2 lv devices.
Power-gated between inference bursts; reads to 0.1% within 200 ns of enable at every corner.

## 1. What it is

reetia turns a column's current (a sink of 0 to 20 uA on a node of 1 pF and 200 kohm) into a voltage on a 1 pF
load: out = vcm (1 + Rf / Rcol) + I_col Rf (1 - e_g), with Rf = 20 kohm, vcm = 0.4 V and e_g the static gain error
(section 5). Two more feedback ranges, 10 kohm for a 40 uA column and 40 kohm for 9 uA, are selected by range1 and
range0 (section 9); everything else in this datasheet is the default 20 kohm range. At typical the output is 0.44 V with the column off and 0.84 V at 20 uA (gain bench, the run of
record named in section 4).

It is a two-stage Miller OTA (PMOS pair, NMOS mirror load, common-source NMOS second stage with a cascode, cap_cmim
Miller capacitor with an rsil nulling resistor), a 20 kohm rppd feedback resistor with a cap_cmim shunt, a PMOS bias
mirror fed by a 2 uA reference, a hold block and a 100 MHz wake-up sequencer. The hold block is what makes it fast
to wake: in power-down it opens switches at both plates of the Miller capacitor and parks them at their operating
voltages, keeps the bias mirror's gate line where it runs, and switches the current sources at their drains. At
enable the amplifier first runs for one clock cycle with its output and input held at vpc (the bias phase), then the
Miller capacitor is connected with every node it touches already at its operating voltage, so that the wake-up is a
small-signal settling, not a slew-limited recovery (section 6.1: about 18 times faster than the same amplifier with
the usual power-down).

Deliverables: hand-written SPICE of each block (spice/), the four drawn analog blocks (layout/, one KLayout
Python script a block on the kit's PCells), the sequencer in SystemVerilog (rtl/), a Python model of errors and noise
(reetia/model.py).

## 2. Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | analog and logic supply |
| vss | supply | 0 V | ground |
| iin | input | vcm while awake | the column node: the OTA's inverting input and the feedback network's input end |
| out | output | 0.44 to 0.89 V over the corners (section 5) | the read-out voltage; drives up to 1 pF |
| vcm | input | 0.4 V | common-mode reference: the OTA's non-inverting input (the pair's gate) and nothing else |
| vpc | input | 0.4 V (vcm's level) | precharge and park level: out, iin and the Miller capacitor's out plate are held at it through the bias phase, and that plate is parked at it in power-down |
| ibias | input | vdd less the bias diode's V_SG (V_SG 0.44 V at typical, 0.34 to 0.50 V over the corners, reetia_bias) | a 2.0 uA reference current sunk from this pin at all times (the accelerator's shared bias) |
| clk | input | logic 0 / vdd | 100 MHz clock of the sequencer |
| rst_n | input | logic, active low | asynchronous reset: bias, Miller capacitor and ready all off at once |
| en | input | logic, synchronous to clk | enable: high to wake and read, low to power down; change it just after a rising edge of clk |
| ready | output | logic 0 / vdd | high once the read is good: READY_DELAY cycles after the Miller capacitor is connected |
| range1, range0 | input | logic 0 / vdd, static | the feedback range: 00 (and 11) 20 kohm, 01 10 kohm, 10 40 kohm (section 9); change only in power-down |

## 3. Operating conditions

| quantity | condition |
|---|---|
| vdd | 1.08 to 1.32 V |
| temperature | 0 to 100 C |
| process corners | tt; ss with wcs resistors and capacitors; ff with bcs |
| vcm | 0.4 V from a source of at most 100 ohm; it feeds a gate alone: under 0.1 pC at power-down entry and over the wake's bias phase (rows vcm_charge_entry and vcm_charge_wake, section 4) |
| vpc | 0.4 V from a source of at most 100 ohm a column (the benches feed vcm and vpc from one 0.4 V source, each through its own 100 ohm); what one column draws is in section 3.1 |
| ibias | 2.0 uA sunk at all times, also in power-down |
| column | current sink of 0 to 20 uA with 1 pF and 200 kohm to vss; off in power-down; it may step with en |
| load on out | 1 pF |
| clk | 100 MHz, rail to rail |
| rst_n after power-up | held low for at least 6 us, counted from the start of vdd's rise; the reference may be up to 10% low and start up to 0.5 us after vdd (the bias line's 5 pF decoupling charges from it: section 3.2) |
| en | synchronous to clk; an edge that samples en low powers the amplifier down at once, as rst_n does, also in the middle of a wake-up |
| column step | with en or up to 30 ns after it, for ready to mark a good read (section 3.3) |
| range1, range0 | static; change them only in power-down, at least one clk cycle after the edge that samples en low and at least 200 ns before en rises (section 9) |

### 3.1 What vpc draws

vpc precharges out, iin and the Miller capacitor's out plate for one clock cycle at enable; at power-down entry the
switch that parks that plate closes. Per column, in the wake bench (one column, vpc through 100 ohm), the run of
record:

| figure (wake bench) | typ | slow_cold | slow_hot | fast_hot | row and limit |
|---|---|---|---|---|---|
| charge at power-down entry (pC, + given by vpc) | -0.037 | -0.039 | -0.049 | -0.037 | vpc_charge_entry, within 0.1 |
| largest current at entry (mA) | 0.039 | 0.015 | 0.024 | 0.071 | vpc_peak_entry, at most 0.1 |
| charge from bias_en's rise to 10 ns after cc_en's (pC) | 0.080 | 0.386 | 0.619 | 0.306 | vpc_charge_wake, within 1 |
| largest running charge over that span (pC) | 0.875 | 1.090 | 0.711 | 0.531 | vpc_swing_wake, at most 2.5 |
| largest current over that span (mA) | 2.03 | 1.67 | 1.51 | 1.76 | vpc_peak_wake, at most 4.5 |
| mean current over the bias phase (uA) | 6.9 | 44.4 | 64.3 | 29.8 | printed (ivpc_bias_ua) |

The peak comes within half a nanosecond of bias_en's rise and stays above half its height for about 0.15 ns; the
current is under 0.2 mA about 5 ns after bias_en (wake bench at typical). Through its own 100 ohm a column's vpc dips
by up to 0.2 V for that moment, and every wake-up figure of section 4 includes it. If you feed four columns from one vpc and
they can wake at one edge, size the reference for four times these figures (8.1 mA peak, 4.4 pC of running charge):
from arithmetic on the table, not a simulation, a decoupling capacitor C at the shared pin holds vpc within
4.5 pC / C of its level (1 nF: 4.5 mV), and the level at the end of the bias phase moves out's start by as much
(row bias_phase_out allows 50 mV; 20.6 mV at slow_hot in section 4). vcm, which reaches a gate alone, needs no
more than a clean 0.4 V.

### 3.2 Reset after power-up

The sequencer has no hold-off after reset: keep rst_n low while the bias line settles. The powerup bench starts every
node at 0 V, ramps vdd in 200 ns and releases rst_n at 6 us, in two cases: the 2 uA reference present from the
start, and the reference 10% low (1.8 uA) and starting 0.5 us after vdd. vbp's settling is its last exit from 1 mV
about its level at the end of the run, 1.5 us into a power-down after the first read: the state vbp is in before
rst_n rises. The later of the two cases must settle with 30% to spare before 6 us at every corner (row
powerup_bias_settled, at most 4615 ns): 4254 ns at slow_hot, the slowest, in section 4.

### 3.3 When a read is good

ready rises a fixed count of cycles after enable (about 119 ns) and marks a good read for a column that steps with en
or up to 30 ns after it: the modes bench steps its column 30 ns after en and ready still follows the settled output
at every corner (row late_step_ready). A column that steps later than that is good one settling time after its own
step (at most 80 ns, row settling), whatever ready says.

## 4. Results

Every figure below is from the run of record, the one .ci/run made on a clean clone of commit 14ce364 on 2026-12-27
(`make test`): the whole `signoff run` of each configuration (signoff/reetia.toml, the whole circuit on the four
drawn blocks' extractions; reetia_modes.toml, the same circuit's power modes; reetia_mismatch.toml, its wake-up's
mismatch samples; reetia_neighbour.toml, a reading column beside a neighbour that powers down and wakes;
reetia_ranges.toml, the same in the 10
and 40 kohm ranges, section 9; reetia_schematic.toml,
the loop on the schematic; reetia_loop.toml, the loop on the extractions at ff with the low supply; reetia_core.toml, reetia_bias.toml, reetia_park.toml and reetia_fb.toml, each drawn block
alone). Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, 0 C), slow_hot (ss, wcs, 1.08 V, 100 C),
fast_hot (ff, bcs, 1.32 V, 100 C). Sources: **all blocks extracted**, the whole circuit at transistor level on the four drawn
blocks' capacitance extractions, with the floorplan's wire loads between them; **extracted core** (bias, park, fb),
that block's extraction with the other blocks from their netlists; **schematic**, every block from its netlist, the
feedback network's with its drawn switches' couplings (wherever the network is simulated from its netlist);
**model vs all blocks extracted**, the model's 0.1% settling time against the transistors' in one bench; **all blocks
extracted vs plain schematic**, the wake-up ratio of section 6.1; **RTL (Icarus)**, the sequencer's own benches; **routed (OpenROAD)**, the sequencer after the kit's stock
flow. Rows marked "project" are the project's own (the design reviews R1 to R34 and the architecture's phases); the
others are the specification's. The benches at the specification's crossings of process, supply, temperature and
passives are in doc/crossings.md, on the same circuits.

Definitions that the rows share:
- **wake-up**: from en's rising edge to the last exit of out from the 0.1% band about its final level, on the 20 uA
  column step that comes with en after 3 us of power-down (column: current sink, 1 pF and 200 kohm on iin; load 1 pF
  on out; vcm and vpc through 100 ohm each); the band is 0.1% of |V_final - V_idle|, V_final the mean of the window's last 100 ns,
  V_idle the awake idle level (the README, "How settling is measured"). The mismatch samples and the bias and park
  blocks' own rows take the wake-up from the power-down operating point, where every node has settled (bench
  wake_short, within 0.1 ns of the wake bench's: design note "The wake bench's length").
- **settling**: the same measurement from the 0 -> 20 uA column step, awake and ready.
- **ready margin**: ready's rise less the time out settled (ready must not rise before the read is good).
- **open-loop DC gain**: the OTA with its network, column and load, the loop closed at DC only, the lower of the idle
  (0 uA) and read (20 uA) points. **phase margin**: the loop gain by Tian's double injection at the OTA's output,
  the lower of idle and read.
- **power-down current**: I(vdd) plus what vcm and vpc source, after a real power-down entry, column off, with the
  sequencer's synthesised gate netlist clocked at 100 MHz, averaged over 2 us.

<!-- results: begin -->
| row (bench) | definition | limit | source | typ | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|---|---|
| wakeup (wake) | wake-up from power-down to 0.1% on the 20 uA column step, from enable | <= 200 ns | all blocks extracted | 82.24 | 98.86 | 99.83 | 88.98 | met |
| wakeup_fast (wake) | wake-up within 100 ns at the worst corner | <= 100 ns (stretch) | all blocks extracted | 82.24 | 98.86 | 99.83 | 88.98 | met (stretch) |
| wakeup_typ (wake) | wake-up to 0.1% on the 20 uA column step, the typical corner alone | <= 200 ns at typ | all blocks extracted | 82.24 |  |  |  | met |
| settling (settle) | 0.1% settling of a 0-to-20 uA column step, awake | <= 80 ns | all blocks extracted | 59.66 | 73.79 | 77.49 | 71.55 | met |
| dc_gain (openloop) | open-loop DC gain, the lower of the idle and read points | >= 60 dB | all blocks extracted | 70.47 | 65.99 | 61.37 | 70.30 | met |
| phase_margin (loop) | loop phase margin with the feedback network, the column and the load | >= 60 deg | all blocks extracted | 69.69 | 77.41 | 74.06 | 62.17 | met |
| offset (offset) | input offset sigma over 40 mismatch runs, no trim | <= 2 mV at typ, 40 seeds (sigma) | all blocks extracted | 1.48 (sigma of 40 samples) |  |  |  | met |
| active_current (supply) | active supply current, the higher of idle and read | <= 1.2 mA at typ | all blocks extracted | 0.820 |  |  |  | met |
| powerdown_current (powerdown) | power-down supply current with the column off, whole circuit | <= 5 uA at fast_hot | all blocks extracted |  |  |  | 3.47 | met |
| noise (noise) | output noise, 1 kHz to 1 GHz | <= 400 uV at typ (stretch) | all blocks extracted | 331.4 |  |  |  | met (stretch) |
| model_settling (model) | model's 0.1% settling time against the transistors | <= 10 % at typ | model vs all blocks extracted | 0.184 |  |  |  | met |
| sequencer_bench (seq_bench) | failures of the sequencer's self-checking bench | <= 0 at typ | RTL (Icarus) | 0 |  |  |  | met |
| sequencer_reset (seq_reset) | outputs unknown after reset, in Icarus | <= 0 at typ | RTL (Icarus) | 0 |  |  |  | met |
| sequencer_route (seq_flow) | routing violations after the stock OpenROAD flow | <= 0 at typ | routed (OpenROAD) | 0 |  |  |  | met |
| sequencer_setup_slow (seq_flow) | setup slack at the slow corner, 5% derate | >= 0 ns at typ | routed (OpenROAD) | 1.71 |  |  |  | met |
| sequencer_hold_slow (seq_flow) | hold slack at the slow corner, 5% derate | >= 0 ns at typ | routed (OpenROAD) | 0.405 |  |  |  | met |
| sequencer_setup_fast (seq_flow) | setup slack at the fast corner, 5% derate | >= 0 ns at typ | routed (OpenROAD) | 2.47 |  |  |  | met |
| sequencer_hold_fast (seq_flow) | hold slack at the fast corner, 5% derate | >= 0 ns at typ | routed (OpenROAD) | 0.163 |  |  |  | met |
| sequencer_derate (seq_flow) | derate applied to cells and nets, early and late | >= 5 % at typ | routed (OpenROAD) | 5 |  |  |  | met |
| project: ready_after_settled (wake) | ready rises only after the output has settled | >= 0 ns | all blocks extracted | 37.07 | 20.48 | 19.50 | 30.31 | met |
| project: p2_over_gbw (openloop) | non-dominant pole at least three times GBW (design review R2) | >= 3 at typ | all blocks extracted | 2.00 |  |  |  | **not met** (pending) |
| project: systematic_offset (offset) | input offset with no mismatch seed (design review R9) | >= -0.5 mV and <= 0.5 mV | all blocks extracted | 0.130 | 0.370 | -0.092 | -0.460 | met |
| project: plate_x (powerdown) | Cc's X plate within 50 mV of X's awake level after 3 us of power-down (R19) | >= -50 mV and <= 50 mV at fast_hot | all blocks extracted |  |  |  | -24.71 | met |
| project: vbp_kick_wake (wake) | the reference line vbp within 3 mV at the wake-up's release (the architecture's budget, R5, R12) | <= 3 mV | all blocks extracted | 2.05 | 1.42 | 1.60 | 2.89 | met |
| project: vbp_kick_read (settle) | the reference line vbp within 3 mV on the read step, awake (R5) | <= 3 mV | all blocks extracted | 0.014 | 0.013 | 0.025 | 0.011 | met |
| project: bias_phase_out (wake) | the amplifier's output within 50 mV of vcm's 0.4 V at the end of the bias phase, where Cc is released (R13) | >= -50 mV and <= 50 mV | all blocks extracted | -2.70 | -12.56 | 20.57 | -0.840 | met |
| project: vcm_charge_entry (wake) | the charge that vcm gives or takes at power-down entry, gate current only (R18) | >= -0.1 pC and <= 0.1 pC | all blocks extracted | 0.042 | 0.040 | 0.047 | 0.046 | met |
| project: vcm_charge_wake (wake) | the charge that vcm gives or takes over the wake's bias phase, gate current only (R18, R28) | >= -0.1 pC and <= 0.1 pC | all blocks extracted | -0.082 | -0.076 | -0.089 | -0.080 | met |
| project: vpc_charge_entry (wake) | the charge that vpc gives or takes at power-down entry (R18) | >= -0.1 pC and <= 0.1 pC | all blocks extracted | -0.037 | -0.039 | -0.049 | -0.037 | met |
| project: vpc_peak_entry (wake) | vpc's largest current at power-down entry (R18) | <= 0.1 mA | all blocks extracted | 0.039 | 0.015 | 0.024 | 0.071 | met |
| project: vpc_charge_wake (wake) | the charge that vpc gives or takes from bias_en's rise to 10 ns after cc_en's (R18, R28) | >= -1 pC and <= 1 pC | all blocks extracted | 0.080 | 0.386 | 0.619 | 0.306 | met |
| project: vpc_swing_wake (wake) | vpc's largest running charge over the wake, what its decoupling must hold (R28) | <= 2.5 pC | all blocks extracted | 0.875 | 1.09 | 0.711 | 0.531 | met |
| project: vpc_peak_wake (wake) | vpc's largest current over the wake (R18, R28) | <= 4.5 mA | all blocks extracted | 2.03 | 1.67 | 1.51 | 1.76 | met |
| project: m5_margin (openloop) | M5 in saturation at the read level, its V_SD less V_DSsat less the drawn vdd rail's drop (R4, R22) | >= 0 mV | all blocks extracted | 203.0 | 53.58 | 7.73 | 334.2 | met |
| project: hold_speedup (compare) | the hold block wakes at least five times faster than the usual power-down of the same amplifier (the specification, first section) | >= 5 | all blocks extracted vs plain schematic | 18.23 | 17.72 | 17.83 | 15.78 | met |
| project: static_gain_error (gain) | static gain error against an ideal amplifier with the same Rf, the specification's about 0.11% (use case 4) | <= 0.11 % | all blocks extracted | 0.032 | 0.033 | 0.048 | 0.043 | met |
| dc_gain_goal (openloop) | goal: open-loop DC gain at least 63 dB, 3 dB over the specification's row | >= 63 dB (stretch) | all blocks extracted | 70.47 | 65.99 | 61.37 | 70.30 | **not met** (stretch) |
| phase_margin_goal (loop) | goal: phase margin at least 65 deg | >= 65 deg (stretch) | all blocks extracted | 69.69 | 77.41 | 74.06 | 62.17 | **not met** (stretch) |
| settling_goal (settle) | goal: 0.1% settling within 70 ns | <= 70 ns (stretch) | all blocks extracted | 59.66 | 73.79 | 77.49 | 71.55 | **not met** (stretch) |
| m5_margin_goal (openloop) | goal: M5's saturation margin at the read level at least 40 mV | >= 40 mV (stretch) | all blocks extracted | 203.0 | 53.58 | 7.73 | 334.2 | **not met** (stretch) |
| reetia_mismatch: project: wake_mismatch (wake_short) | wake-up within 200 ns in each of 10 mismatch samples (replica, M6 against M4, the pair: R15) | <= 200 ns at typ, 10 seeds (each) | all blocks extracted | 81.95 to 96.28 (10 seeds) |  |  |  | met |
| reetia_mismatch: project: ready_mismatch (wake_short) | ready after the output has settled in each of 10 mismatch samples (R15) | >= 0 ns at typ, 10 seeds (each) | all blocks extracted | 23.02 to 37.34 (10 seeds) |  |  |  | met |
| reetia_modes: project: modes_wake (modes) | worst wake-up after short enables, quick re-enables (one cycle of en low among them), back-to-back bursts, reset in mid-read and a column stepping 30 ns after en (R8, R21, R27) | <= 200 ns | all blocks extracted | 93.29 (worst of 3 runs) | 104.2 (worst of 3 runs) | 108.4 (worst of 3 runs) | 100.7 (worst of 3 runs) | met |
| reetia_modes: project: modes_ready (modes) | ready after the output has settled in every mode of the modes bench (R8) | >= 0 ns | all blocks extracted | 26 (worst of 3 runs) | 15.08 (worst of 3 runs) | 10.94 (worst of 3 runs) | 18.59 (worst of 3 runs) | met |
| reetia_modes: project: powerup_wake (powerup) | first wake-up after power-up, rst_n released at the datasheet's least time (R6) | <= 200 ns | all blocks extracted | 82.29 | 98.78 | 99.72 | 91.38 | met |
| reetia_modes: project: powerup_ready (powerup) | ready after the output has settled on the first wake-up after power-up (R6) | >= 0 ns | all blocks extracted | 37.02 | 20.56 | 19.61 | 27.92 | met |
| reetia_modes: project: powerup_bias_settled (powerup) | vbp within 1 mV of its final level 30% before the datasheet's 6 us of rst_n low, the 2 uA reference exact or 10% low and 0.5 us late (R6, R20) | <= 4615 ns | all blocks extracted | 3768 | 4205 | 4254 | 3452 | met |
| reetia_modes: project: hold_offset (hold) | the hold bench's wake starts with Cc's X plate at least plate_x's 50 mV off X's awake level (R19) | >= 50 mV | all blocks extracted | 54.72 | 54.04 | 55.79 | 52.97 | met |
| reetia_modes: project: hold_wake (hold) | wake-up within 200 ns from Cc's X plate 50 mV or more off X's awake level, either way (R19) | <= 200 ns | all blocks extracted | 82.37 | 98.69 | 100.1 | 88.98 | met |
| reetia_modes: project: hold_ready (hold) | ready after the output has settled on the wake-up from the plate off its level (R19) | >= 0 ns | all blocks extracted | 36.92 | 20.63 | 19.22 | 30.30 | met |
| reetia_modes: project: late_step_ready (modes) | ready after the output has settled when the column steps 30 ns after en, the latest that the datasheet allows (R21) | >= 0 ns | all blocks extracted | 29.77 | 15.08 | 10.94 | 18.59 | met |
| reetia_neighbour: project: reader_entry (neighbour) | a reading column stays in its 0.1% band while its neighbour powers down (R28, R30, R31) | <= 0.1 % | all blocks extracted | 0.345 | 0.348 | 0.266 | 0.330 | **not met** (pending) |
| reetia_neighbour: project: reader_wake (neighbour) | a reading column stays in its 0.1% band while its neighbour wakes with its column's step (R28, R30, R31) | <= 0.1 % | all blocks extracted | 1.01 | 0.842 | 0.742 | 1.17 | **not met** (pending) |
| reetia_neighbour: project: seq_column0 (neighbour) | column 0's bias_en, cc_en and ready within 1 ns of the clock edges that its own en sets, with a second sequencer in the same d_cosim instance (R29) | <= 1 ns | all blocks extracted | 0.496 | 0.600 | 0.603 | 0.437 | met |
| reetia_neighbour: project: seq_column1 (neighbour) | column 1's bias_en, cc_en and ready within 1 ns of the clock edges that its own en sets (R29) | <= 1 ns | all blocks extracted | 0.496 | 0.600 | 0.603 | 0.437 | met |
| reetia_schematic: phase_margin (loop) | loop phase margin with the feedback network, the column and the load, on the schematic | >= 60 deg | schematic | 69.68 | 77.55 | 74.22 | 62.06 | met |
| reetia_schematic: project: phase_margin_r10 (loop) | project row, 10 kohm range: loop phase margin on the schematic, at the idle and read levels | >= 60 deg | schematic | 77.42 | 86.74 | 83.84 | 69.37 | met |
| reetia_schematic: project: phase_margin_r40 (loop) | project row, 40 kohm range: loop phase margin on the schematic, at the idle and read levels | >= 60 deg | schematic | 68.58 | 76.11 | 72.59 | 61.07 | met |
| reetia_core: dc_gain (openloop) | open-loop DC gain of the drawn core with its feedback network, column and load, the lower of the idle and read points | >= 60 dB | extracted core | 70.47 | 65.99 | 61.37 | 70.30 | met |
| reetia_bias: wakeup (wake) | wake-up from power-down to 0.1% on the 20 uA column step, from enable, with the drawn bias block | <= 200 ns | extracted bias | 80.52 | 96.43 | 97.82 | 87.08 | met |
| reetia_park: wakeup (wake) | wake-up from power-down to 0.1% on the 20 uA column step, from enable, with the drawn park block | <= 200 ns | extracted park | 80.52 | 96.43 | 97.82 | 87.08 | met |
| reetia_fb: phase_margin (loop) | loop phase margin with the drawn feedback network and the load | >= 60 deg | extracted fb | 69.63 | 77.42 | 74.11 | 62.10 | met |
<!-- results: end -->

The table is written by doc/results_table.py from that run's records (spec/values.csv and report.json of each
configuration) and is not edited by hand.

The loop's phase margin at the crossings of ff with the low supply (ff, bcs, 1.08 V, at 0 C and 100 C), where it is
thinnest, in every feedback range (section 9): on the schematic (reetia_schematic.toml, which holds its rows at these
two crossings beside the four corners above) and on the four drawn blocks' extractions (reetia_loop.toml). The
same run and script:

<!-- crossings: begin -->
| row (bench) | limit | source | ff_1v08_0c_bcs | ff_1v08_100c_bcs | state |
|---|---|---|---|---|---|
| reetia_schematic: phase_margin (loop) | >= 60 deg | schematic | 61.81 | 60.77 | met |
| reetia_schematic: phase_margin_r10 (loop) | >= 60 deg | schematic | 68.52 | 68.21 | met |
| reetia_schematic: phase_margin_r40 (loop) | >= 60 deg | schematic | 61.49 | 60.00 | met |
| reetia_loop: phase_margin (loop) | >= 60 deg | all blocks extracted | 61.94 | 60.88 | met |
| reetia_loop: phase_margin_r10 (loop) | >= 60 deg | all blocks extracted | 68.62 | 68.24 | met |
| reetia_loop: phase_margin_r40 (loop) | >= 60 deg | all blocks extracted | 61.58 | 60.02 | met |
<!-- crossings: end -->

### 4.1 The second pole, two ways

The project row p2_over_gbw (design review R2) asks the non-dominant pole at least three times the unity-gain
frequency, at typical. Two figures answer it, and only the second is judged:

| figure (typical, read level) | p2 | GBW | ratio |
|---|---|---|---|
| the Miller relations by hand: p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)), GBW = gm1 / (2 pi Cc) (reetia_core's sizing comments) | 0.44 GHz | 110 MHz | about 4.0 |
| simulated: the open loop's -135 deg point over its unity gain (openloop bench, the run of record) | 0.27 GHz | 135 MHz | 2.00 |

The simulated point sits lower because the mirror pole at Y (0.25 GHz) and 1/(Rz C1) lie beside p2, and the Rz
zero lifts the unity gain; Rz grew from 160 to 200 um to pay the feedback ranges' switches (design note "The range
switches: at the output, sized at fast_hot"), which lifts it further (2.14 before). The row stays unmet, out of reach
after four recorded attempts (signoff/pending); the
phase-margin and settling rows, which the loop's speed answers to, hold at every corner.

## 5. Static gain error

The transimpedance of the 20 uA read step, zt = (out at 20 uA - out at 0) / 20 uA, against that of an ideal
amplifier with the same feedback network (a second reetia_fb at the same corner round an amplifier of gain 1e9, its
own column beside it; gain bench, DC): gain_error_pct = 100 (1 - zt / zt_ideal).

| corner | zt (kohm) | zt ideal (kohm) | gain_error_pct | out at 0 / 20 uA (V) |
|---|---|---|---|---|
| typ | 20.000 | 20.006 | 0.032 | 0.4402 / 0.8402 |
| slow_cold | 21.885 | 21.893 | 0.033 | 0.4442 / 0.8819 |
| slow_hot | 22.264 | 22.275 | 0.048 | 0.4444 / 0.8897 |
| fast_hot | 18.265 | 18.272 | 0.043 | 0.4360 / 0.8013 |

(gain bench, the run of record.)

The specification's "about 0.11%" is 1 / (1 + A0 beta0) at A0 = 60 dB, beta0 = 0.909. reetia's open-loop gain is
higher over most of the output range (the dc_gain row gives the lower of the idle and read points), so the secant
gain of the whole 0 -> 20 uA step errs by less; the project row static_gain_error holds it within 0.11% at every
corner. Rf itself is an rppd resistor: 20.0 kohm at typical, 18.3 kohm at bcs and 22.3 kohm at wcs and 100 C (the
ideal amplifier's zt above), so the absolute transimpedance follows the process's resistor corner; calibrate it in
the system if it matters.

## 6. Curves

Drawn by doc/plot_curves.py from the run named in section 4, at typical (the wake-up by doc/plot_wake.py from a
`signoff sim` of the wake bench at typical on the same circuits, with the same figures; the layout by
doc/plot_layout.py from the GDS); generated, not edited by hand.

### 6.1 Wake-up with and without the hold block

![wake-up with and without the hold block](compare_typ.png)

The compare bench puts reetia beside reetia_plain, the same amplifier, bias cell and feedback network with the usual
power-down: the bias gates pulled to vdd, node X and the cascode gate to vss, the Miller capacitor left connected and
discharged, no parks and no precharge (spice/reetia_plain.spice; it is simulated from its netlist while reetia's core
is extracted, and has no drain switches, both in its favour). Both get the same column step and are enabled at the
same clock edge (the plain circuit by the sequencer's bias_en), after a power-down long enough for every node of
both circuits to settle. Each column sink's current fades near 0 V, as a
transistor sink's does.

| | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| with the hold block (ns) | 82.04 | 98.45 | 99.54 | 89.00 |
| usual power-down (ns) | 1495 | 1745 | 1774 | 1405 |
| ratio (project row hold_speedup, at least 5) | 18.2 | 17.7 | 17.8 | 15.8 |

(compare bench, the run of record.)

With the usual power-down the 2 uA reference must pull the bias line and its decoupling (some 8 pF) back from vdd,
and the amplifier then slews out of its discharged state: the output sits near ground with the column node until
the bias line has come down, then rises, overshoots and rings into the band, over a microsecond and more.

### 6.2 Wake-up at typical

![wake-up at typical](wake_typ.png)

### 6.3 Settling of the read step

![settling at typical](settle_typ.png)

### 6.4 Loop gain and phase

![loop gain at typical](loop_typ.png)

### 6.5 Output noise density

![output noise at typical](noise_typ.png)

### 6.6 Layout of the blocks

![layout of reetia_core](layout_core.png)

![layout of reetia_bias](layout_bias.png) ![layout of reetia_park](layout_park.png) ![layout of reetia_fb](layout_fb.png)

| block | size, um | area, um2 | script |
|---|---|---|---|
| reetia_core | 112.5 x 76.2 | 8570 | layout/reetia_core.py: the input pair as a 1-D common centroid with dummies, the mirror interdigitated with end dummies |
| reetia_bias | 61.6 x 59.9 | 3692 | layout/reetia_bias.py: CBP with MB0 and RB under its bottom plate (vdd) |
| reetia_park | 7.4 x 30.1 | 223 | layout/reetia_park.py: MR7 and MR3 with their ties |
| reetia_fb | 61.2 x 65.5 | 4009 | layout/reetia_fb.py: the range switches, the decoder, the Rf array with end dummies, the three Cf |

Every block is DRC clean and LVS matched in the run of section 4, and holds the spacing beside wide metal within
one shape as well as between shapes (tests/wide_line_space.py, in the same run). The whole circuit is not yet drawn as one layout.
The wire loads between the blocks come from the floorplan stated in spice/reetia_analog.spice.

## 7. The model of a burst

reetia/model.py is the loop as equations: the OTA as A(s) = a0 (1 + s/z) / ((1 + s/p1)(1 + 2 zeta s/wn + s^2/wn^2))
with its first stage slewing at I_tail / Cc, the feedback network Rf || Cf, the column (1 pF, 200 kohm) and the
OTA's input capacitance on iin, the input offset, white and 1/f input noise with the resistors' thermal noise, and
the wake-up from the held state (out and iin at vcm as Cc is released). Its parameters come from block simulations
that its own bench (model) runs at the same corner on the same netlists (open-loop AC for gain, poles and zero, a
large step for slew, an operating point for offset, .noise for the input density); the bench also runs the whole
circuit's read step, and compares the model's 0.1% settling time with the transistors' (row model_settling, at most
10% at typical).

| figure (model bench, typ, the run of record) | value |
|---|---|
| a0 (open-loop DC gain at the read point) | 70.47 dB |
| GBW = a0 p1 | 106.8 MHz |
| non-dominant pair wn, zeta | 357.1 MHz, 0.46 |
| zero z | 708 MHz |
| fit of A(s), 10 Hz to 1 GHz | 0.32 dB, 2.0 deg rms |
| slew rate | 93.1 V/us |
| input offset, no seed | 0.13 mV |
| Rf, Cf, OTA input capacitance | 20.01 kohm, 0.489 pF (0.452 pF drawn and the switches' coupling), 0.161 pF |
| input noise: white, 1/f corner | 12.0 nV/sqrt(Hz), 481 kHz |
| model's output noise, 1 kHz to 1 GHz | 303 uV (the noise bench: 332 uV; the model leaves out the input noise's rise above 10 MHz) |
| static gain error 1 / (1 + a0 beta0) | 0.033% |
| 0.1% settling of the read step: model, transistors | 59.54 ns, 59.65 ns |
| settle_error_pct (row model_settling, at most 10%) | 0.18% |

At the other corners (`make burst`, doc/burst.md, on the circuits of commit b1afa65, before the vpc pin and the
pair's well junction; not run again since) the model's settling was within 0.4 to 5.5% of the transistors'.

Over long duty-cycled bursts (`make burst`, doc/burst.md, the same run: 10240 reads a corner at currents drawn from a fixed seed,
one every 80 ns after ready, a burst every 20 us) the read-out error is led by the input offset, which reetia does
not trim (sigma 1.42 mV at typical, about 0.39% of full scale at the output); noise adds about 0.07 to 0.10% rms and
the static gain error 0.05 to 0.14% of full scale (on the whole output level); settling leaves at most 0.018%.

## 8. The sequencer

rtl/reetia_seq.sv: bias_en rises at the first rising edge of clk that samples en = 1; cc_en CC_DELAY cycles later
(default 1); ready READY_DELAY cycles after cc_en (default 10). An edge that samples en = 0 drops ready, cc_en and
bias_en together, the path that rst_n (asynchronous) takes, so that entry never runs the amplifier with its
precharge on. A re-enable, after one cycle of en low or more, runs the whole sequence again, bias phase first. Every
register runs behind an OR-type clock gate (gclk = clk | ~(en | busy)), so in power-down only that gate sees clk.

- Self-checking bench (benches/seq_tb.sv, Icarus): 20000 cycles of random en pulses and asynchronous resets from
  fixed seeds on three parameter sets, every output checked against a cycle-level model of the behaviour above
  twice a cycle and as each reset acts: failures = 0 (row sequencer_bench).
- Reset test (benches/seq_reset_tb.sv, Icarus): 12 cases from unknown register state (clk running or stopped, en
  0, 1 or X through the reset), every output sample after the reset acts, through its release and a wake-up:
  unknown_outputs = 0 of 5400 samples (row sequencer_reset).
- The kit's stock OpenROAD flow (flow/seq_flow.sh): CORNERS = slow fast (the kit's 1.08 V 125 C and 1.32 V -40 C
  Liberty), 5% derate on cells and nets, early and late; the clock gate on sg13g2_or2_1, proven equal to the RTL's
  gate and timed as a clock gate. In the run of record: 0 routing violations; worst slack with
  one corner's Liberty loaded at a time, the routed parasitics and the derate: slow setup 1.709 ns, hold 0.405 ns;
  fast setup 2.468 ns, hold 0.163 ns; the clock gate's own checks: setup 1.709 / 2.468 ns, hold 0.933 / 0.395 ns.
- Supply current: the synthesised netlist (29 kit cells) runs beside the sequencer in the supply and power-down
  benches, on the same clk, rst_n and en; its current is in active_current and powerdown_current above.

## 9. Feedback ranges

You select the feedback resistor with range1 and range0. Each range has its own Rf and Cf; the 40 kohm range also
drops a 0.265 pF segment of the Miller capacitor, so that the amplifier's unity gain rises as the feedback factor
falls (design note "The 40 kohm range: its Cf and the amplifier's unity gain"). Each Cf is drawn net of the
network's own feedback capacitance, some 40 fF from the off branches' switches (design note "The drawn network's
feedback capacitance").

| range1 range0 | Rf | full-scale column | Cf | Miller capacitor |
|---|---|---|---|---|
| 00 (and 11) | 20 kohm | 20 uA | 0.452 pF | 0.80 pF |
| 01 | 10 kohm | 40 uA | 0.95 pF | 0.80 pF |
| 10 | 40 kohm | 9 uA | 0.309 pF | 0.534 pF |

Each branch joins the amplifier's output through a loop switch, inside the loop, and the pin out through a load
switch that carries only the load's current, so neither switch is in the transimpedance and the column node is held
at vcm in every range. The 40 kohm range's full scale is 9 uA so that its read level stays at or under 0.89 V at
1.08 V, the level the output stage was sized for (design review R26).

Output levels and transimpedance (gain bench, the run of record named in section 4; the column node is within 0.7 mV
of vcm at full scale in every range):

| range | idle / read at typ (V) | read at slow_hot (V) | transimpedance typ / slow_hot / fast_hot (kohm) |
|---|---|---|---|
| 20 kohm | 0.440 / 0.840 | 0.890 | 20.00 / 22.26 / 18.26 |
| 10 kohm | 0.420 / 0.822 | 0.869 | 10.04 / 11.17 / 9.16 |
| 40 kohm | 0.480 / 0.839 | 0.889 | 39.94 / 44.46 / 36.47 |

Each range's rows, at every corner, in the same run: the worst figure over the four corners, with its corner. The
20 kohm column is the specification's own rows. The loop's phase margin is thinner still at ff with 1.08 V: in the
40 kohm range 60.02 deg at 100 C on the extractions and 60.00 deg on the schematic (section 4, the table of the
crossings).

<!-- ranges: begin -->
| figure (bench) | limit | 20 kohm | 10 kohm | 40 kohm |
|---|---|---|---|---|
| wake_ns (wake) | <= 200 ns | 99.83 (slow_hot) | 93.68 (slow_hot) | 109.2 (slow_hot) |
| ready_margin_ns (wake) | >= 0 ns | 19.50 (slow_hot) | 25.65 (slow_hot) | 10.11 (slow_hot) |
| settle_ns (settle) | <= 80 ns | 77.49 (slow_hot) | 61.80 (slow_cold) | 76.55 (slow_cold) |
| pm_deg (loop) | >= 60 deg | 62.17 (fast_hot) | 69.44 (fast_hot) | 61.08 (fast_hot) |
| a0_db (openloop) | >= 60 dB | 61.37 (slow_hot) | 63.07 (slow_hot) | 61.65 (slow_hot) |
| m5_margin_mv (openloop) | >= 0 mV | 7.73 (slow_hot) | 26.27 (slow_hot) | 9.09 (slow_hot) |
| gain_error_pct (gain) | <= 0.11 % | 0.048 (slow_hot) | 0.056 (fast_hot) | 0.048 (slow_hot) |
| r_loop_read_ohm (switch) | <= 80 ohm | 55.01 (slow_hot) | 55.10 (slow_hot) | 54.96 (slow_hot) |
<!-- ranges: end -->

When you may change the code: only in power-down, at least one clk cycle after the edge that samples en low (the
sequencer has then opened the Miller capacitor and the bias), and at least 200 ns before en rises. The switches are
static logic and settle within nanoseconds; the bias phase of the next wake-up precharges the new branch with out.
The range_change bench changes the code to 40 kohm 100 ns into a power-down and wakes 200 ns later, then changes
it back to 20 kohm the same way and wakes on the 20 uA step (rows range_change_wake and range_change_ready). Every
range uses the same ready delay.

The loop switch reaches its largest resistance at mid-swing at the slow corners, under the design review's 80 ohm
only at the read level (row loop_switch_read; the switch bench prints the largest over 0.42 to 0.90 V as
r_loop_max_ohm, and signoff/pending lists it).


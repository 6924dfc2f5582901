# reetia

reetia is a transimpedance amplifier IP for the column read-out of an analog in-memory-compute accelerator, on IHP
SG13G2 lv devices. It is power-gated between inference bursts and reads again within 200 ns of enable: a two-stage
Miller OTA (PMOS pair, NMOS mirror load, common-source NMOS second stage, cap_cmim Miller capacitor with an rsil
nulling resistor) with a 20 kohm rppd feedback resistor, a PMOS bias mirror, and a hold block that, in power-down,
parks both plates of the Miller capacitor at their operating voltages and keeps the bias mirror's gate where it
runs, so that waking up is a small-signal settling rather than a slew-limited, ringing recovery. The switched
current sources hang on a gate line of their own with its own diode, kept at the mirror's level, so that the
charge their drains throw at release and on the read step leaves in nanoseconds without touching the reference.
A SystemVerilog sequencer, simulated in ngspice through d_cosim and Verilator, releases the bias, then the Miller
capacitor, then raises ready. The input common mode vcm and the precharge level vpc are
0.4 V bench voltages; the column is a current sink of 0 or 20 uA with 1 pF and 200 kohm, so the output steps from
0.44 V to 0.84 V at typical; supply 1.08 to 1.32 V, 0 to 100 C. Two more feedback ranges, 10 kohm for a 40 uA
column and 40 kohm for 9 uA, are selected by the static pins range1 and range0 (the datasheet, section 9).

## Block diagram

                       +-------------+  vbp   +-------------+
    ibias (2 uA) ----->| reetia_bias |---+--->| reetia_park |--- vpx ---+
                       +-------------+   |    +-------------+           |
                                         v                              v
                               +--------------------------------------------+
    vcm (0.4 V) -------------->| inp            reetia_core                 |
    vpc (0.4 V) -------------->| vpc  (precharges and parks)                |
                               |  two-stage Miller OTA (M1..M7, Cc, Rz)     |
    iin (column) --+---------->| inn            and its hold switches   out |--+ q
                   |           |  bias_en    cc_en    cca                   |  |
                   |           +----^----------^-------^--------------------+  |
                   |                |          |       |                       |
                   |   +------------------------------------------------------------+
                   +---| reetia_fb: Rf || Cf, three branches (10, 20, 40 kohm),     |--> out (CL 1 pF)
                       | a loop switch from q and a load switch to out each;       |
                       | range decoder (range1, range0) -> cca                      |
                       +------------------------------------------------------------+
    clk, rst_n, en --> reetia_seq (SystemVerilog in d_cosim) --> bias_en, cc_en, ready

    column on iin: current sink 0 / 20 uA, 1 pF and 200 kohm to vss

The leaf cells (one file each in spice/) are reetia_core, reetia_bias, reetia_park and reetia_fb;
spice/reetia_analog.spice wires them and carries the wire loads of the nets between blocks, each its length on a
floorplan of the four drawn blocks (design review R11; every block is drawn in layout/ and its own wires come from its
extraction); its column, reetia_column, is the core and the network alone with their wires, and
spice/reetia_pair.spice puts two columns on one bias block and park with both sequencers in one d_cosim instance
(rtl/reetia_seq2_cosim.v), for the neighbour bench. spice/reetia.spice adds the sequencer through d_cosim with its bridges, a kit output buffer
(sg13g2_buf_1) on each of its outputs (R16); the supply and power-down benches add the sequencer's synthesised gate
netlist on the kit's cells, driven by the same clk, rst_n and en, for its supply current (d_cosim draws none). Inside reetia_core, the tail, M5 and the cascode bias hang on the sources' line vbs,
whose diode is fed from vbp through a replica of the output stage (R5, R12).

Phases (the architecture, section Power-down and wake-up): in power-down the tail and M5 are switched off at their
drains (their gates on vbs, which is held on vbp, so neither moves), node X is clamped low, Cc's plates are open and
parked at vpx (the park replica's copy of X's level) and vpc, and out and iin float. At enable the sequencer raises
bias_en at the first clock edge that samples en: the amplifier runs with X and Cc's X plate held at vxr, a replica
of the output stage on M5's own line that sits where M6 sinks M5's current (R13), and out and iin precharged to vpc
through transmission gates; vcm reaches M2's gate alone (R18, R28). One cycle later cc_en connects Cc with every node that it touches at its operating
voltage, and the loop settles from there. ready follows READY_DELAY cycles later (default 10: the slowest wake figure
of the first cut, about 93 ns, plus two cycles; the slowest in the run of record is 99.8 ns, and 108.4 ns in the
modes bench for a column that steps 30 ns after en, extracted).


## First two commands

    make wake      # set up (Python venv, the sequencer's cosim library, the drawn blocks' GDS, the sequencer's gate netlist) and run the main job: the wake bench at typical
    make test      # the tests: pytest, then `signoff run`, whole, on each configuration

`make sim BENCH=settle CORNER=slow_hot` runs one bench at one corner while designing; `make layout` draws the four
blocks (layout/reetia_core.py, reetia_bias.py, reetia_park.py and reetia_fb.py in KLayout's Python, $PYTHON_EXE)
into build/gds/; `make seq` runs the
sequencer's bench and reset test by hand; `make burst` (not in CI, minutes) runs the model over long bursts at each
corner (doc/burst.md); `make crossings` (not in CI, about 30 minutes at three runs at once) runs the wake, settle,
loop, openloop and powerdown benches at nine crossings of process, supply, temperature and passives and writes
doc/crossings.md. The configurations in
signoff/ are reetia.toml (the whole circuit on the four drawn blocks' extractions, every row of the specification
and the project's own), reetia_ranges.toml (the same circuit in its 10 and 40 kohm ranges, the default range's rows that a
range bears on), reetia_modes.toml (the power modes' long benches: the modes bench's enable sequences in three
parts, the first wake-up after power-up and the wake-up from Cc's X plate off its level), reetia_mismatch.toml (the
wake-up's ten fixed-seed mismatch samples at typical), reetia_neighbour.toml (a reading column beside a neighbour
that powers down and wakes, two columns on one bias block, park, vcm and vpc), reetia_schematic.toml (the loop's
phase margin held on the schematic in every range, at the four corners and at ff with the low supply, with the wire
loads between blocks and the feedback network's switch couplings), reetia_loop.toml (the same rows on the four drawn
blocks' extractions at ff with the low supply), and one configuration of kind analog for each drawn block alone (DRC, LVS, capacitance extraction and one row
on the extraction, the other blocks from their netlists): reetia_core.toml (the open-loop DC gain),
reetia_bias.toml and reetia_park.toml (the wake-up), reetia_fb.toml (the loop's phase margin). `make test` runs them
in three lanes side by side, eight ngspice runs at once in all (the Makefile's LANES).

The project needs `signoff`, the tool that judges it, on PATH (`signoff help` tells how it works). `signoff run`
prints a verdict as its last line, and only a last line of `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that
what failed is on the pending list, signoff/pending, and is not met.

It also needs, on PATH: ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator 5, Icarus Verilog 13
(iverilog, vvp), Yosys, OpenROAD and KLayout, GNU make, a C++ compiler, and Python 3.11 (`make setup` makes a venv
in .venv with numpy, scipy, matplotlib and pytest from requirements.txt); KLayout's Python module in $PYTHON_EXE
(default /opt/eda/bin/python3); OpenROAD-flow-scripts with its ihp-sg13g2 platform in $FLOW_HOME (default
/opt/orfs/flow); and the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2). CI runs `.ci/run`, which installs from Debian
whichever of make, g++, perl, patch, coreutils and python3-venv is missing, stops with a message if ngspice,
Verilator, Icarus, Yosys, OpenROAD, KLayout, signoff, KLayout's Python, the flow or the kit is, builds from source
(`make all`: the venv, the cosim library, every drawn block's GDS and the sequencer's gate netlist), runs `make test` and
prints signoff/pending.

## Results

Every figure below is from the run of record: the whole `signoff run` of each configuration in signoff/ that
.ci/run made on a clean clone of commit 14ce364 with an empty HOME on 2026-12-27 (`make test`; the whole of .ci/run
took 25.3 minutes, with its three lanes ending at 25.0, 25.3 and 22.5 minutes, against CI's 30). The figures on the
extractions differ from those of the earlier run of record, on commit db4146f (28.8 minutes), by 0.02 at most (ns
or deg), since the feedback network's two bottom plates were joined on Metal5 (design note "A slot
between the feedback caps' bottom plates"); the schematic's figures are the same. Last lines:
signoff/reetia.toml `SIGNOFF OPEN` (what fails is on signoff/pending: p2_over_gbw, out of reach, and the planted
fault replica_on_vbp, a listed miss); reetia_neighbour.toml `SIGNOFF OPEN` (its reader rows, pending);
reetia_modes.toml, reetia_mismatch.toml, reetia_ranges.toml, reetia_schematic.toml, reetia_loop.toml,
reetia_core.toml, reetia_bias.toml, reetia_park.toml and reetia_fb.toml `SIGNOFF PASS`. Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, 0 C),
slow_hot (ss, wcs, 1.08 V, 100 C), fast_hot (ff, bcs, 1.32 V, 100 C). The table holds the default 20 kohm range; the
other two ranges' rows are in the datasheet, section "Feedback ranges". The benches at the specification's crossings
are in doc/crossings.md (`make crossings`, outside CI), on the same circuits.

<!-- results: begin -->
| row (bench) | limit | source | typ | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|---|
| wakeup (wake) | <= 200 ns | all blocks extracted | 82.24 | 98.86 | 99.83 | 88.98 | met |
| wakeup_fast (wake) | <= 100 ns (stretch) | all blocks extracted | 82.24 | 98.86 | 99.83 | 88.98 | met (stretch) |
| wakeup_typ (wake) | <= 200 ns at typ | all blocks extracted | 82.24 |  |  |  | met |
| settling (settle) | <= 80 ns | all blocks extracted | 59.66 | 73.79 | 77.49 | 71.55 | met |
| dc_gain (openloop) | >= 60 dB | all blocks extracted | 70.47 | 65.99 | 61.37 | 70.30 | met |
| phase_margin (loop) | >= 60 deg | all blocks extracted | 69.69 | 77.41 | 74.06 | 62.17 | met |
| offset (offset) | <= 2 mV at typ, 40 seeds (sigma) | all blocks extracted | 1.48 (sigma of 40 samples) |  |  |  | met |
| active_current (supply) | <= 1.2 mA at typ | all blocks extracted | 0.820 |  |  |  | met |
| powerdown_current (powerdown) | <= 5 uA at fast_hot | all blocks extracted |  |  |  | 3.47 | met |
| noise (noise) | <= 400 uV at typ (stretch) | all blocks extracted | 331.4 |  |  |  | met (stretch) |
| model_settling (model) | <= 10 % at typ | model vs all blocks extracted | 0.184 |  |  |  | met |
| sequencer_bench (seq_bench) | <= 0 at typ | RTL (Icarus) | 0 |  |  |  | met |
| sequencer_reset (seq_reset) | <= 0 at typ | RTL (Icarus) | 0 |  |  |  | met |
| sequencer_route (seq_flow) | <= 0 at typ | routed (OpenROAD) | 0 |  |  |  | met |
| sequencer_setup_slow (seq_flow) | >= 0 ns at typ | routed (OpenROAD) | 1.71 |  |  |  | met |
| sequencer_hold_slow (seq_flow) | >= 0 ns at typ | routed (OpenROAD) | 0.405 |  |  |  | met |
| sequencer_setup_fast (seq_flow) | >= 0 ns at typ | routed (OpenROAD) | 2.47 |  |  |  | met |
| sequencer_hold_fast (seq_flow) | >= 0 ns at typ | routed (OpenROAD) | 0.163 |  |  |  | met |
| sequencer_derate (seq_flow) | >= 5 % at typ | routed (OpenROAD) | 5 |  |  |  | met |
| project: ready_after_settled (wake) | >= 0 ns | all blocks extracted | 37.07 | 20.48 | 19.50 | 30.31 | met |
| project: p2_over_gbw (openloop) | >= 3 at typ | all blocks extracted | 2.00 |  |  |  | **not met** (pending) |
| project: systematic_offset (offset) | >= -0.5 mV and <= 0.5 mV | all blocks extracted | 0.130 | 0.370 | -0.092 | -0.460 | met |
| project: plate_x (powerdown) | >= -50 mV and <= 50 mV at fast_hot | all blocks extracted |  |  |  | -24.71 | met |
| project: vbp_kick_wake (wake) | <= 3 mV | all blocks extracted | 2.05 | 1.42 | 1.60 | 2.89 | met |
| project: vbp_kick_read (settle) | <= 3 mV | all blocks extracted | 0.014 | 0.013 | 0.025 | 0.011 | met |
| project: bias_phase_out (wake) | >= -50 mV and <= 50 mV | all blocks extracted | -2.70 | -12.56 | 20.57 | -0.840 | met |
| project: vcm_charge_entry (wake) | >= -0.1 pC and <= 0.1 pC | all blocks extracted | 0.042 | 0.040 | 0.047 | 0.046 | met |
| project: vcm_charge_wake (wake) | >= -0.1 pC and <= 0.1 pC | all blocks extracted | -0.082 | -0.076 | -0.089 | -0.080 | met |
| project: vpc_charge_entry (wake) | >= -0.1 pC and <= 0.1 pC | all blocks extracted | -0.037 | -0.039 | -0.049 | -0.037 | met |
| project: vpc_peak_entry (wake) | <= 0.1 mA | all blocks extracted | 0.039 | 0.015 | 0.024 | 0.071 | met |
| project: vpc_charge_wake (wake) | >= -1 pC and <= 1 pC | all blocks extracted | 0.080 | 0.386 | 0.619 | 0.306 | met |
| project: vpc_swing_wake (wake) | <= 2.5 pC | all blocks extracted | 0.875 | 1.09 | 0.711 | 0.531 | met |
| project: vpc_peak_wake (wake) | <= 4.5 mA | all blocks extracted | 2.03 | 1.67 | 1.51 | 1.76 | met |
| project: m5_margin (openloop) | >= 0 mV | all blocks extracted | 203.0 | 53.58 | 7.73 | 334.2 | met |
| project: hold_speedup (compare) | >= 5 | all blocks extracted vs plain schematic | 18.23 | 17.72 | 17.83 | 15.78 | met |
| project: static_gain_error (gain) | <= 0.11 % | all blocks extracted | 0.032 | 0.033 | 0.048 | 0.043 | met |
| dc_gain_goal (openloop) | >= 63 dB (stretch) | all blocks extracted | 70.47 | 65.99 | 61.37 | 70.30 | **not met** (stretch) |
| phase_margin_goal (loop) | >= 65 deg (stretch) | all blocks extracted | 69.69 | 77.41 | 74.06 | 62.17 | **not met** (stretch) |
| settling_goal (settle) | <= 70 ns (stretch) | all blocks extracted | 59.66 | 73.79 | 77.49 | 71.55 | **not met** (stretch) |
| m5_margin_goal (openloop) | >= 40 mV (stretch) | all blocks extracted | 203.0 | 53.58 | 7.73 | 334.2 | **not met** (stretch) |
| reetia_mismatch: project: wake_mismatch (wake_short) | <= 200 ns at typ, 10 seeds (each) | all blocks extracted | 81.95 to 96.28 (10 seeds) |  |  |  | met |
| reetia_mismatch: project: ready_mismatch (wake_short) | >= 0 ns at typ, 10 seeds (each) | all blocks extracted | 23.02 to 37.34 (10 seeds) |  |  |  | met |
| reetia_modes: project: modes_wake (modes) | <= 200 ns | all blocks extracted | 93.29 (worst of 3 runs) | 104.2 (worst of 3 runs) | 108.4 (worst of 3 runs) | 100.7 (worst of 3 runs) | met |
| reetia_modes: project: modes_ready (modes) | >= 0 ns | all blocks extracted | 26 (worst of 3 runs) | 15.08 (worst of 3 runs) | 10.94 (worst of 3 runs) | 18.59 (worst of 3 runs) | met |
| reetia_modes: project: powerup_wake (powerup) | <= 200 ns | all blocks extracted | 82.29 | 98.78 | 99.72 | 91.38 | met |
| reetia_modes: project: powerup_ready (powerup) | >= 0 ns | all blocks extracted | 37.02 | 20.56 | 19.61 | 27.92 | met |
| reetia_modes: project: powerup_bias_settled (powerup) | <= 4615 ns | all blocks extracted | 3768 | 4205 | 4254 | 3452 | met |
| reetia_modes: project: hold_offset (hold) | >= 50 mV | all blocks extracted | 54.72 | 54.04 | 55.79 | 52.97 | met |
| reetia_modes: project: hold_wake (hold) | <= 200 ns | all blocks extracted | 82.37 | 98.69 | 100.1 | 88.98 | met |
| reetia_modes: project: hold_ready (hold) | >= 0 ns | all blocks extracted | 36.92 | 20.63 | 19.22 | 30.30 | met |
| reetia_modes: project: late_step_ready (modes) | >= 0 ns | all blocks extracted | 29.77 | 15.08 | 10.94 | 18.59 | met |
| reetia_neighbour: project: reader_entry (neighbour) | <= 0.1 % | all blocks extracted | 0.345 | 0.348 | 0.266 | 0.330 | **not met** (pending) |
| reetia_neighbour: project: reader_wake (neighbour) | <= 0.1 % | all blocks extracted | 1.01 | 0.842 | 0.742 | 1.17 | **not met** (pending) |
| reetia_neighbour: project: seq_column0 (neighbour) | <= 1 ns | all blocks extracted | 0.496 | 0.600 | 0.603 | 0.437 | met |
| reetia_neighbour: project: seq_column1 (neighbour) | <= 1 ns | all blocks extracted | 0.496 | 0.600 | 0.603 | 0.437 | met |
| reetia_schematic: phase_margin (loop) | >= 60 deg | schematic | 69.68 | 77.55 | 74.22 | 62.06 | met |
| reetia_schematic: project: phase_margin_r10 (loop) | >= 60 deg | schematic | 77.42 | 86.74 | 83.84 | 69.37 | met |
| reetia_schematic: project: phase_margin_r40 (loop) | >= 60 deg | schematic | 68.58 | 76.11 | 72.59 | 61.07 | met |
| reetia_core: dc_gain (openloop) | >= 60 dB | extracted core | 70.47 | 65.99 | 61.37 | 70.30 | met |
| reetia_bias: wakeup (wake) | <= 200 ns | extracted bias | 80.52 | 96.43 | 97.82 | 87.08 | met |
| reetia_park: wakeup (wake) | <= 200 ns | extracted park | 80.52 | 96.43 | 97.82 | 87.08 | met |
| reetia_fb: phase_margin (loop) | >= 60 deg | extracted fb | 69.63 | 77.42 | 74.11 | 62.10 | met |
<!-- results: end -->

The table is written by doc/results_table.py from the run's own records (`python3 -m doc.results_table`; each
configuration's spec/values.csv and report.json under build/signoff/), and is not edited by hand. Sources:

| source | what the bench simulates |
|---|---|
| all blocks extracted | the whole circuit on the extractions of the four drawn blocks (capacitance only), with the wire loads of the floorplan between blocks |
| extracted core, bias, park or fb | that drawn block's extraction alone, the other blocks from their netlists (the feedback network's with its switch couplings) |
| schematic | every block from its netlist, with the wire loads between blocks and the feedback network's switch couplings at the level above (reetia_schematic) |
| model vs all blocks extracted | the model bench's comparison with the transistors' step |
| all blocks extracted vs plain schematic | the comparison bench's ratio: reetia beside the usual power-down's circuit, which is not drawn |
| RTL (Icarus) | the sequencer's own benches |
| routed (OpenROAD) | the sequencer after the kit's stock flow |

The loop's rows also hold at the crossings of ff with the low supply, where its margin is thinnest, in every feedback
range: on the schematic (signoff/reetia_schematic.toml, beside its four corners above) and on the four drawn blocks'
extractions (signoff/reetia_loop.toml). In the same run, by the same script:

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

The offset, active current and noise rows are the specification's schematic rows. This run takes them on the
extractions, which hold the schematic's devices as well.
The datasheet (doc/datasheet.md) gives the same rows with each one's definition, the pins, the operating conditions
and the main curves.

The thinnest margins:

| row | corner | figure | limit |
|---|---|---|---|
| vbp_kick_wake | fast_hot | 2.89 mV | at most 3 mV |
| vcm_charge_wake | slow_hot | -0.089 pC | within 0.1 pC |
| settling | slow_hot | 77.49 ns | at most 80 ns (design notes "Cf between phase margin and settling", "The drawn network's feedback capacitance") |
| phase_margin | fast_hot | 62.17 deg | at least 60 deg (design note "The range switches: at the output, sized at fast_hot") |
| phase_margin_r40 (reetia_loop, reetia_schematic) | ff, 1.08 V, 100 C | 60.02 deg extracted, 60.00 deg on the schematic | at least 60 deg (design notes "The drawn network's feedback capacitance", "The schematic network lacked its switches' coupling") |
| dc_gain | slow_hot | 61.37 dB | at least 60 dB |
| m5_margin | slow_hot | 7.7 mV | at least 0 mV (design note "The pair's well junction was in no netlist") |
| powerup_bias_settled | slow_hot | 4254 ns | at most 4615 ns |
| late_step_ready | slow_hot | 10.94 ns | at least 0 ns |

In the 10 and 40 kohm ranges (signoff/reetia_ranges.toml), the thinnest are the 40 kohm range's phase margin at
fast_hot (and at ff with 1.08 V, the table of the crossings above) and its settling at slow_cold; the datasheet, section "Feedback ranges", gives every range's worst figures.

Printed by the wake bench and judged by no row (design review R5, R12, R13), typ / slow_cold / slow_hot / fast_hot:

| figure | values |
|---|---|
| out's largest error from 100 ns after en, % of the step (the band is 0.1%) | 0.018 / 0.082 / 0.095 / 0.037 |
| the sources' line vbs at release, mV | 73 / 64 / 69 / 83 |
| vbs back within 3 mV after bias_en, ns (the architecture's 20 ns: budget:vbs_settle on signoff/pending, out of reach, design note "The sources' line vbs on the read step: a stronger diode") | 28 / 15 / 39 / 31 |
| vpc's current averaged over the bias phase, uA | 6.9 / 44.4 / 64.3 / 29.8 |
| the pin out at Cc's release, less 0.4 V, mV (out_pre_pin_mv; the row bias_phase_out reads the amplifier's output, design note "bias_phase_out read on the pin behind the load switch") | -3.3 / -57.9 / 17.1 / -1.0 |

Planted faults (each a [[fault]] that signoff plants in a copy and runs): the slipped Cf in the schematic (caught by
phase_margin on the schematic, reetia_schematic), Cf20's plate drawn on the 40 kohm branch (LVS, reetia_fb), X's
bias-phase park on the wrong replica (bias_phase_out), the bias diode drawn twice as wide (settling, 87.4 ns at typ;
it moves the model's GBW from 106.9 to 67.5 MHz and its slew from 92.8 to 46.0 V/us: `signoff sim` of the settle
and model benches at typ on a copy of commit 6862183 with the patch applied, 2026-12-25), ready counted from bias_en in the sequencer (sequencer_bench), the pair's drain bars swapped in the layout
(LVS, reetia_core) and the Cc segment's select from the wrong range term (settling_r40, signoff/reetia_ranges.toml)
are caught. MU5 on vbp moves bias_phase_out by +11 to +13 mV only and is a listed miss (signoff/pending). The project's review table, doc/design_review.rst, says how each fault of
the plan's design reviews (R1 to R34, and the three cases of its second review) is covered.

![wake-up at typical](doc/wake_typ.png)

The wake-up at typical (the plot is drawn by doc/plot_wake.py from the wake bench's waveform and committed with it;
the waveform is the wake bench's at typ in the run of record, build/signoff/reetia/spec/wake/typ/wake.txt): en rises at 0; bias_en follows at the next clock edge, with out and iin precharged to vpc and the
sources' line vbs kicked and restored by its diode; cc_en one cycle later; out settles into the 0.1% band (the dashed
lines) at 82.2 ns, and ready rises 37.1 ns after that. The reference line vbp stays within 2.1 mV.

### With and without the hold block

![wake-up with and without the hold block](doc/compare_typ.png)

The compare bench (benches/compare.sp) runs reetia beside reetia_plain (spice/reetia_plain.spice), the same amplifier,
bias cell and feedback network with the usual power-down: the bias gates pulled to vdd, X and the cascode gate to
vss, Cc left connected and discharged, no parks, no precharge. Both see the same column step and wake at the same
clock edge, from a power-down long enough for every node of both circuits to settle (the bench starts from their
power-down operating point). In the run of record:

| | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| with the hold block, wake_hold_ns | 82.04 | 98.45 | 99.54 | 89.00 |
| usual power-down, wake_plain_ns | 1495 | 1745 | 1774 | 1405 |
| ratio, wake_ratio (project row hold_speedup, >= 5) | 18.2 | 17.7 | 17.8 | 15.8 |

With the usual power-down the 2 uA reference must pull the bias line and its 5 pF decoupling back from vdd, and
the amplifier then slews out of its discharged state. (The plain circuit is simulated from its netlist and has no
drain switches, both in its favour; each column sink's current fades near 0 V, as a transistor sink's does, so the
plain circuit's column node stops near ground instead of being pulled to -0.5 V.)

### A column beside its neighbour

The neighbour bench (benches/neighbour.sp, signoff/reetia_neighbour.toml) runs two columns on one bias block, park,
vcm and vpc (spice/reetia_pair.spice), vcm and vpc from one 0.4 V source through 100 ohm each, as an array will see
them. Both wake and read 20 uA; at 806 ns the neighbour powers down, and at 1106 ns it wakes with its column's step,
while the reader keeps reading. A read is good while the reader stays within 0.1% of its step of its level, so its
rows allow 0.1%. They are not met yet (signoff/pending): the neighbour's wake throws M2's gate charge onto vcm as its
tail switches, and its release of its sources' line kicks vbp (design review R30 and R31). In the run of record:

| figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| reader's largest distance at the neighbour's entry, % of its step (row reader_entry, at most 0.1) | 0.345 | 0.348 | 0.266 | 0.330 |
| reader's largest distance at the neighbour's wake, % of its step (row reader_wake, at most 0.1) | 1.010 | 0.842 | 0.742 | 1.175 |
| reader out of its band after the wake, ns | 38.2 | 38.1 | 40.5 | 39.3 |
| vcm's largest excursion at the wake, mV | 11.3 | 7.4 | 7.9 | 15.0 |
| vbp's largest excursion at the wake, mV | 1.67 | 1.18 | 1.60 | 2.73 |
| vpc's largest excursion at the wake, mV | 89.7 | 63.2 | 68.0 | 103.0 |
| each column's sequencer outputs against its own en's clock edges, ns (rows seq_column0 and seq_column1, at most 1) | 0.496 | 0.600 | 0.603 | 0.437 |

The last row is the two sequencers in one d_cosim instance (R29): each column's bias_en, cc_en and ready change
within a bridge's and a buffer's delay of the clock edge that its own en sets.

### The model of a burst

reetia/model.py is the loop as equations, each with its source: the OTA as A(s) = a0 (1 + s/z) / ((1 + s/p1)(1 +
2 zeta s/wn + s^2/wn^2)), its first stage slewing at I_tail / Cc through a tanh; the network Rf || Cf; the column
(1 pF, 200 kohm) and the OTA's input capacitance on iin; the input offset; white and 1/f input noise with the
resistors' thermal noise; the wake-up from the held state. Its command bench (benches/model.py, bench model) runs
six block simulations at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the four blocks' extractions):
open-loop AC at the read point (A(s) fitted to 0.32 dB and 2.0 deg rms), a large open-loop step (slew), .noise (the
input density), the offset's operating point, the network alone, and the whole circuit's read step. In the run of
record at typ: a0 70.47 dB, GBW 106.8 MHz, the pair at 357.1 MHz (zeta 0.46), the zero at 708 MHz, slew 93.1 V/us,
en 12.0 nV/sqrt(Hz) white with a 481 kHz 1/f corner, Cf 0.489 pF as the network's admittance gives it (0.452 pF drawn,
the rest the switches' coupling); the model settles in 59.54 ns against the transistors' 59.65 ns: settle_error_pct
0.18 (row model_settling, at most 10%). `make burst` (not in CI) runs the bench at every corner
and then the model over 10240 reads a corner in bursts (doc/burst.md, with its run, on the circuits before the vpc
pin and the pair's well junction): the read-out error is led by
the untrimmed input offset (about 0.39% of full scale rms), then noise (0.07 to 0.10%) and the static gain error;
settling leaves at most 0.018%. tests/test_model.py checks the equations on known answers.

### The sequencer: its bench, reset test and flow

- benches/seq_tb.sv (bench seq_bench, Icarus through benches/seq_sim.sh): reetia_seq on three parameter sets
  against a cycle-level model of the specified behaviour, 20000 cycles of random en pulses and asynchronous resets
  from fixed seeds, every output checked twice a cycle and as each reset acts: failures = 0 in the run of record.
- benches/seq_reset_tb.sv (bench seq_reset, Icarus): 12 cases from unknown register state (clk running or stopped,
  en 0, 1 or X through the reset), 5400 output samples after the reset acts: unknown_outputs = 0.
- flow/seq_flow.sh (bench seq_flow): the kit's stock OpenROAD flow, CORNERS = slow fast (the kit's 1.08 V 125 C and
  1.32 V -40 C Liberty), a 0.1 ns hold margin, timing repaired after the clock tree with the SDC read again, clock
  tree leaves of at most 8, tracks on the cells' grid, fill without decaps; clk 100 MHz, en and rst_n's release 0
  to 2 ns after a rising edge, outputs 0 to 2 ns into 70 fF, a 5% derate on cells and nets, early and late. The
  clock gate is mapped to sg13g2_or2_1 (clk on A), proven equal to the RTL's gate by Yosys before each run, and
  timed as a clock gate with its hold on the rising edge that ends the low phase (design note "The timer checked the
  OR clock gate's hold one period too early"). Run of record: 0 routing violations; worst slack at slow setup
  1.709 ns, hold 0.405 ns; at fast setup 2.468 ns, hold 0.163 ns; the clock gate's hold 0.933 / 0.395 ns; 5% derate
  read back from the timer. `make seq` runs the two Icarus benches by hand.
- `make netlist` (in `make all`) runs the flow's synthesis and flow/netlist_to_spice.py writes the 29 cells as a
  subcircuit of the kit's cell netlists (build/spice/reetia_seq_gates.spice): the supply and power-down benches run
  it beside the d_cosim sequencer, on the same clk, rst_n and en, so active_current and powerdown_current hold the
  real logic's current (its outputs drive the flow's output buffers; the routed design's clock tree and hold
  buffers, some 7 uA awake by C V f, are not in it). The planted logic fault (ready counted from bias_en) is caught
  by sequencer_bench.

### The drawn blocks

Each analog block is drawn by one KLayout Python script in layout/, from the kit's PCells, and `make layout` writes
its GDS into build/gds/. The scripts share layout/kit.py, which loads the kit's PCell library and holds the drawing
helpers (boxes, wires, via stacks, a transistor with its straps). doc/plot_layout.py draws the pictures from the GDS,
all at one scale.

![layout of reetia_core](doc/layout_core.png)

![layout of reetia_bias](doc/layout_bias.png) ![layout of reetia_park](doc/layout_park.png)
![layout of reetia_fb](doc/layout_fb.png)

In the run of record, each block's own configuration gives these results:

| block | size, um | area, um2 | DRC | LVS | wiring extracted | row on the extraction |
|---|---|---|---|---|---|---|
| reetia_core | 112.5 x 76.2 | 8570 | clean | 87 devices, 11 ports match | 800 fF | dc_gain |
| reetia_bias | 61.6 x 59.9 | 3692 | clean | 3 devices, 4 ports match | 62 fF | wakeup |
| reetia_park | 7.4 x 30.1 | 223 | clean | 2 devices, 4 ports match | 6.5 fF | wakeup |
| reetia_fb | 61.2 x 65.5 | 4009 | clean | 53 devices, 8 ports match | 275 fF | phase_margin |

What each layout holds:

- **reetia_core:** the logic and the bias chain along the bottom. On the middle vss rail sit the amplifier's NMOS:
  the mirror in two interdigitated rows with end dummies, M6 and M6C, the replicas, and the switches of Cc and of its
  segment A. The input pair sits in its own well over the mirror, in one row: a 1-D common centroid with dummies at
  the ends and the centre. Above it are the tail, Rz (eight rsil segments), Cc and its segment A, and the M5/S5
  array at the top right.
- **reetia_bias:** the 5 pF decoupling CBP, 57.6 um square, with its bottom plate on vdd. MB0 and RB sit under that
  plate.
- **reetia_park:** MR7 and MR3, with their n-well and substrate ties, in a strip whose rails and vbp and vpx tracks
  continue the core's.
- **reetia_fb:**
  - The three rows of range switches.
  - The range decoder.
  - The Rf array: 14 rppd segments with a shorted dummy at each end. Each range has its own segment length, so that
    every segment's two heads are counted in its total.
  - The three Cf.

Three planted layout faults are caught:

| fault | what goes wrong | caught by |
|---|---|---|
| tests/faults/pair_drains_swapped.patch | the input pair's drains swapped | LVS of reetia_core |
| tests/faults/cf20_on_o40.patch | Cf20's top plate on the 40 kohm branch's node | LVS of reetia_fb |
| tests/faults/bias_diode_wide.patch | MB0 at twice its width, in the schematic and the layout alike | the settling row, on the extraction |

The floorplan that the wire loads between blocks assume is stated in spice/reetia_analog.spice. The blocks stand in
one row: bias, park, core, feedback network. Drawing that level as one layout is not part of this IP yet.

The specification asks, on IHP, that two of the kit's rules be measured by a script of the project's own as well:
the spacing beside wide metal and the latch-up tie distance. signoff's DRC, which the project may not copy, runs the
kit's own deck on each drawn block; its logs (build/signoff/reetia_core/drc/) list LU.b, M1.e, M1.f, M2.e, M2.f, M3.e,
M3.f, M4.e and M5.e among the rules executed, and every block's DRC is clean in the run of record.

- **The spacing beside wide metal** (M1.e and M1.f, M2.e to M5.e and M2.f to M5.f, TM2.bR): tests/wide_line_space.py,
  in KLayout's Python, measures it on the four blocks' GDS in `make test` (tests/test_layout_space.py), with the
  values of the kit's rule table. The kit's deck measures these rules between two shapes only; the script measures
  them within one shape as well, across a slot between two of its wide parts. Five Metal5 cases with known answers
  (tests/cases/slot_cases.py: slots of 0.22, 0.50 and 0.60 um between 12 um plates, bridged or apart, and a 0.22 um
  space between 0.3 um lines) show that it finds such a slot. In the run of record it passed: the four blocks hold
  no fault of these rules.
- **The latch-up tie distance** (every N+ area outside a well within 20 um of a substrate tie, LU.b): the project has
  no script of its own for it. You rely on signoff's DRC for this rule.

### Using it

- Supply 1.08 to 1.32 V, 0 to 100 C; vcm and vpc 0.4 V, each from a source of at most 100 ohm (the benches feed
  both from one 0.4 V source, each through its own 100 ohm); vcm feeds a gate alone, and what vpc draws at wake and
  entry, with the decoupling that four columns on one vpc need, is in the datasheet, section "What vpc draws";
  ibias 2 uA into the bias mirror; clk 100 MHz.
- rst_n must stay low for at least 6 us, counted from the start of vdd's rise, while vbp settles; the reference may
  be 10% low and start 0.5 us late (the datasheet, section "Reset after power-up"). There is no hold-off after
  reset: wake-up is timed from en.
- range1 and range0 select the feedback range (00 and 11: 20 kohm, 01: 10 kohm, 10: 40 kohm; the datasheet,
  section "Feedback ranges"): tie both low for the specification's 20 kohm, and change them only in power-down.
- ready rises READY_DELAY cycles after cc_en (default 10). A read is good once ready is high if the column stepped
  with en or up to 30 ns after it; a column that steps later is good one settling time (80 ns) after its own step
  (the datasheet, section "When a read is good"). The edge that samples en low drops ready, cc_en and bias_en
  together, as rst_n does; the core keeps its bias chain running for 25 to 55 ns more, then holds the sources' line
  on vbp. A re-enable after one cycle of en low or more runs the whole sequence again. The clock of the sequencer
  is gated while it is idle.
- The static gain error of the 20 uA read step against an ideal amplifier with the same network at the same corner
  (gain bench, project row static_gain_error): 0.032 / 0.033 / 0.048 / 0.043% at typ / slow_cold / slow_hot /
  fast_hot; the architecture's 1 / (1 + A0 beta0) at the read point's gain alone gives up to 0.095% at slow_hot,
  the step's secant gain includes the idle point's higher gain. Rf is 20.0 kohm at typ, 21.9 / 22.3 kohm at the slow
  corners (wcs) and 18.3 kohm at fast_hot (bcs): the datasheet, doc/datasheet.md.

## How settling is measured

Wake-up and settling figures come from product code, `python3 -m reetia.measure`, run by the benches as signoff
post scripts on the waveform that ngspice writes with wrdata (the rule is the architecture's, section Benches and
rows):

- V_idle is the mean of the output over a span before the event; the event is enable's first rising crossing
  through half its maximum after a given time, or a given time.
- V_final is the mean of the last 100 ns of a window of at least 800 ns after the event; the band is 0.1% of
  |V_final - V_idle|; the settling time runs from the event to the last exit from the band.
- A waveform still outside the band in its last 100 ns, or still drifting there (the mean of the last 100 ns and
  of the 100 ns before differ by more than half the band), or with no step at all, gets the window length, which
  fails every limit, and a `note:` line saying why.
- With a ready column, `ready_margin_ns` is ready's first rising crossing after the event less the time the output
  settled: ready must not rise before the read is good.
- Means are time-weighted, since ngspice's time steps are not uniform. Bad input (a missing or empty file, a
  missing column, NaN or inf, time that does not increase, a short window, no event crossing, an idle span outside
  the data) prints a message and exits non-zero, with no figure.

Its command line (`--help` lists every option; times in ns):

    python3 -m reetia.measure FILE --signal 'v(out)' (--event-time NS | --event-signal 'v(en)' --event-after NS)
        --idle-from NS --idle-to NS --name wake_ns [--ready-signal 'v(ready)' --margin-name ready_margin_ns]
        [--min-window NS]

It prints one `name = number` line a figure (ns, two decimals), the only lines signoff reads, then any `note:` lines.
The settle bench runs it as it is. The wake, modes, range_change and powerup benches have post scripts of their own
(benches/post_wake.py, post_modes.py, post_range_change.py, post_powerup.py) that import `load`, `crossings`,
`find_event`, `settle`, `ready_margin`, `wake_event`, `span_mean`, `piece`, `last_exit` and `run_post` from
`reetia.measure`: the modes and range_change benches take the worst of their events, and the wake bench adds the figures of the bias phase and of the sources' line (`last_exit`
gives vbs's last exit from its 3 mV band). The neighbour bench's post script takes the reader's largest distance
from its level and its last exit from the band with `excursion`, and each column's sequencer outputs against the clock
edges that its en sets with reetia/sequence.py (both tested in tests/test_neighbour.py on exponentials and logic
waveforms with known answers, an edge a cycle late, a missed edge and bad input). The code is tested in
tests/test_measure.py on synthetic exponentials,
damped sines, noise, ramps and every kind of bad input, written by tests/cases/make_cases.py with known answers, on
hand-made samples for `last_exit`, and on a real ngspice RC step.

## Repository layout

| path | contents |
|---|---|
| spice/ | one leaf cell a file (reetia_core, reetia_bias, reetia_park, reetia_fb), hand-written SPICE subcircuits with the reasons for their sizes beside the devices; reetia_analog.spice, reetia.spice and reetia_pair.spice, the levels above, which the decks include; view_fb_schematic.spice and view_fb_extracted.spice, which each configuration includes to say whether it simulates the feedback network from its netlist (the level above then adds the drawn switches' couplings) or from its extraction; reetia_core_plain, reetia_bias_plain and reetia_plain.spice, the comparison circuit with the usual power-down (not part of the IP) |
| rtl/ | the wake-up sequencer in SystemVerilog (reetia_seq, its OR-type clock gate reetia_seq_cg) and its d_cosim wrappers (reetia_seq_cosim.v for one column, reetia_seq2_cosim.v for two in one instance) |
| benches/ | one plain ngspice deck a bench and the post scripts that measure their waveforms; range.inc, the feedback range's pins and full-scale step that the decks include (deck parameter rng); model.py, the model's command bench; seq_tb.sv and seq_reset_tb.sv, the sequencer's self-checking bench and reset test, with seq_sim.sh that runs them in Icarus |
| flow/ | the sequencer through the kit's stock OpenROAD flow: seq_flow.sh (the command bench seq_flow), config.mk, constraint.sdc, the timing script and the figures' parser; the clock gate on sg13g2_or2_1; netlist_to_spice.py, which writes the synthesised netlist as a subcircuit of the kit's cells for the current benches (`make netlist`) |
| reetia/ | Python: measure.py, the 0.1% settling measurement and a waveform's excursion from a level; sequence.py, the sequencer's output edges against the clock edges that sampled en; model.py, the model of a read; burst.py, the model over long bursts (`make burst`) |
| signoff/ | reetia.toml (benches, cells, the project's own rows and faults), reetia_ranges.toml (the 10 and 40 kohm ranges' rows), reetia_modes.toml (the power modes' rows), reetia_mismatch.toml (the wake-up's mismatch samples), reetia_neighbour.toml (a reading column beside its neighbour), reetia_schematic.toml (the loop on the schematic), reetia_loop.toml (the loop on the extractions at ff with the low supply), reetia_core.toml, reetia_bias.toml, reetia_park.toml and reetia_fb.toml (each drawn block alone, kind analog); the six locked limits files they include (the specification's limits, copies: not edited here); pending (what is not met yet) |
| layout/ | reetia_core.py, reetia_bias.py, reetia_park.py and reetia_fb.py, one KLayout Python script a drawn block from the kit's PCells (`make layout`), and kit.py, the helpers they share |
| tests/ | test_measure.py, test_neighbour.py, test_benches.py, test_model.py and test_layout_space.py (pytest); wide_line_space.py, the spacing beside wide metal measured on a GDS (KLayout's Python); cases/, synthetic waveforms and bad inputs written by cases/make_cases.py (never edited by hand), and slot_cases.py, which writes its Metal5 cases at test time; faults/, the planted faults (a slipped Cf, the bias-phase replica on the wrong line, X's bias-phase park on the wrong replica, the bias diode drawn twice as wide, the pair's drain bars swapped in the layout, the Cc segment's select from the wrong range term, ready counted from bias_en in the sequencer) |
| doc/ | every document: datasheet.md; burst.md, the model's burst record; design_review.rst, the project's one review table (R1 to R34 and the second review's cases); crossings.md, the benches at the crossings (written by `make crossings`); notes/, one short note a design failure: what failed, its cause, its fix; the plots and their generators: plot_wake.py (wake_typ.png), plot_curves.py (compare_typ.png, settle_typ.png, loop_typ.png, noise_typ.png), plot_layout.py (layout_core.png, layout_bias.png, layout_park.png, layout_fb.png); results_table.py, which writes the results tables of this file and the datasheet |
| Makefile, requirements.txt, pytest.ini | build, Python packages, test settings |
| .ci/run | CI: install, build, `make test`, print signoff/pending |

Build output (build/, including build/signoff/) and the venv (.venv/) are not committed, nor are waveforms, GDS or
extraction output.

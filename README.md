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
capacitor, then raises ready. The input common mode is a
0.4 V bench voltage; the column is a current sink of 0 or 20 uA with 1 pF and 200 kohm, so the output steps from
0.44 V to 0.84 V at typical; supply 1.08 to 1.32 V, 0 to 100 C.

## Block diagram

                       +-------------+  vbp   +-------------+
    ibias (2 uA) ----->| reetia_bias |---+--->| reetia_park |--- vpx ---+
                       +-------------+   |    +-------------+           |
                                         v                              v
                               +--------------------------------------------+
    vcm (0.4 V) -------------->| inp            reetia_core                 |
                               |  two-stage Miller OTA (M1..M7, Cc, Rz)     |
    iin (column) --+---------->| inn            and its hold switches   out |--+--> out (CL 1 pF)
                   |           |  bias_en    cc_en                          |  |
                   |           +----^----------^----------------------------+  |
                   |                |          |                                |
                   +--- reetia_fb: Rf 20 kohm rppd || Cf 0.475 pF cap_cmim -----+
                                    |          |
    clk, rst_n, en --> reetia_seq (SystemVerilog in d_cosim) --> bias_en, cc_en, ready

    column on iin: current sink 0 / 20 uA, 1 pF and 200 kohm to vss

The leaf cells (one file each in spice/) are reetia_core, reetia_bias, reetia_park and reetia_fb;
spice/reetia_analog.spice wires them and carries the estimated wire loads of the nets between blocks (design
review R11; the core is drawn, layout/reetia_core.py, and its own wires come from its extraction), and spice/reetia.spice adds the sequencer through d_cosim with its bridges, a kit output buffer
(sg13g2_buf_1) on each of its outputs (R16); the supply and power-down benches add the sequencer's synthesised gate
netlist on the kit's cells, driven by the same clk, rst_n and en, for its supply current (d_cosim draws none). Inside reetia_core, the tail, M5 and the cascode bias hang on the sources' line vbs,
whose diode is fed from vbp through a replica of the output stage (R5, R12).

Phases (the architecture, section Power-down and wake-up): in power-down the tail and M5 are switched off at their
drains (their gates on vbs, which is held on vbp, so neither moves), node X is clamped low, Cc's plates are open and
parked at vpx (the park replica's copy of X's level) and vcm, and out and iin float. At enable the sequencer raises
bias_en at the first clock edge that samples en: the amplifier runs with X and Cc's X plate held at vxr, a replica
of the output stage on M5's own line that sits where M6 sinks M5's current (R13), and out and iin precharged to vcm
through transmission gates. One cycle later cc_en connects Cc with every node that it touches at its operating
voltage, and the loop settles from there. ready follows READY_DELAY cycles later (default 10: the slowest wake figure
of the first cut, about 93 ns, plus two cycles; the slowest in the run of record is 94.2 ns, and 98.5 ns in the modes bench, extracted).


## First two commands

    make wake      # set up (Python venv, the sequencer's cosim library, the drawn core's GDS) and run the main job: the wake bench at typical
    make test      # the tests: pytest, then `signoff run`, whole, on each configuration

`make sim BENCH=settle CORNER=slow_hot` runs one bench at one corner while designing; `make layout` draws the core
(layout/reetia_core.py in KLayout's Python, $PYTHON_EXE) into build/gds/reetia_core.gds. The configurations in
signoff/ are reetia.toml (the whole circuit on the drawn and extracted core, every row of the specification and the
project's own), reetia_schematic.toml (the loop's phase margin held on the schematic, with the wire loads between
blocks) and reetia_core.toml (the drawn core alone, kind analog: DRC, LVS, capacitance extraction and the open-loop
DC gain on the extraction).

The project needs `signoff`, the tool that judges it, on PATH (`signoff help` tells how it works). `signoff run`
prints a verdict as its last line, and only a last line of `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that
what failed is on the pending list, signoff/pending, and is not met.

It also needs, on PATH: ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator 5, GNU make, a C++
compiler, and Python 3.11 (`make setup` makes a venv in .venv with numpy, scipy, matplotlib and pytest from
requirements.txt); KLayout's Python module in $PYTHON_EXE (default /opt/eda/bin/python3); and the IHP SG13G2 kit
under $PDK_ROOT (ihp-sg13g2). CI runs `.ci/run`, which installs from Debian whichever of make, g++, perl, patch,
coreutils and python3-venv is missing, stops with a message if ngspice, Verilator, signoff, KLayout's Python or the
kit is, builds from source (`make all`: the venv, the cosim library and the core's GDS), runs `make test` and prints
signoff/pending.

## Results

<!-- lead: results -->

Every figure below is from the whole `signoff run` of each configuration in signoff/ (`make test`) of 2026-12-25 on
the circuits, layout, benches and sequencer of commit faf0876, the run of record. The whole circuit (reetia.toml)
simulates the drawn core's extraction (capacitance only) with the other cells from their SPICE netlists and the
estimated wire loads between blocks: its figures are **extracted**. reetia_schematic.toml holds the loop on the
core's **schematic**; reetia_core.toml judges the drawn core alone (DRC, LVS, extraction, and the DC gain
**extracted**). Last lines: signoff/reetia.toml `SIGNOFF OPEN` (what fails is on signoff/pending),
signoff/reetia_schematic.toml `SIGNOFF PASS`, signoff/reetia_core.toml `SIGNOFF PASS`. Corners: typ (tt, 1.2 V,
27 C), slow_cold (ss, wcs, 1.08 V, 0 C), slow_hot (ss, wcs, 1.08 V, 100 C), fast_hot (ff, bcs, 1.32 V, 100 C).

| row (bench) | limit | source | typ | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|---|
| wakeup, from en to 0.1% (wake) | <= 200 ns (stretch <= 100) | extracted | 77.01 | 92.56 | 94.20 | 84.17 | met, stretch met |
| wakeup_typ (wake) | <= 200 ns at typ | extracted | 77.01 | | | | met |
| settling of the 20 uA read step (settle) | <= 80 ns | extracted | 57.81 | 72.41 | 74.90 | 65.25 | met |
| dc_gain, the lower of idle and read (openloop) | >= 60 dB | extracted | 70.49 | 66.04 | 61.40 | 70.32 | met |
| phase_margin (loop) | >= 60 deg | extracted | 70.32 | 79.28 | 74.56 | 62.23 | met |
| phase_margin (loop, reetia_schematic) | >= 60 deg | schematic | 70.48 | 79.54 | 74.85 | 62.38 | met |
| offset sigma, 40 seeds (offset) | <= 2 mV at typ | extracted | 1.42 | | | | met |
| active_current (supply) | <= 1.2 mA at typ | extracted | 0.804 | | | | met |
| powerdown_current, vdd and vcm (powerdown) | <= 5 uA at fast_hot | extracted | | | | 3.42 | met |
| noise, 1 kHz to 1 GHz at out (noise) | stretch <= 400 uV at typ | extracted | 330.6 | | | | stretch met |
| reetia_core: dc_gain of the drawn core (openloop) | >= 60 dB | extracted | 70.49 | 66.04 | 61.40 | 70.32 | met |
| project: ready_after_settled, ready less settled (wake) | >= 0 ns | extracted | 42.28 | 26.76 | 25.12 | 35.11 | met |
| project: wake_mismatch, 10 seeds (wake) | <= 200 ns in each, typ | extracted | 76.54 to 77.49 | | | | met |
| project: ready_mismatch, 10 seeds (wake) | >= 0 ns in each, typ | extracted | 41.81 (least) | | | | met |
| project: p2_over_gbw (openloop) | >= 3 at typ | extracted | 2.23 | 0.81 | 1.25 | 2.26 | **not met** (pending) |
| project: systematic_offset, no seed (offset) | within +-0.5 mV | extracted | 0.13 | 0.37 | -0.09 | -0.46 | met |
| project: modes_wake, worst of 15 events (modes) | <= 200 ns | extracted | 80.04 | 93.22 | 98.51 | 85.67 | met |
| project: modes_ready, worst of 15 events (modes) | >= 0 ns | extracted | 39.26 | 26.10 | 20.81 | 33.61 | met |
| project: powerup_wake, first en after power-up (powerup) | <= 200 ns | extracted | 77.01 | 91.92 | 94.39 | 84.30 | met |
| project: powerup_ready (powerup) | >= 0 ns | extracted | 42.30 | 27.41 | 24.94 | 34.99 | met |
| project: powerup_bias_settled, vbp within 1 mV (powerup) | <= 2900 ns | extracted | 2672 | 2806 | 2811 | 2475 | met |
| project: plate_hold, Cc's X plate less vpx after 3 us (powerdown) | within +-5 mV at fast_hot | extracted | | | | -0.08 | met |
| project: vbp_kick_wake, vbp at release (wake) | <= 3 mV | extracted | 2.07 | 1.43 | 1.61 | 2.91 | met |
| project: vbp_kick_read, vbp on the read step (settle) | <= 3 mV | extracted | 0.015 | 0.013 | 0.025 | 0.011 | met |
| project: bias_phase_out, out less vcm as Cc is released (wake) | within +-50 mV | extracted | -2.92 | -41.94 | -18.25 | -5.32 | met |

The offset, active current and noise rows are the specification's schematic rows: this run takes them on the
extracted core, which also holds the schematic's devices. The thinnest margins on the drawn core: vbp_kick_wake at
fast_hot (2.91 of 3 mV), bias_phase_out at slow_cold (-41.9 of 50 mV; design note "The bias phase on the drawn
core"), powerup_bias_settled at slow_hot (2811 of 2900 ns), dc_gain at slow_hot (1.4 dB; a capacitance-only
extraction does not move it) and the phase margin at fast_hot (2.2 deg; design note "Cf between phase margin and
settling").

Printed by the wake bench and judged by no row (design review R5, R12, R13): out's largest error from 100 ns after
en to the window's end, 0.012 / 0.016 / 0.040 / 0.018% of the step (the band is 0.1%); the sources' line vbs kicks by
73 / 63 / 69 / 82 mV at release and is back within 3 mV 27 / 16 / 38 / 30 ns after bias_en, later than the
architecture's 20 ns at three corners (budget:vbs_settle on signoff/pending); the current that vcm gives, averaged
over the bias phase, -27 / -40 / 99 / 9 uA. Planted faults: the slipped Cf (phase_margin), X's bias-phase park on
the wrong replica (bias_phase_out) and the pair's drain bars swapped in the layout (LVS) are caught; MU5 on vbp is
not caught on the extracted core (a listed miss on signoff/pending, design note "The bias phase on the drawn core").

Not built yet, and on signoff/pending: the model of a burst and its row, the sequencer's own bench, reset test and
flow with their rows, and the logic and model faults. The architecture's budgets that the design leaves (GBW, slew,
the mirror pole at the hot corners, Cc and the pair's inversion, M6's density, vbs's settling) are listed there
with their figures. The project's review table, doc/review.md, says how each fault of the plan's design reviews
(R1 to R17) is covered.

![wake-up at typical](doc/wake_typ.png)

The wake-up at typical from the same run (the plot is drawn by doc/plot_wake.py from the wake bench's waveform and
committed with it): en rises at 0; bias_en follows at the next clock edge, with out and iin precharged to vcm and the
sources' line vbs kicked and restored by its diode; cc_en one cycle later; out settles into the 0.1% band (the dashed
lines) at 77.0 ns, and ready rises 42.3 ns after that. The reference line vbp stays within 2.1 mV.

### The drawn core

![layout of reetia_core](doc/layout_core.png)

reetia_core drawn by layout/reetia_core.py (`make layout` writes build/gds/reetia_core.gds; doc/plot_layout.py
draws the picture from it), 109.0 x 76.2 um (8304 um2): the logic and the bias chain along the bottom, the NMOS of
the amplifier on the middle vss rail (the mirror's two interdigitated rows with end dummies, M6 and M6C, the
replicas, Cc's switches), the input pair in its own well over the mirror (one row, a 1-D common centroid with
dummies at the ends and the centre), the tail above it, Rz (eight rsil segments) and Cc in the middle and the
M5/S5 array at the top right. signoff/reetia_core.toml in the run of record: DRC clean, LVS matched (74 devices,
9 ports), 719 fF of wiring extracted, dc_gain met on the extraction; the planted layout fault
(tests/faults/pair_drains_swapped.patch) is caught by LVS.

### Using it

- Supply 1.08 to 1.32 V, 0 to 100 C; vcm 0.4 V from a source of at most 100 ohm (the benches' stated source
  impedance) that sinks and sources up to about 0.15 mA averaged over the bias phase (one clock cycle after
  enable; 0.10 mA at slow_hot in the run of record), more in its first nanoseconds; ibias 2 uA into the bias mirror; clk 100 MHz.
- rst_n must stay low for at least 3 us after vdd has risen, while vbp settles (the powerup bench holds it within
  1 mV by 2.81 us at the slowest corner in the run of record, extracted). There is no hold-off after reset: wake-up is timed from en.
- ready rises READY_DELAY cycles after cc_en (default 10); a read is good once ready is high. en low powers the
  amplifier down in the reverse order (ready and cc_en at the edge that samples en low, bias_en one cycle later);
  the core keeps its bias chain running for 25 to 55 ns more, then holds the sources' line on vbp. The clock of the
  sequencer is gated while it is idle.
- The static gain error, 1 / (1 + A0 beta0) with beta0 = 0.909: 0.033% at typical and 0.093% at slow_hot, the
  read point's open-loop gain (the architecture's closed-loop relation; A0 from the openloop bench above,
  extracted).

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
The settle bench runs it as it is. The wake, modes and powerup benches have post scripts of their own
(benches/post_wake.py, post_modes.py, post_powerup.py) that import `load`, `crossings`, `find_event`, `settle`,
`ready_margin`, `span_mean`, `piece`, `last_exit` and `run_post` from `reetia.measure`: the modes bench takes the
worst of its events, and the wake bench adds the figures of the bias phase and of the sources' line (`last_exit`
gives vbs's last exit from its 3 mV band). The code is tested in tests/test_measure.py on synthetic exponentials,
damped sines, noise, ramps and every kind of bad input, written by tests/cases/make_cases.py with known answers, on
hand-made samples for `last_exit`, and on a real ngspice RC step.

## Repository layout

| path | contents |
|---|---|
| spice/ | one leaf cell a file (reetia_core, reetia_bias, reetia_park, reetia_fb), hand-written SPICE subcircuits with the reasons for their sizes beside the devices; reetia_analog.spice and reetia.spice, the levels above, which the decks include |
| rtl/ | the wake-up sequencer in SystemVerilog (reetia_seq) and its d_cosim wrapper (reetia_seq_cosim.v) |
| benches/ | one plain ngspice deck a bench, and the post scripts that measure their waveforms |
| reetia/ | Python: measure.py, the 0.1% settling measurement |
| signoff/ | reetia.toml (benches, cells, the project's own rows and faults), reetia_schematic.toml (the loop on the schematic), reetia_core.toml (the drawn core, kind analog); the three locked limits files they include (the specification's limits, copies: not edited here); pending (what is not met yet) |
| layout/ | reetia_core.py, the drawn core: one KLayout Python script from the kit's PCells (`make layout`) |
| tests/ | test_measure.py and test_benches.py (pytest); cases/, synthetic waveforms and bad inputs written by cases/make_cases.py (never edited by hand); faults/, the planted faults (a slipped Cf, the bias-phase replica on the wrong line, X's bias-phase park on the wrong replica, the pair's drain bars swapped in the layout) |
| doc/ | every document: review.md, the project's review table (R1 to R17); design_review.rst (the cases of the second review of the plan); notes/, one short note a design failure: what failed, its cause, its fix; plot_wake.py and the wake-up plot it draws, wake_typ.png; plot_layout.py and the picture of the drawn core it draws, layout_core.png |
| Makefile, requirements.txt, pytest.ini | build, Python packages, test settings |
| .ci/run | CI: install, build, `make test`, print signoff/pending |

Build output (build/, including build/signoff/) and the venv (.venv/) are not committed, nor are waveforms, GDS or
extraction output.

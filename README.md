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

    make wake      # set up (Python venv, the sequencer's cosim library, the drawn core's GDS, the sequencer's gate netlist) and run the main job: the wake bench at typical
    make test      # the tests: pytest, then `signoff run`, whole, on each configuration

`make sim BENCH=settle CORNER=slow_hot` runs one bench at one corner while designing; `make layout` draws the core
(layout/reetia_core.py in KLayout's Python, $PYTHON_EXE) into build/gds/reetia_core.gds; `make seq` runs the
sequencer's bench and reset test by hand; `make burst` (not in CI, minutes) runs the model over long bursts at each
corner (doc/burst.md). The configurations in
signoff/ are reetia.toml (the whole circuit on the drawn and extracted core, every row of the specification and the
project's own), reetia_schematic.toml (the loop's phase margin held on the schematic, with the wire loads between
blocks) and reetia_core.toml (the drawn core alone, kind analog: DRC, LVS, capacitance extraction and the open-loop
DC gain on the extraction).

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
(`make all`: the venv, the cosim library, the core's GDS and the sequencer's gate netlist), runs `make test` and
prints signoff/pending.

## Results

<!-- lead: results -->

RESULTS_INTRO

<!-- results: begin -->
<!-- results: end -->

The table is written by doc/results_table.py from the run's own records (`python3 -m doc.results_table`; each
configuration's spec/values.csv and report.json under build/signoff/), and is not edited by hand. Sources:
**extracted**, the whole circuit on the drawn core's extraction (capacitance only) with the other cells from their
netlists and the estimated wire loads between blocks; **schematic**, every cell from its netlist (reetia_schematic);
**model vs extracted**, the model bench's comparison; **RTL (Icarus)**, the sequencer's own benches; **routed
(OpenROAD)**, the sequencer after the kit's stock flow. The offset, active current and noise rows are the
specification's schematic rows: this run takes them on the extracted core, which also holds the schematic's devices.
The datasheet (doc/datasheet.md) gives the same rows with each one's definition, the pins, the operating conditions
and the main curves.

RESULTS_NOTES

![wake-up at typical](doc/wake_typ.png)

WAKE_PLOT_NOTE

### With and without the hold block

![wake-up with and without the hold block](doc/compare_typ.png)

COMPARE_NOTE

### The model of a burst

MODEL_NOTE

### The sequencer: its bench, reset test and flow

SEQ_NOTE

### The drawn core

![layout of reetia_core](doc/layout_core.png)

reetia_core drawn by layout/reetia_core.py (`make layout` writes build/gds/reetia_core.gds; doc/plot_layout.py
draws the picture from it), 109.0 x 76.2 um (8304 um2): the logic and the bias chain along the bottom, the NMOS of
the amplifier on the middle vss rail (the mirror's two interdigitated rows with end dummies, M6 and M6C, the
replicas, Cc's switches), the input pair in its own well over the mirror (one row, a 1-D common centroid with
dummies at the ends and the centre), the tail above it, Rz (eight rsil segments) and Cc in the middle and the
M5/S5 array at the top right. CORE_NOTE

### Using it

- Supply 1.08 to 1.32 V, 0 to 100 C; vcm 0.4 V from a source of at most 100 ohm (the benches' stated source
  impedance) that sinks and sources up to about 0.15 mA averaged over the bias phase (one clock cycle after
  enable), more in its first nanoseconds; ibias 2 uA into the bias mirror; clk 100 MHz.
- rst_n must stay low for at least 3 us after vdd has risen, while vbp settles (the powerup bench's
  powerup_bias_settled row above). There is no hold-off after reset: wake-up is timed from en.
- ready rises READY_DELAY cycles after cc_en (default 10); a read is good once ready is high. en low powers the
  amplifier down in the reverse order (ready and cc_en at the edge that samples en low, bias_en one cycle later);
  the core keeps its bias chain running for 25 to 55 ns more, then holds the sources' line on vbp. The clock of the
  sequencer is gated while it is idle.
- GAIN_NOTE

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
| spice/ | one leaf cell a file (reetia_core, reetia_bias, reetia_park, reetia_fb), hand-written SPICE subcircuits with the reasons for their sizes beside the devices; reetia_analog.spice and reetia.spice, the levels above, which the decks include; reetia_core_plain, reetia_bias_plain and reetia_plain.spice, the comparison circuit with the usual power-down (not part of the IP) |
| rtl/ | the wake-up sequencer in SystemVerilog (reetia_seq, its OR-type clock gate reetia_seq_cg) and its d_cosim wrapper (reetia_seq_cosim.v) |
| benches/ | one plain ngspice deck a bench and the post scripts that measure their waveforms; model.py, the model's command bench; seq_tb.sv and seq_reset_tb.sv, the sequencer's self-checking bench and reset test, with seq_sim.sh that runs them in Icarus |
| flow/ | the sequencer through the kit's stock OpenROAD flow: seq_flow.sh (the command bench seq_flow), config.mk, constraint.sdc, the timing script and the figures' parser; the clock gate on sg13g2_or2_1; netlist_to_spice.py, which writes the synthesised netlist as a subcircuit of the kit's cells for the current benches (`make netlist`) |
| reetia/ | Python: measure.py, the 0.1% settling measurement; model.py, the model of a read; burst.py, the model over long bursts (`make burst`) |
| signoff/ | reetia.toml (benches, cells, the project's own rows and faults), reetia_schematic.toml (the loop on the schematic), reetia_core.toml (the drawn core, kind analog); the three locked limits files they include (the specification's limits, copies: not edited here); pending (what is not met yet) |
| layout/ | reetia_core.py, the drawn core: one KLayout Python script from the kit's PCells (`make layout`) |
| tests/ | test_measure.py, test_benches.py and test_model.py (pytest); cases/, synthetic waveforms and bad inputs written by cases/make_cases.py (never edited by hand); faults/, the planted faults (a slipped Cf, the bias-phase replica on the wrong line, X's bias-phase park on the wrong replica, the bias diode drawn twice as wide, the pair's drain bars swapped in the layout, ready counted from bias_en in the sequencer) |
| doc/ | every document: datasheet.md; burst.md, the model's burst record; review.md, the project's review table (R1 to R17); design_review.rst (the cases of the second review of the plan); notes/, one short note a design failure: what failed, its cause, its fix; the plots and their generators: plot_wake.py (wake_typ.png), plot_curves.py (compare_typ.png, settle_typ.png, loop_typ.png, noise_typ.png), plot_layout.py (layout_core.png); results_table.py, which writes the results tables of this file and the datasheet |
| Makefile, requirements.txt, pytest.ini | build, Python packages, test settings |
| .ci/run | CI: install, build, `make test`, print signoff/pending |

Build output (build/, including build/signoff/) and the venv (.venv/) are not committed, nor are waveforms, GDS or
extraction output.

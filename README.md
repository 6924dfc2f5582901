# reetia

reetia is a transimpedance amplifier IP for the column read-out of an analog in-memory-compute accelerator, on IHP
SG13G2 lv devices. It is power-gated between inference bursts and reads again within 200 ns of enable: a two-stage
Miller OTA (PMOS pair, NMOS mirror load, common-source NMOS second stage, cap_cmim Miller capacitor with an rsil
nulling resistor) with a 20 kohm rppd feedback resistor, a PMOS bias mirror, and a hold block that, in power-down,
parks both plates of the Miller capacitor at their operating voltages and keeps the bias mirror's gate where it
runs, so that waking up is a small-signal settling rather than a slew-limited, ringing recovery. A SystemVerilog sequencer, simulated in ngspice through
d_cosim and Verilator, releases the bias, then the Miller capacitor, then raises ready. The input common mode is a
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
                   +--- reetia_fb: Rf 20 kohm rppd || Cf 0.45 pF cap_cmim ------+
                                    |          |
    clk, rst_n, en --> reetia_seq (SystemVerilog in d_cosim) --> bias_en, cc_en, ready

    column on iin: current sink 0 / 20 uA, 1 pF and 200 kohm to vss

The leaf cells (one file each in spice/) are reetia_core, reetia_bias, reetia_park and reetia_fb;
spice/reetia_analog.spice wires them, and spice/reetia.spice adds the sequencer through d_cosim with its bridges and
reetia_seq_load, kit cells that carry the sequencer's supply current (d_cosim draws none).

Phases (the architecture, section Power-down and wake-up): in power-down the tail and M5 are switched off at their
drains (their gates stay on vbp, which never moves), node X is clamped low, Cc's plates are open and parked at vpx
(the replica's copy of X's level) and vcm, and out and iin float. At enable the sequencer raises bias_en at the first
clock edge that samples en: the amplifier runs with X and Cc's X plate shorted to the mirror's diode and out and iin
precharged to vcm. One cycle later cc_en connects Cc with every node that it touches at its operating voltage, and the
loop settles from there. ready follows READY_DELAY cycles later (default 10: the slowest wake figure, about
93 ns, plus two cycles).


## First two commands

    make wake      # set up (Python venv, the sequencer's cosim library) and run the main job: the wake bench at typical
    make test      # the tests: pytest on the measurement code, then `signoff run signoff/reetia.toml`, whole

`make sim BENCH=settle CORNER=slow_hot` runs one bench at one corner while designing.

The project needs `signoff`, the tool that judges it, on PATH (`signoff help` tells how it works). `signoff run`
prints a verdict as its last line, and only a last line of `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that
what failed is on the pending list, signoff/pending, and is not met.

It also needs, on PATH: ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator 5, GNU make, a C++
compiler, and Python 3.11 (`make setup` makes a venv in .venv with numpy, scipy, matplotlib and pytest from
requirements.txt); and the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2). CI runs `.ci/run`, which installs from Debian
whichever of make, g++, perl, patch, coreutils and python3-venv is missing, stops with a message if ngspice,
Verilator or signoff is, builds from source (`make all`), runs `make test` and prints signoff/pending.

## Results

<!-- lead: results -->

Every figure below is from the whole `signoff run signoff/reetia.toml` of 2026-12-25 on the circuits, benches and
sequencer of commit 43b536d, on the schematic (no layout is drawn or extracted yet); its last line was
`SIGNOFF OPEN`: what fails is on signoff/pending. Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, 0 C),
slow_hot (ss, wcs, 1.08 V, 100 C), fast_hot (ff, bcs, 1.32 V, 100 C).

| row (bench) | limit | typ | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|
| wakeup, from en to 0.1% (wake) | <= 200 ns (stretch <= 100) | 81.29 | 87.77 | 92.79 | 65.23 | met, stretch met |
| settling of the 20 uA read step (settle) | <= 80 ns | 71.85 | 70.42 | 72.81 | 68.44 | met |
| dc_gain, the lower of idle and read (openloop) | >= 60 dB | 70.41 | 65.55 | 61.30 | 71.13 | met |
| phase_margin (loop) | >= 60 deg | 71.96 | 85.39 | 77.44 | 61.77 | met |
| offset sigma, 40 seeds (offset) | <= 2 mV at typ | 0.928 | | | | met |
| active_current (supply) | <= 1.2 mA at typ | 0.849 | | | | met |
| powerdown_current, vdd and vcm (powerdown) | <= 5 uA at fast_hot | | | | 3.332 | met |
| noise, 1 kHz to 1 GHz at out (noise) | stretch <= 400 uV at typ | 326.3 | | | | stretch met |
| project: wakeup_typ (wake) | <= 200 ns at typ | 81.29 | | | | met |
| project: ready_after_settled, ready less settled (wake) | >= 0 ns | 37.95 | 31.47 | 26.45 | 54.00 | met |
| project: p2_over_gbw (openloop) | >= 3 at typ | 1.46 | 0.68 | 0.91 | 1.74 | **not met** (pending) |
| project: systematic_offset, no seed (offset) | within +-0.5 mV | 0.18 | 0.44 | -0.09 | -0.41 | met |
| project: modes_wake, worst of 15 events (modes) | <= 200 ns | 78.31 | 87.60 | 95.59 | 85.13 | met |
| project: modes_ready, worst of 15 events (modes) | >= 0 ns | 40.92 | 31.64 | 23.65 | 34.10 | met |
| project: powerup_wake, first en after power-up (powerup) | <= 200 ns | 80.89 | 86.70 | 92.73 | 65.20 | met |
| project: powerup_ready (powerup) | >= 0 ns | 38.36 | 32.55 | 26.52 | 54.05 | met |
| project: powerup_bias_settled, vbp within 1 mV (powerup) | <= 2900 ns | 2635 | 2781 | 2793 | 2446 | met |
| project: plate_hold, Cc's X plate less vpx after 3 us (powerdown) | within +-5 mV at fast_hot | | | | -0.10 | met |

Not built yet, and on signoff/pending: the model of a burst and its row, the sequencer's own bench, reset test and
flow with their rows, the drawn and extracted core, and the layout, logic and model faults. The architecture's vbp
budget (R5: within 3 mV, settled in 20 ns) is not met either: the wake bench prints a kick of 28 to 47 mV. The
project's review table, docs/review.md, says how each fault of the plan's design review is covered.

![wake-up at typical](doc/wake_typ.png)

The wake-up at typical from the same run (the plot is drawn by doc/plot_wake.py from the wake bench's waveform and
committed with it): en rises at 0; bias_en follows at the next clock edge, with out and iin precharged to vcm; cc_en
one cycle later; out settles into the 0.1% band (the dashed lines) at 81.3 ns, and ready rises 37.9 ns after that.

### Using it

- Supply 1.08 to 1.32 V, 0 to 100 C; vcm 0.4 V from a source that can sink and source about 0.35 mA during the bias
  phase (one clock cycle after enable); ibias 2 uA into the bias mirror; clk 100 MHz.
- rst_n must stay low for at least 3 us after vdd has risen, while vbp settles (the powerup bench holds it within
  1 mV by 2.8 us at the slowest corner). There is no hold-off after reset: wake-up is timed from en.
- ready rises READY_DELAY cycles after cc_en (default 10); a read is good once ready is high. en low powers the
  amplifier down in the reverse order (ready and cc_en at the edge that samples en low, bias_en one cycle later); the clock of the sequencer is gated while it is idle.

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

It prints one `name = number` line a figure (ns, two decimals), the only lines signoff reads, then any `note:` lines. A
bench with several wake-ups imports `load`, `crossings`, `find_event`, `settle`, `ready_margin` and `run_post` from
`reetia.measure` and takes the worst. The code is tested in tests/test_measure.py on synthetic exponentials, damped sines, noise, ramps and every
kind of bad input, written by tests/cases/make_cases.py with known answers, and on a real ngspice RC step.

## Repository layout

| path | contents |
|---|---|
| spice/ | one leaf cell a file (reetia_core, reetia_bias, reetia_park, reetia_fb), hand-written SPICE subcircuits with the reasons for their sizes beside the devices; reetia_analog.spice and reetia.spice, the levels above, which the decks include |
| rtl/ | the wake-up sequencer in SystemVerilog (reetia_seq) and its d_cosim wrapper (reetia_seq_cosim.v) |
| benches/ | one plain ngspice deck a bench, and the post scripts that measure their waveforms |
| reetia/ | Python: measure.py, the 0.1% settling measurement |
| signoff/ | reetia.toml (benches, cells, the project's own rows and faults), reetia.limits.toml (the specification's limits, a locked copy: not edited here), pending (what is not met yet) |
| tests/ | test_measure.py (pytest); cases/, synthetic waveforms and bad inputs written by cases/make_cases.py (never edited by hand); faults/, the planted faults |
| docs/ | review.md, the project's review table (R1 to R10); notes/, one short note a design failure: what failed, its cause, its fix |
| doc/ | design_review.rst (the cases of the second review of the plan), plot_wake.py and the wake-up plot it draws, wake_typ.png |
| Makefile, requirements.txt, pytest.ini | build, Python packages, test settings |
| .ci/run | CI: install, build, `make test`, print signoff/pending |

Build output (build/, including build/signoff/) and the venv (.venv/) are not committed, nor are waveforms, GDS or
extraction output.

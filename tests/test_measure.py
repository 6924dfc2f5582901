"""Tests of reetia.measure, the 0.1% settling measurement, on the synthetic cases in tests/cases/.

Every answer here is computed from the cases' parameters (tests/cases/make_cases.py, CASES) or from the samples by
code of this file (numpy.loadtxt, a trapezoid sum, a bisection on the waveform's formula), not by reetia.measure.
The figures are read as signoff reads them, from the command line's `name = number` lines.
"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reetia import measure

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("make_cases", CASES_DIR / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)
CASES = make_cases.CASES

LN1000 = math.log(1000.0)
DT = make_cases.DT
EVENT = make_cases.EVENT
STEP = make_cases.STEP
V_READ = make_cases.V_READ
WINDOW = make_cases.END - EVENT
IDLE = ["--idle-from", "10", "--idle-to", "90"]
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (-?\d+\.\d\d)")


def case(name: str) -> str:
    return str(CASES_DIR / f"{name}.txt")


def run(*args, env=None, cwd=ROOT):
    """Run the command line as a post script would; returns (exit code, {figure: value}, notes, stdout, stderr)."""
    done = subprocess.run([sys.executable, "-m", "reetia.measure", *args], capture_output=True, text=True, cwd=cwd,
                          env={**os.environ, "PYTHONPATH": str(ROOT), **(env or {})}, timeout=120)
    figures, notes = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("note: "):
            assert "=" not in line, f"a note that signoff could read as a figure: {line}"
            notes.append(line)
            continue
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"a line that is neither 'name = number' with two decimals nor a note: {line!r}"
        figures[match[1]] = float(match[2])
    return done.returncode, figures, notes, done.stdout, done.stderr


def settle_case(name: str, *extra):
    code, figures, notes, out, err = run(case(name), "--signal", "v(out)", "--event-time", str(EVENT), *IDLE,
                                         "--name", "s_ns", *extra)
    assert code == 0, err
    return figures, notes


def samples(name: str):
    """Time (ns) and v(out) of a case, read by numpy alone (two header lines: the mark and the names)."""
    table = np.loadtxt(case(name), skiprows=2)
    return table[:, 0] * 1e9, table[:, 1]


def trapezoid_mean(t, v, start, stop):
    """Mean over [start, stop] of samples that lie on both ends (the uniform cases' grid)."""
    inside = (t >= start - 1e-9) & (t <= stop + 1e-9)
    t, v = t[inside], v[inside]
    assert abs(t[0] - start) < 1e-9 and abs(t[-1] - stop) < 1e-9
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))


# The generator and its files

def test_cases_are_as_the_generator_writes_them(tmp_path):
    """Each committed case equals a fresh run of make_cases.py (numbers to 1e-9 relative), and none is extra."""
    make_cases.main([str(tmp_path)])
    committed = sorted(path.name for path in CASES_DIR.glob("*.txt"))
    assert committed == sorted(f"{name}.txt" for name in CASES)
    for name in committed:
        old = (CASES_DIR / name).read_text().splitlines()
        new = (tmp_path / name).read_text().splitlines()
        assert old[0] == make_cases.MARK, f"{name}: first line is not the generator's mark"
        assert len(old) == len(new), f"{name}: {len(old)} lines, the generator writes {len(new)}"
        for at, (a, b) in enumerate(zip(old, new), 1):
            fa, fb = a.split(), b.split()
            assert len(fa) == len(fb), f"{name}:{at}"
            for x, y in zip(fa, fb):
                try:
                    same = math.isclose(float(x), float(y), rel_tol=1e-9, abs_tol=1e-15) or x == y
                except ValueError:
                    same = x == y
                assert same, f"{name}:{at}: '{x}' where the generator writes '{y}'"


def test_case_files_are_small():
    for path in CASES_DIR.glob("*.txt"):
        assert len(path.read_text().splitlines()) <= 3000, path.name


# Single-pole exponentials: tau ln(1000) from the event, to within a sample

@pytest.mark.parametrize("name", ["exp_tau3", "exp_tau25_fall", "exp_tau60", "exp_tau10_nonuniform"])
def test_exponential(name):
    tau = CASES[name]["tau"]
    figures, notes = settle_case(name)
    expected = tau * LN1000
    t, _ = samples(name)
    local_step = float(np.max(np.diff(t)[np.abs(t[:-1] - (EVENT + expected)) <= 10.0]))
    assert notes == []
    assert abs(figures["s_ns"] - expected) <= local_step, (figures["s_ns"], expected, local_step)


def test_event_from_en_crossing():
    """v(en) crosses 0.6 V (half its 1.2 V maximum) at 100.25 ns, between samples."""
    p = CASES["exp_tau10_en"]
    code, figures, notes, _, err = run(case("exp_tau10_en"), "--signal", "v(out)", "--event-signal", "v(en)",
                                       "--event-after", "50", *IDLE, "--name", "wake_ns")
    assert code == 0, err
    assert abs(figures["wake_ns"] - p["tau"] * LN1000) <= DT
    data = measure.load(case("exp_tau10_en"))
    assert measure.find_event(data.time_ns, data.column("v(en)"), 50.0) == pytest.approx(p["en_at"], abs=1e-6)


def test_crossings_rising_and_falling():
    """A 0/1 V pulse train sampled every 1 ns: every edge through 0.5 V, interpolated, in both directions; the
    first rising crossing within a span, or None."""
    t = np.arange(0.0, 10.0)
    v = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 0], dtype=float)
    assert list(measure.crossings(t, v, 0.5)) == [0.5, 4.5]
    assert list(measure.crossings(t, v, 0.5, rising=False)) == [2.5, 7.5]
    assert measure.rising_crossing(t, v, 0.5, after=1.0) == 4.5
    assert measure.rising_crossing(t, v, 0.5, after=1.0, before=4.0) is None
    assert measure.rising_crossing(t, v, 0.5, after=5.0) is None


def test_idle_and_final_levels():
    data = measure.load(case("exp_tau3"))
    result = measure.settle(data.time_ns, data.column("v(out)"), EVENT, (10.0, 90.0))
    assert result.v_idle == pytest.approx(make_cases.V_IDLE, abs=1e-9)
    assert result.v_final == pytest.approx(V_READ, abs=1e-9)
    assert result.band == pytest.approx(1e-3 * STEP, rel=1e-6)
    assert result.window_ns == pytest.approx(WINDOW)
    assert not result.failed


def test_idle_level_given():
    """A bench with no idle span before its event (powerup) gives the idle level itself: the band is 0.1% of the
    step from that level, and the span's checks don't apply."""
    data = measure.load(case("exp_tau3"))
    by_span = measure.settle(data.time_ns, data.column("v(out)"), EVENT, (10.0, 90.0))
    by_level = measure.settle(data.time_ns, data.column("v(out)"), EVENT, make_cases.V_IDLE)
    assert by_level.v_idle == make_cases.V_IDLE
    assert by_level.band == pytest.approx(by_span.band, rel=1e-9)
    assert by_level.time_ns == pytest.approx(by_span.time_ns, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle(data.time_ns, data.column("v(out)"), EVENT, float("nan"))


def test_means_are_time_weighted():
    """ngspice's steps are not uniform: a span's mean weighs each sample by time, not by count.

    v is 0 V to 10 ns and 1 V after, sampled densely (0.01 ns) on the high part: over 0 to 20 ns the time-weighted
    mean of the straight-line waveform is (10 * 0 + 0.5 * 0.01 + 9.99 * 1) / 20, where a count-weighted mean would
    be near 1.
    """
    t = np.concatenate(([0.0, 5.0, 10.0], np.linspace(10.01, 20.0, 999)))
    v = np.where(t <= 10.0, 0.0, 1.0)
    assert measure.span_mean(t, v, 0.0, 20.0) == pytest.approx((0.5 * 0.01 + 9.99) / 20, abs=1e-12)
    # a span whose ends fall between samples: from 2.5 to 7.5 ns on a line from (0, 0) to (10, 1)
    line_t, line_v = np.array([0.0, 4.0, 10.0]), np.array([0.0, 0.4, 1.0])
    assert measure.span_mean(line_t, line_v, 2.5, 7.5) == pytest.approx(0.5, abs=1e-12)


# Damped sines: the last exit, computed exactly from the samples, and bounded by the envelope's

@pytest.mark.parametrize("name", ["damped_50mhz", "damped_20mhz"])
def test_damped_sine(name):
    p = CASES[name]
    tau, omega = p["tau"], 2 * math.pi * p["f_mhz"] * 1e-3
    t, v = samples(name)
    final = trapezoid_mean(t, v, make_cases.END - 100.0, make_cases.END)
    idle = trapezoid_mean(t, v, 10.0, 90.0)
    band = 1e-3 * abs(final - idle)
    outside = [i for i in range(len(t)) if t[i] >= EVENT and abs(v[i] - final) > band]
    last = outside[-1]

    def excess(age):   # the waveform's distance from V_final, less the band: > 0 outside
        return abs(V_READ - STEP * math.exp(-age / tau) * math.cos(omega * age) - final) - band

    low, high = t[last] - EVENT, t[last + 1] - EVENT
    assert excess(low) > 0 >= excess(high)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    exact = (low + high) / 2
    envelope = tau * math.log(STEP / band)
    half_period = math.pi / omega
    assert envelope - half_period - DT <= exact <= envelope + DT
    figures, notes = settle_case(name)
    assert notes == []
    assert abs(figures["s_ns"] - exact) <= DT, (figures["s_ns"], exact)


# A seeded noise on a settled exponential: the exit lies where the clean curve meets the band widened by the noise

def test_noisy_exponential():
    p = CASES["noisy_exp"]
    tau = p["tau"]
    t, v = samples("noisy_exp")
    after = t >= EVENT
    clean = V_READ - STEP * np.exp(-(t[after] - EVENT) / tau)
    final = trapezoid_mean(t, v, make_cases.END - 100.0, make_cases.END)
    band = 1e-3 * abs(final - trapezoid_mean(t, v, 10.0, 90.0))
    noise = float(np.max(np.abs(v[after] - clean))) + abs(final - V_READ)
    assert noise < band / 2, "the case's noise is meant to be small"
    low = tau * math.log(STEP / (band + noise)) - DT
    high = tau * math.log(STEP / (band - noise)) + DT
    figures, notes = settle_case("noisy_exp")
    assert notes == []
    assert low <= figures["s_ns"] <= high, (low, figures["s_ns"], high)


def test_last_exit_not_first_entry():
    """A glitch 500 ns after the event: the figure is its last exit, on its falling edge."""
    p = CASES["late_glitch"]
    band = 1e-3 * STEP
    expected = p["glitch_at"] + p["glitch_rise"] + p["glitch_fall"] * (1 - band / p["glitch_v"])
    figures, notes = settle_case("late_glitch")
    assert notes == []
    assert abs(figures["s_ns"] - expected) <= DT, (figures["s_ns"], expected)


def test_last_exit():
    """last_exit on hand-made samples: the exit is interpolated on the straight line after the last sample
    outside; no sample outside gives None; a last sample outside has no exit and is refused."""
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    error = np.array([5.0, -3.0, 2.0, 0.5, 0.0])
    # last sample outside |error| <= 1 is at 2.0 ns (error 2.0); the line to 3.0 ns (0.5) crosses 1.0 at 2 + 2/3
    assert measure.last_exit(times, error, 1.0) == pytest.approx(2.0 + 2.0 / 3.0)
    assert measure.last_exit(times, np.zeros(5), 1.0) is None
    with pytest.raises(measure.MeasureError):
        measure.last_exit(times, np.array([0.0, 0.0, 0.0, 0.0, 3.0]), 1.0)


# Waveforms that have not settled give the window length and a note

def test_never_settles():
    figures, notes = settle_case("never_settles")
    assert figures["s_ns"] == pytest.approx(WINDOW)
    assert any("outside the band" in note for note in notes), notes


def test_outside_anywhere_in_final_span():
    """A glitch of 5 bands 30 ns into the final 100 ns, back in the band by its end: still the window length."""
    t = np.arange(0.0, 1100.0 + DT / 2, DT)
    glitch = np.where((t >= 1030.0) & (t <= 1034.0), 5e-3 * STEP, 0.0)
    v = np.where(t < EVENT, 0.44, 0.84 - 0.4 * np.exp(-(t - EVENT) / 10.0)) + glitch
    result = measure.settle(t, v, EVENT, (10.0, 90.0))
    assert result.failed and result.time_ns == pytest.approx(WINDOW)
    assert any("outside the band" in note for note in result.notes), result.notes


def test_ramp_drifting():
    """Means of the final 100 ns and the 100 ns before 0.6 band apart: drifting, though inside the band."""
    figures, notes = settle_case("ramp_drifting")
    assert figures["s_ns"] == pytest.approx(WINDOW)
    assert any("drifting" in note for note in notes), notes
    assert not any("outside" in note for note in notes), notes


def test_ramp_slow_is_not_drifting():
    """0.4 band apart: not drifting; the ramp leaves the band 50 + band/slope ns before the end (V_final is the ramp's
    value 50 ns before the end)."""
    slope = make_cases.ramp_slope(CASES["ramp_slow"]["drift_bands"])
    band = 1e-3 * (STEP + slope * (WINDOW - 50.0))
    expected = WINDOW - 50.0 - band / slope
    figures, notes = settle_case("ramp_slow")
    assert notes == []
    assert figures["s_ns"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("bands, drifting", [(0.45, False), (0.55, True), (0.0, False)])
def test_drift_threshold_is_half_the_band(bands, drifting):
    """Drifting means: the final 100 ns mean and the mean of the 100 ns before differ by more than half the band."""
    t = np.arange(0.0, 1100.0 + DT / 2, DT)
    slope = make_cases.ramp_slope(bands)
    v = np.where(t < EVENT, 0.44, 0.84 + slope * (t - EVENT))
    result = measure.settle(t, v, EVENT, (10.0, 90.0))
    assert result.drift / result.band == pytest.approx(bands, abs=1e-6)
    assert result.failed == drifting
    assert any("drifting" in note for note in result.notes) == drifting


def test_dead_output_is_no_step():
    """A flat output (a dead amplifier) is not 'settled at once': it fails with the window length."""
    t = np.arange(0.0, 1100.0 + DT / 2, DT)
    v = 0.44 + 1e-6 * np.sin(t)
    result = measure.settle(t, v, EVENT, (10.0, 90.0))
    assert result.failed and result.time_ns == pytest.approx(WINDOW)
    assert "no step" in result.notes[0]


def test_inside_band_at_event():
    t = np.arange(0.0, 1100.0 + DT / 2, DT)
    v = np.where(t < 50.0, 0.44, 0.84)
    result = measure.settle(t, v, EVENT, (10.0, 40.0))
    assert result.time_ns == 0.0 and not result.failed
    assert "inside the band" in result.notes[0]


# The ready margin, t_ready - t_settled

@pytest.mark.parametrize("name", ["ready_late", "ready_early"])
def test_ready_margin(name):
    p = CASES[name]
    expected = p["ready_at"] - (EVENT + p["tau"] * LN1000)
    figures, notes = settle_case(name, "--ready-signal", "v(ready)", "--margin-name", "ready_margin_ns")
    assert notes == []
    assert abs(figures["ready_margin_ns"] - expected) <= DT, (figures, expected)
    assert abs(figures["s_ns"] - p["tau"] * LN1000) <= DT


def test_ready_already_high():
    figures, notes = settle_case("ready_stale", "--ready-signal", "v(ready)", "--margin-name", "ready_margin_ns")
    assert abs(figures["ready_margin_ns"] + CASES["ready_stale"]["tau"] * LN1000) <= DT
    assert any("already high" in note for note in notes), notes


def test_relative_file_in_signoff_dir(tmp_path):
    code, figures, _, _, err = run("exp_tau3.txt", "--signal", "v(out)", "--event-time", "100", *IDLE,
                                   "--name", "s_ns", env={"SIGNOFF_DIR": str(CASES_DIR)}, cwd=tmp_path)
    assert code == 0, err
    assert abs(figures["s_ns"] - 3.0 * LN1000) <= DT


# Bad input: a message on stderr, a non-zero exit, no figure

BASE = ["--signal", "v(out)", "--event-time", "100", *IDLE, "--name", "s_ns"]
BAD = {
    "missing file": ([case("no_such_case"), *BASE], "no file"),
    "comment alone": ([case("bad_empty"), *BASE], "is empty"),
    "header only": ([case("bad_header_only"), *BASE], "no data rows"),
    "no header": ([case("bad_no_header"), *BASE], "no header line"),
    "time repeats": ([case("bad_time_repeats"), *BASE], "wr_singlescale"),
    "ragged row": ([case("bad_ragged"), *BASE], "fields where the header names"),
    "nan": ([case("bad_nan"), *BASE], "holds nan"),
    "inf": ([case("bad_inf"), *BASE], "holds inf"),
    "time repeats a value": ([case("bad_time_repeat_row"), *BASE], "time does not increase"),
    "time goes back": ([case("bad_time_back"), *BASE], "time does not increase"),
    "short window": ([case("bad_short_window"), *BASE], "shorter than 800 ns"),
    "short window, minimum raised": ([case("exp_tau3"), *BASE, "--min-window", "1200"], "shorter than 1200 ns"),
    "no event crossing": ([case("bad_no_event"), "--signal", "v(out)", "--event-signal", "v(en)", "--event-after",
                           "50", *IDLE, "--name", "s_ns"], "no rising crossing"),
    "event column flat": ([case("bad_en_never"), "--signal", "v(out)", "--event-signal", "v(en)", "--event-after",
                           "50", *IDLE, "--name", "s_ns"], "never rises above 0 V"),
    "missing signal column": ([case("exp_tau3"), "--signal", "v(nope)", "--event-time", "100", *IDLE, "--name",
                               "s_ns"], "no column 'v(nope)'"),
    "missing event column": ([case("exp_tau3"), "--signal", "v(out)", "--event-signal", "v(en)", "--event-after",
                              "50", *IDLE, "--name", "s_ns"], "no column 'v(en)'"),
    "missing ready column": ([case("exp_tau3"), *BASE, "--ready-signal", "v(ready)", "--margin-name", "m_ns"],
                             "no column 'v(ready)'"),
    "idle span before the data": ([case("exp_tau3"), "--signal", "v(out)", "--event-time", "100", "--idle-from",
                                   "-50", "--idle-to", "90", "--name", "s_ns"], "not a span inside the data"),
    "idle span after the data": ([case("exp_tau3"), "--signal", "v(out)", "--event-time", "100", "--idle-from",
                                  "1000", "--idle-to", "2000", "--name", "s_ns"], "not a span inside the data"),
    "idle span reversed": ([case("exp_tau3"), "--signal", "v(out)", "--event-time", "100", "--idle-from", "90",
                            "--idle-to", "10", "--name", "s_ns"], "not a span inside the data"),
    "idle span after the event": ([case("exp_tau3"), "--signal", "v(out)", "--event-time", "100", "--idle-from",
                                   "10", "--idle-to", "150", "--name", "s_ns"], "ends after the event"),
    "event outside the data": ([case("exp_tau3"), "--signal", "v(out)", "--event-time", "5000", *IDLE, "--name",
                                "s_ns"], "outside the data"),
    "ready never rises": ([case("bad_ready_never"), *BASE, "--ready-signal", "v(ready)", "--margin-name", "m_ns"],
                          "never rises through"),
    "event signal without after": ([case("exp_tau10_en"), "--signal", "v(out)", "--event-signal", "v(en)", *IDLE,
                                    "--name", "s_ns"], "needs --event-after"),
    "ready without margin name": ([case("ready_late"), *BASE, "--ready-signal", "v(ready)"], "go together"),
    "figure name signoff can't read": ([case("exp_tau3"), "--signal", "v(out)", "--event-time", "100", *IDLE,
                                        "--name", "wake-ns"], "not a figure name"),
    "no event option": ([case("exp_tau3"), "--signal", "v(out)", *IDLE, "--name", "s_ns"], "required"),
}


@pytest.mark.parametrize("what", list(BAD))
def test_bad_input(what):
    args, message = BAD[what]
    code, _, _, out, err = run(*args)
    assert code != 0
    assert out == "", f"printed on bad input: {out!r}"
    assert message in err, err


def test_zero_byte_file(tmp_path):
    empty = tmp_path / "wake.txt"
    empty.write_text("")
    code, _, _, out, err = run(str(empty), *BASE)
    assert code != 0 and out == "" and "is empty" in err


# The real format: ngspice on an RC deck, tau = 1 kohm * 10 pF = 10 ns

def test_ngspice_rc(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH: the test of ngspice's own wrdata format can't run")
    data = tmp_path / "rc.txt"
    (tmp_path / "rc.sp").write_text(f"""rc step for the settling measurement
ven en 0 pulse(0 1.2 50n 100p 100p 5u 10u)
r1 en out 1k
c1 out 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1000n
wrdata {data} v(out) v(en)
.endc
.end
""")
    done = subprocess.run([ngspice, "-b", "rc.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert done.returncode == 0 and data.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    assert data.read_text().split("\n", 1)[0].split() == ["time", "v(out)", "v(en)"]
    code, figures, notes, _, err = run(str(data), "--signal", "v(out)", "--event-signal", "v(en)", "--event-after",
                                       "10", "--idle-from", "0", "--idle-to", "40", "--name", "rc_ns")
    assert code == 0, err
    table = np.loadtxt(data, skiprows=1)
    t = table[:, 0] * 1e9
    expected = 10.0 * LN1000       # from the en edge's midpoint, 50.05 ns; the 0.1 ns ramp shifts it by < 1e-4 ns
    local_step = float(np.max(np.diff(t)[np.abs(t[:-1] - 50.05 - expected) <= 5.0]))
    assert notes == []
    assert abs(figures["rc_ns"] - expected) <= local_step, (figures, expected, local_step)

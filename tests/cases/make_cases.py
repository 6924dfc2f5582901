"""Writes the settling measurement's test cases: synthetic wrdata files with known answers, and bad inputs.

    python3 tests/cases/make_cases.py [FOLDER]      (default: this file's folder, tests/cases/)

Each file is laid out as ngspice writes it with set wr_singlescale, set wr_vecnames and wrdata (a header line of names,
time first in seconds, then columns in %.8e), after one comment line that names this script. The waveforms are
computed in plain Python (math, random) so that a file comes out the same on every machine; the noise comes from
random.Random(seed).random(), whose sequence Python keeps from version to version, through Box-Muller.

CASES holds each file's parameters; the tests compute their answers from these, independently of reetia.measure.
Times in CASES are in ns, voltages in V.
"""

from __future__ import annotations

import math
import random
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
MARK = "# Written by tests/cases/make_cases.py: do not edit by hand; rerun the script to change it."

V_IDLE = 0.44     # reetia's idle output, V
V_READ = 0.84     # its read level, V: a step of 0.4 V
STEP = V_READ - V_IDLE
DT = 0.5          # uniform sample step, ns
EVENT = 100.0     # event time, ns
END = 1100.0      # end of the data, ns: a window of 1000 ns after the event
BAND = 1e-3 * STEP
IDLE = (10.0, 90.0)

# name: parameters; 'kind' says which waveform, the rest are its parameters.
CASES = {
    "exp_tau3": dict(kind="exp", tau=3.0),
    "exp_tau10_en": dict(kind="exp", tau=10.0, en_at=100.25),       # event from v(en) crossing 0.6 V at 100.25 ns
    "exp_tau25_fall": dict(kind="exp", tau=25.0, fall=True),
    "exp_tau60": dict(kind="exp", tau=60.0),
    "exp_tau10_nonuniform": dict(kind="exp", tau=10.0, nonuniform=True),
    "damped_50mhz": dict(kind="damped", tau=15.0, f_mhz=50.0),
    "damped_20mhz": dict(kind="damped", tau=30.0, f_mhz=20.0),
    "noisy_exp": dict(kind="exp", tau=10.0, sigma=0.1 * BAND, seed=1),
    "late_glitch": dict(kind="exp", tau=5.0, glitch_at=500.0, glitch_v=20 * BAND, glitch_rise=2.0, glitch_fall=4.0),
    "never_settles": dict(kind="exp", tau=10.0, ring_v=5 * BAND, ring_mhz=37.0),
    "ramp_drifting": dict(kind="exp", tau=10.0, drift_bands=0.6),    # final and previous means 0.6 band apart
    "ramp_slow": dict(kind="exp", tau=10.0, drift_bands=0.4),        # 0.4 band apart: not drifting
    "ready_late": dict(kind="exp", tau=10.0, ready_at=180.25),
    "ready_early": dict(kind="exp", tau=10.0, ready_at=150.25),
    "ready_stale": dict(kind="exp", tau=10.0, ready_at=0.0),         # ready high from the start
    # Bad inputs: each must give a message on stderr, a non-zero exit and no figure.
    "bad_empty": dict(kind="bad"),                # the comment line alone
    "bad_header_only": dict(kind="bad"),
    "bad_no_header": dict(kind="bad"),            # written without wr_vecnames
    "bad_time_repeats": dict(kind="bad"),         # written without wr_singlescale
    "bad_ragged": dict(kind="bad"),
    "bad_nan": dict(kind="bad"),
    "bad_inf": dict(kind="bad"),
    "bad_time_repeat_row": dict(kind="bad"),      # one time value twice
    "bad_time_back": dict(kind="bad"),            # time goes back
    "bad_short_window": dict(kind="bad"),         # 500 ns of data after the event
    "bad_no_event": dict(kind="bad"),             # v(en) pulses before --event-after 50, never after
    "bad_en_never": dict(kind="bad"),             # v(en) stays at 0 V
    "bad_ready_never": dict(kind="bad"),          # v(ready) pulses before the event, never after
}


def ramp_slope(drift_bands: float) -> float:
    """Slope (V/ns) of a ramp whose mean over the final 100 ns and over the 100 ns before differ by drift_bands bands.

    The band is 0.1% of V_final - V_idle, and V_final (the ramp's value 50 ns before the end) includes the ramp
    itself: s * 100 = drift_bands * 1e-3 * (STEP + s * (END - EVENT - 50)), solved for s.
    """
    k = drift_bands * 1e-3
    return k * STEP / (100.0 - k * (END - EVENT - 50.0))


def uniform_times(end: float = END) -> list:
    return [i * DT for i in range(int(round(end / DT)) + 1)]


def nonuniform_times() -> list:
    """ngspice-like steps: 2 ns in the idle, 0.05 ns at the event growing by 4% a step to at most 5 ns."""
    times = [i * 2.0 for i in range(int(EVENT / 2.0) + 1)]
    step = 0.05
    while times[-1] + step < END:
        times.append(times[-1] + step)
        step = min(step * 1.04, 5.0)
    times.append(END)
    return times


def edge(t: float, at: float, high: float = 1.2, width: float = 0.1) -> float:
    """A digital rising edge through high/2 at 'at', 'width' ns long."""
    return high * min(1.0, max(0.0, (t - at) / width + 0.5))


def out_value(p: dict, t: float, noise: float) -> float:
    """v(out) of an answer case at t ns."""
    event = p.get("en_at", EVENT)
    start, final = (V_READ, V_IDLE) if p.get("fall") else (V_IDLE, V_READ)
    if t < event:
        return start + noise
    age = t - event
    if p["kind"] == "damped":
        decay = math.exp(-age / p["tau"]) * math.cos(2 * math.pi * p["f_mhz"] * 1e-3 * age)
    else:
        decay = math.exp(-age / p["tau"])
    v = final + (start - final) * decay
    if "glitch_at" in p:
        rise, fall, top = p["glitch_rise"], p["glitch_fall"], p["glitch_v"]
        into = age - p["glitch_at"]
        if 0 <= into < rise:
            v += top * into / rise
        elif rise <= into < rise + fall:
            v += top * (rise + fall - into) / fall
    if "ring_v" in p:
        v += p["ring_v"] * math.sin(2 * math.pi * p["ring_mhz"] * 1e-3 * age)
    if "drift_bands" in p:
        v += ramp_slope(p["drift_bands"]) * age
    return v + noise


def gauss(draw: random.Random, sigma: float) -> float:
    """Box-Muller on random() alone, whose sequence Python keeps across versions."""
    u1, u2 = 1.0 - draw.random(), draw.random()
    return sigma * math.sqrt(-2.0 * math.log(u1)) * math.cos(2 * math.pi * u2)


def answer_table(p: dict) -> tuple:
    times = nonuniform_times() if p.get("nonuniform") else uniform_times()
    draw = random.Random(p.get("seed", 0))
    names = ["time", "v(out)"]
    rows = []
    for t in times:
        noise = gauss(draw, p["sigma"]) if "sigma" in p else 0.0
        row = [t * 1e-9, out_value(p, t, noise)]
        if "en_at" in p:
            row.append(edge(t, p["en_at"]))
        if "ready_at" in p:
            row.append(1.2 if p["ready_at"] <= 0 else edge(t, p["ready_at"]))
        rows.append(row)
    if "en_at" in p:
        names.append("v(en)")
    if "ready_at" in p:
        names.append("v(ready)")
    return names, rows


def plain(end: float = END, step: float = 5.0) -> list:
    """A coarse settled exponential (tau 10 ns) for the bad inputs: rows of time (s) and v(out)."""
    return [[t * 1e-9, out_value(dict(kind="exp", tau=10.0), t, 0.0)]
            for t in (i * step for i in range(int(round(end / step)) + 1))]


def pulse(t: float, rise: float, fall: float) -> float:
    return 1.2 if rise <= t < fall else 0.0


def bad_table(name: str):
    """(names or None, rows) of a bad input; rows may hold strings where a field is deliberately wrong."""
    rows = plain()
    if name == "bad_empty":
        return None, []
    if name == "bad_header_only":
        return ["time", "v(out)"], []
    if name == "bad_no_header":
        return None, rows
    if name == "bad_time_repeats":
        return ["time", "v(out)", "time", "v(en)"], [[t, v, t, edge(t * 1e9, EVENT)] for t, v in rows]
    if name == "bad_ragged":
        rows[40] = rows[40][:1]
        return ["time", "v(out)"], rows
    if name == "bad_nan":
        rows[60][1] = "nan"
        return ["time", "v(out)"], rows
    if name == "bad_inf":
        rows[60][1] = "inf"
        return ["time", "v(out)"], rows
    if name == "bad_time_repeat_row":
        rows[80][0] = rows[79][0]
        return ["time", "v(out)"], rows
    if name == "bad_time_back":
        rows[80][0], rows[81][0] = rows[81][0], rows[80][0]
        return ["time", "v(out)"], rows
    if name == "bad_short_window":
        return ["time", "v(out)"], plain(end=EVENT + 500.0)
    if name == "bad_no_event":
        return ["time", "v(out)", "v(en)"], [[t, v, pulse(t * 1e9, 20.0, 40.0)] for t, v in rows]
    if name == "bad_en_never":
        return ["time", "v(out)", "v(en)"], [[t, v, 0.0] for t, v in rows]
    if name == "bad_ready_never":
        return ["time", "v(out)", "v(ready)"], [[t, v, pulse(t * 1e9, 20.0, 40.0)] for t, v in rows]
    raise KeyError(name)


def text(names, rows) -> str:
    """The file's text, as ngspice lays it out (a leading space, each field %.8e and padded)."""
    lines = [MARK]
    if names is not None:
        lines.append(" " + "".join(f"{name:<16}" for name in names))
    for row in rows:
        lines.append(" " + "".join(f"{field:<16}" if isinstance(field, str) else f"{field:<16.8e}" for field in row))
    return "\n".join(lines) + "\n"


def render(name: str) -> str:
    p = CASES[name]
    return text(*(bad_table(name) if p["kind"] == "bad" else answer_table(p)))


def main(argv: list) -> int:
    folder = Path(argv[0]) if argv else HERE
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        (folder / f"{name}.txt").write_text(render(name))
    print(f"wrote {len(CASES)} cases in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

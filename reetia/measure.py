"""0.1% settling of a waveform written by ngspice: reetia's wake-up and settling figures.

The rule is the one of the architecture, section Benches and rows:

- V_idle is the mean of the waveform over a given span before the event.
- The event is a given time, or the first rising crossing of an event column (en) through a level, by default half
  of that column's maximum, after a given time.
- The window runs from the event to the end of the data (or to a given end, for a bench with several events) and
  must be at least 800 ns long.
- V_final is the mean of the last 100 ns of the window (the final span).
- The band is 0.1% of |V_final - V_idle|.
- The settling time runs from the event to the last exit from the band after the event.
- A waveform that has not settled gets the window length as its figure, so that it fails any limit, and a note
  says why. It has not settled when, in its final span, it is
    outside the band: a point of the final span lies farther than the band from V_final; or
    drifting: the mean of the final span and the mean of the 100 ns before it differ by more than half the band;
  or when its step |V_final - V_idle| is smaller than a minimum (10 mV by default), as a dead output's is, whose
  band would be too narrow to mean anything.
- Optionally a second column (ready) gives a margin t_ready - t_settled, where t_ready is its first rising crossing
  after the event (the event itself if ready is already high there): ready must not rise before the output has
  settled.

Means are time-weighted: the waveform is taken as straight between samples, integrated over the span and divided by
its length, since ngspice's time steps are not uniform. The band's exit is interpolated on the same straight lines.

Times are in nanoseconds throughout, voltages in volts. The file holds seconds: load() converts them.

The input is what ngspice writes with `set wr_singlescale`, `set wr_vecnames` and `wrdata FILE v(out) v(en) ...`:
a header line of names, time first, then whitespace-separated columns. Lines that start with '#' before the header
are comments (ngspice writes none; the test cases say there where they came from).

Command line (a signoff post script; it runs from the project's root, and a relative FILE is looked for in
$SIGNOFF_DIR when that is set):

    python3 -m reetia.measure FILE --signal 'v(out)' (--event-time NS | --event-signal 'v(en)' --event-after NS)
        --idle-from NS --idle-to NS --name wake_ns [--ready-signal 'v(ready)' --margin-name ready_margin_ns]
        [--min-window NS] [--event-level V] [--ready-level V] [--min-step V]

It prints `name = number` lines (ns, two decimals) and `note: ...` lines. Bad input prints a message on stderr and
exits non-zero with no figure at all.

For a bench with several events, a post script imports load(), find_event(), settle() and ready_margin() and
settles each event in a window that ends at the next one.
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BAND_FRACTION = 1e-3       # 0.1% of the step
FINAL_NS = 100.0           # the final span, over which V_final is the mean
MIN_WINDOW_NS = 800.0      # the shortest window after the event
MIN_STEP_V = 0.01          # a smaller step is no step (reetia's output moves 0.4 V on the column step)
DRIFT_FRACTION = 0.5       # drifting: final mean and the mean before it differ by more than half the band

FIGURE_NAME = re.compile(r"[A-Za-z_]\w*")


class MeasureError(Exception):
    """Input that can't give a figure: the command line prints the message and exits non-zero."""


@dataclasses.dataclass(frozen=True)
class Waveforms:
    """The columns of one wrdata file; time_ns is strictly increasing."""

    path: Path
    time_ns: np.ndarray
    columns: dict

    def column(self, name: str) -> np.ndarray:
        """The column of that name: exact, else the only one that differs in case alone (ngspice lowers names)."""
        if name in self.columns:
            return self.columns[name]
        same = [known for known in self.columns if known.lower() == name.lower()]
        if len(same) == 1:
            return self.columns[same[0]]
        raise MeasureError(f"{self.path}: no column '{name}'; it has: {', '.join(['time', *self.columns])}")


@dataclasses.dataclass(frozen=True)
class Settling:
    """One settling: the figure time_ns, and what it came from. failed is True when time_ns is the window length."""

    time_ns: float
    event_ns: float
    end_ns: float
    v_idle: float
    v_final: float
    band: float
    drift: float
    failed: bool
    notes: tuple

    @property
    def window_ns(self) -> float:
        return self.end_ns - self.event_ns

    @property
    def settled_at_ns(self) -> float:
        return self.event_ns + self.time_ns


@dataclasses.dataclass(frozen=True)
class Margin:
    """t_ready - t_settled in ns, with t_ready and any notes."""

    margin_ns: float
    ready_ns: float
    notes: tuple


def _number(text: str, path: Path, line: int) -> float:
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line}: '{text}' is not a number") from None


def load(path) -> Waveforms:
    """Read a wrdata file (header of names, time first, in seconds) into time in ns and named columns.

    Refuses a missing or empty file, a file without a header or without data rows, ragged rows, a repeated time
    column (ngspice wrote without wr_singlescale), NaN or inf in any column, and time that does not increase.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = path.read_text(errors="replace").splitlines()
    numbered = [(at, line.split()) for at, line in enumerate(lines, 1) if line.strip()]
    while numbered and numbered[0][1][0].startswith("#"):
        numbered.pop(0)
    if not numbered:
        raise MeasureError(f"{path} is empty")
    header_line, names = numbered[0]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: no header line of names (ngspice writes one with set wr_vecnames)")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}:{header_line}: the first column is '{names[0]}', not time (a transient's wrdata)")
    if any(name.lower() == "time" for name in names[1:]):
        raise MeasureError(f"{path}:{header_line}: time repeats in the header: write with set wr_singlescale")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}:{header_line}: columns repeat: {', '.join(repeated)}")
    rows = numbered[1:]
    if not rows:
        raise MeasureError(f"{path} has a header but no data rows")
    table = np.empty((len(rows), len(names)))
    for row, (at, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{at}: {len(fields)} fields where the header names {len(names)}")
        table[row] = [_number(field, path, at) for field in fields]
    for column, name in enumerate(names):
        bad = np.flatnonzero(~np.isfinite(table[:, column]))
        if bad.size:
            row = bad[0]
            raise MeasureError(f"{path}:{rows[row][0]}: column '{name}' holds {table[row, column]} "
                               f"({bad.size} such values in all)")
    time_ns = table[:, 0] * 1e9
    steps = np.diff(time_ns)
    if steps.size and not np.all(steps > 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"{path}:{rows[row][0]}: time does not increase ({table[row - 1, 0]:.9e} s, then "
                           f"{table[row, 0]:.9e} s)")
    if time_ns.size < 2:
        raise MeasureError(f"{path} has a single data row")
    return Waveforms(path, time_ns, {name: table[:, column] for column, name in enumerate(names) if column})


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def _within(t: np.ndarray, what: str, start: float, stop: float) -> None:
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"{what} {start:g} to {stop:g} ns is not a span inside the data, "
                           f"{t[0]:g} to {t[-1]:g} ns")


def piece(t: np.ndarray, v: np.ndarray, start: float, stop: float) -> tuple:
    """The waveform from start to stop: the samples strictly inside, with interpolated end points."""
    inside = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, v)
    return (np.concatenate(([start], t[inside], [stop])), np.concatenate((ends[:1], v[inside], ends[1:])))


def span_mean(t: np.ndarray, v: np.ndarray, start: float, stop: float) -> float:
    """Time-weighted mean of v over [start, stop], the waveform taken as straight between samples."""
    _within(t, "the span", start, stop)
    times, values = piece(t, v, start, stop)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times of every crossing of level, interpolated between samples: from below to at-or-above when rising,
    from at-or-above to below when not."""
    above = v >= level
    at = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    return t[at] + (level - v[at]) * (t[at + 1] - t[at]) / (v[at + 1] - v[at])


def rising_crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, before: float = math.inf):
    """Time of the first crossing of level from below, at or after 'after' and before 'before', or None."""
    later = crossings(t, v, level)
    later = later[later >= after]
    return float(later[0]) if len(later) and later[0] < before else None


def run_post(name: str, body) -> None:
    """Runs a bench's post script body; bad input prints a message and exits with 2, with no figure."""
    try:
        body()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(2)


def default_level(v: np.ndarray, name: str) -> float:
    """Half the column's maximum, the default level of an event or ready crossing."""
    top = float(np.max(v))
    if top <= 0:
        raise MeasureError(f"'{name}' never rises above 0 V, so it has no default level (half its maximum)")
    return top / 2


def find_event(t: np.ndarray, v: np.ndarray, after: float, level: float | None = None, name: str = "event") -> float:
    """The first rising crossing of v through level (default half its maximum) after 'after' ns."""
    if not (t[0] <= after < t[-1]):
        raise MeasureError(f"the event is looked for after {after:g} ns, outside the data, {t[0]:g} to {t[-1]:g} ns")
    level = default_level(v, name) if level is None else level
    found = rising_crossing(t, v, level, after)
    if found is None:
        raise MeasureError(f"'{name}' has no rising crossing through {level:g} V after {after:g} ns")
    return found


def settle(t: np.ndarray, v: np.ndarray, event: float, idle: tuple, end: float | None = None,
           min_window: float = MIN_WINDOW_NS, min_step: float = MIN_STEP_V) -> Settling:
    """Settling of v to 0.1% after the event (ns), with V_idle from the span idle = (start, stop) before it, or
    idle = a level in volts where the run has no idle span before the event (its caller says where it came from).

    The window runs from the event to end (default: the end of the data). Raises MeasureError on a window shorter
    than min_window, an idle span outside the data or after the event, or an event outside the data; returns the
    window length, failed and a note for a waveform outside the band or drifting in its final span, or whose step is
    below min_step.
    """
    end = float(t[-1]) if end is None else float(end)
    if min_window < 2 * FINAL_NS:
        raise MeasureError(f"the minimum window, {min_window:g} ns, is shorter than two final spans of {FINAL_NS:g} ns")
    if not (t[0] <= event < t[-1]):
        raise MeasureError(f"the event at {event:g} ns is outside the data, {t[0]:g} to {t[-1]:g} ns")
    if not (event < end <= t[-1]):
        raise MeasureError(f"the window's end at {end:g} ns is not between the event at {event:g} ns and the end of "
                           f"the data at {t[-1]:g} ns")
    if isinstance(idle, (int, float)):
        v_given = float(idle)  # an idle level known from elsewhere in the run (a bench with no idle span before)
        if not math.isfinite(v_given):
            raise MeasureError(f"the idle level {idle!r} is not a finite number")
    else:
        v_given = None
        start, stop = idle
        _within(t, "the idle span", start, stop)
        if stop > event:
            raise MeasureError(f"the idle span {start:g} to {stop:g} ns ends after the event at {event:g} ns")
    window = end - event
    if window < min_window:
        raise MeasureError(f"the window after the event at {event:g} ns is {window:g} ns, shorter than "
                           f"{min_window:g} ns")

    v_idle = span_mean(t, v, start, stop) if v_given is None else v_given
    v_final = span_mean(t, v, end - FINAL_NS, end)
    v_before = span_mean(t, v, end - 2 * FINAL_NS, end - FINAL_NS)
    step = v_final - v_idle
    band = BAND_FRACTION * abs(step)
    drift = abs(v_final - v_before)
    times, values = piece(t, v, event, end)
    error = values - v_final
    outside = np.abs(error) > band

    def result(time_ns, failed, *notes):
        return Settling(float(time_ns), float(event), end, v_idle, v_final, band, drift, failed, notes)

    if abs(step) < min_step:
        return result(window, True, f"no step: V_final - V_idle is {step * 1e3:.3f} mV, below the minimum "
                                    f"{min_step * 1e3:g} mV")
    notes = []
    final = times >= end - FINAL_NS
    if np.any(outside & final):
        worst = float(np.max(np.abs(error[final])))
        notes.append(f"still outside the band in the final {FINAL_NS:g} ns (up to {worst / band:.2f} bands "
                     f"from V_final; band {band * 1e3:.3f} mV)")
    if drift > DRIFT_FRACTION * band:
        notes.append(f"still drifting: the mean of the final {FINAL_NS:g} ns and of the {FINAL_NS:g} ns before "
                     f"differ by {drift / band:.2f} bands (more than {DRIFT_FRACTION:g})")
    if notes:
        return result(window, True, *notes)
    exit_time = last_exit(times, error, band)
    if exit_time is None:
        return result(0.0, False, "inside the band already at the event")
    return result(exit_time - event, False)


def last_exit(times: np.ndarray, error: np.ndarray, band: float):
    """Time of the last exit of error from [-band, band], interpolated on the straight line between the last
    sample outside and the one after it; None when no sample is outside. The caller makes sure that the last
    sample is inside (an error still outside at the end has no exit)."""
    outside = np.abs(error) > band
    if not np.any(outside):
        return None
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= len(times):
        raise MeasureError(f"the waveform is still outside the band of {band:g} at its last sample")
    edge = math.copysign(band, error[last])
    return float(times[last] + (edge - error[last]) * (times[last + 1] - times[last]) / (error[last + 1] - error[last]))


@dataclasses.dataclass(frozen=True)
class Excursion:
    """How far a waveform strays from a reference level over a span: largest |v - reference| (V), and the time from
    the span's start to its last exit from the band (0 when never outside; the span's length, with still_out, when
    it is outside at the span's end)."""

    largest: float
    out_ns: float
    still_out: bool


def excursion(t: np.ndarray, v: np.ndarray, reference: float, band: float, start: float, stop: float) -> Excursion:
    """v against reference +- band over [start, stop] (ns), the waveform taken as straight between samples."""
    if not band > 0:
        raise MeasureError(f"the band must be positive, not {band:g}")
    _within(t, "the span", start, stop)
    times, values = piece(t, v, start, stop)
    error = values - reference
    largest = float(np.max(np.abs(error)))
    if abs(error[-1]) > band:
        return Excursion(largest, stop - start, True)
    exit_time = last_exit(times, error, band)
    return Excursion(largest, 0.0 if exit_time is None else exit_time - start, False)


def ready_margin(t: np.ndarray, ready: np.ndarray, settling: Settling, level: float | None = None,
                 name: str = "ready") -> Margin:
    """t_ready - t_settled: t_ready is ready's first rising crossing after the event, within the window.

    Ready already high at the event counts as ready at the event (a negative margin, with a note). Ready that never
    rises within the window raises MeasureError: there is no margin to give.
    """
    level = default_level(ready, name) if level is None else level
    notes = []
    if np.interp(settling.event_ns, t, ready) >= level:
        t_ready = settling.event_ns
        notes.append(f"'{name}' is already high at the event")
    else:
        t_ready = rising_crossing(t, ready, level, settling.event_ns, settling.end_ns)
        if t_ready is None:
            raise MeasureError(f"'{name}' never rises through {level:g} V between the event at "
                               f"{settling.event_ns:g} ns and {settling.end_ns:g} ns")
    if settling.failed:
        notes.append("taken from a settling that failed, at the window's end")
    return Margin(t_ready - settling.settled_at_ns, t_ready, tuple(notes))



def wake_event(name: str, t: np.ndarray, out: np.ndarray, ready: np.ndarray, event: float, idle: tuple,
               end: float) -> tuple:
    """Settles one wake-up of a bench with several (from its event to end, against idle) and gives ready's margin;
    prints the notes of both, then wake_NAME and margin_NAME. Returns (settling, margin)."""
    s = settle(t, out, event, idle, end=end)
    m = ready_margin(t, ready, s)
    for note in s.notes + m.notes:
        print(f"note: {name}: {note}")
    print(f"wake_{name} = {s.time_ns:.2f}")
    print(f"margin_{name} = {m.margin_ns:.2f}")
    return s, m

def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="python3 -m reetia.measure",
                                     description="0.1% settling of an ngspice wrdata waveform (times in ns).")
    parser.add_argument("file", metavar="FILE", help="wrdata file; a relative one is looked for in $SIGNOFF_DIR")
    parser.add_argument("--signal", required=True, help="the settling column, e.g. 'v(out)'")
    event = parser.add_mutually_exclusive_group(required=True)
    event.add_argument("--event-time", type=float, metavar="NS", help="the event's time")
    event.add_argument("--event-signal", metavar="NAME", help="column whose first rising crossing is the event")
    parser.add_argument("--event-after", type=float, metavar="NS", help="look for the event's crossing after this")
    parser.add_argument("--event-level", type=float, metavar="V", help="event crossing level (default: half max)")
    parser.add_argument("--idle-from", type=float, required=True, metavar="NS", help="start of the idle span")
    parser.add_argument("--idle-to", type=float, required=True, metavar="NS", help="end of the idle span")
    parser.add_argument("--name", required=True, help="figure name for the settling time, e.g. wake_ns")
    parser.add_argument("--ready-signal", metavar="NAME", help="column whose first rising crossing gives the margin")
    parser.add_argument("--margin-name", help="figure name for t_ready - t_settled, e.g. ready_margin_ns")
    parser.add_argument("--ready-level", type=float, metavar="V", help="ready crossing level (default: half max)")
    parser.add_argument("--min-window", type=float, default=MIN_WINDOW_NS, metavar="NS",
                        help=f"shortest window after the event (default {MIN_WINDOW_NS:g})")
    parser.add_argument("--min-step", type=float, default=MIN_STEP_V, metavar="V",
                        help=f"smaller |V_final - V_idle| is no step (default {MIN_STEP_V:g})")
    return parser


def measure(args: argparse.Namespace) -> list:
    """The lines to print for parsed command-line arguments; MeasureError on bad input."""
    for option in ("event_after", "event_level", "ready_level", "idle_from", "idle_to", "event_time", "min_window",
                   "min_step"):
        value = getattr(args, option)
        if value is not None and not math.isfinite(value):
            raise MeasureError(f"--{option.replace('_', '-')} is {value}")
    if args.event_signal is not None and args.event_after is None:
        raise MeasureError("--event-signal needs --event-after")
    if args.event_signal is None and (args.event_after is not None or args.event_level is not None):
        raise MeasureError("--event-after and --event-level go with --event-signal")
    if (args.ready_signal is None) != (args.margin_name is None):
        raise MeasureError("--ready-signal and --margin-name go together")
    if args.ready_signal is None and args.ready_level is not None:
        raise MeasureError("--ready-level goes with --ready-signal")
    for name in filter(None, (args.name, args.margin_name)):
        if not FIGURE_NAME.fullmatch(name):
            raise MeasureError(f"'{name}' is not a figure name (letters, digits and _, not first a digit)")
    if args.min_step < 0:
        raise MeasureError(f"--min-step is negative ({args.min_step:g})")

    path = Path(args.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    data = load(path)
    t = data.time_ns
    signal = data.column(args.signal)
    ready = data.column(args.ready_signal) if args.ready_signal else None
    if args.event_signal is not None:
        event = find_event(t, data.column(args.event_signal), args.event_after, args.event_level, args.event_signal)
    else:
        event = args.event_time
    settling = settle(t, signal, event, (args.idle_from, args.idle_to), min_window=args.min_window,
                      min_step=args.min_step)
    lines = [f"{args.name} = {settling.time_ns:.2f}"]
    notes = [f"note: {args.name}: {note}" for note in settling.notes]
    if ready is not None:
        margin = ready_margin(t, ready, settling, args.ready_level, args.ready_signal)
        lines.append(f"{args.margin_name} = {margin.margin_ns:.2f}")
        notes += [f"note: {args.margin_name}: {note}" for note in margin.notes]
    return lines + notes


def main(argv=None) -> int:
    args = _parser().parse_args(argv)
    try:
        lines = measure(args)
    except MeasureError as error:
        print(f"reetia.measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

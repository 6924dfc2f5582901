"""Post script of the hold bench: the wake-up from Cc's X plate parked off X's awake level.

Figures (times in ns from en's rise):
- hold_offset_mv: |P1 - X's awake level| as bias_en rises, the smaller of the runs lo and hi (the offset that the
  bias phase's re-park had to absorb; X's awake level is the mean of v(x) over 500 to 600 ns of the awake run).
- hold_wake_ns, hold_ready_margin_ns: the project's 0.1% settling of out after en, with the idle level of the awake
  run (out's mean over 500 to 600 ns), and ready's rise less the settled time; the worse of the two runs.
"""
import os
from pathlib import Path

from reetia import measure

AWAKE = (500.0, 600.0)
RUNS = ("lo", "hi")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    a = measure.load(folder / "hold_awake.txt")
    x_awake = measure.span_mean(a.time_ns, a.column("v(xdut.xana.xopen.xcol.xcore.x)"), *AWAKE)
    out_idle = measure.span_mean(a.time_ns, a.column("v(out)"), *AWAKE)
    offsets, wakes, margins = [], [], []
    for run in RUNS:
        w = measure.load(folder / f"hold_{run}.txt")
        t = w.time_ns
        event = measure.find_event(t, w.column("v(en)"), float(t[0]), name="v(en)")
        t_bias = measure.find_event(t, w.column("v(xdut.bias_en)"), event, name="v(xdut.bias_en)")
        p1 = float(measure.piece(t, w.column("v(xdut.xana.xopen.xcol.xcore.p1)"), t_bias - 0.5, t_bias)[1][-1])
        s = measure.settle(t, w.column("v(out)"), event, out_idle)
        m = measure.ready_margin(t, w.column("v(ready)"), s)
        for note in s.notes + m.notes:
            print(f"note: {run}: {note}")
        offset = 1e3 * (p1 - x_awake)
        print(f"hold_{run}_offset_mv = {offset:.2f}")
        print(f"hold_{run}_wake_ns = {s.time_ns:.2f}")
        offsets.append(abs(offset))
        wakes.append(s.time_ns)
        margins.append(m.margin_ns)
    print(f"hold_offset_mv = {min(offsets):.2f}")
    print(f"hold_wake_ns = {max(wakes):.2f}")
    print(f"hold_ready_margin_ns = {min(margins):.2f}")


if __name__ == "__main__":
    measure.run_post("post_hold", main)

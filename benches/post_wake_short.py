"""Post script of the wake_short bench

Figures: wake_ns and ready_margin_ns, the project's 0.1% settling of out after en in the wake run, with the idle
level of the awake run (out's mean over 300 to 400 ns), and ready's rise less the settled time.
"""
import os
from pathlib import Path

from reetia import measure

IDLE = (300.0, 400.0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    awake = measure.load(folder / "wake_awake.txt")
    idle = measure.span_mean(awake.time_ns, awake.column("v(out)"), *IDLE)
    w = measure.load(folder / "wake_short.txt")
    t = w.time_ns
    event = measure.find_event(t, w.column("v(en)"), float(t[0]), name="v(en)")
    s = measure.settle(t, w.column("v(out)"), event, idle)
    m = measure.ready_margin(t, w.column("v(ready)"), s)
    for note in s.notes + m.notes:
        print(f"note: {note}")
    print(f"wake_ns = {s.time_ns:.2f}")
    print(f"ready_margin_ns = {m.margin_ns:.2f}")


if __name__ == "__main__":
    measure.run_post("post_wake_short", main)

"""Post script of the range_change bench: the wake on the 40 kohm range after a change in power-down, and back.

Each wake is settled by the project's measurement (reetia.measure) from en's rise to en's next fall, against the
idle level of its own range (the deck's schedule). Prints wake_40k, margin_40k, wake_back, margin_back (ns),
worst_wake_ns and worst_ready_margin_ns.
"""
import os
from pathlib import Path

from reetia import measure

FILE = "range_change.txt"
# (name, en's rise, en's fall, the idle span of its range): the deck's schedule
WAKES = (("40k", 1306.0, 2256.0, (900.0, 1000.0)), ("back", 2556.0, 3506.0, (300.0, 400.0)))


def main():
    w = measure.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE)
    t, out, ready = w.time_ns, w.column("v(out)"), w.column("v(ready)")
    wakes, margins = [], []
    for name, rise, fall, idle in WAKES:
        # take en's rise from the waveform, near the schedule's
        event = measure.find_event(t, w.column("v(en)"), after=rise - 5.0, name="en")
        s, m = measure.wake_event(name, t, out, ready, event, idle, fall)
        wakes.append(s.time_ns)
        margins.append(m.margin_ns)
    print(f"worst_wake_ns = {max(wakes):.2f}")
    print(f"worst_ready_margin_ns = {min(margins):.2f}")


if __name__ == "__main__":
    measure.run_post("post_range_change", main)

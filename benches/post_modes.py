"""Post script of the modes bench: the worst wake-up and ready margin over its events.

Events are found in the waveforms themselves: every rising edge of en after which en stays high for at least the
shortest settling window (800 ns), and every rising edge of rst_n after the first (a reset in mid-read, en high).
Each is settled by the project's measurement (reetia.measure) in the window that ends where en next falls, with the
idle level of the first awake span (300 to 400 ns). Prints one wake figure an event, then worst_wake_ns,
worst_ready_margin_ns, and in part 3 (the deck's parameter part, $SIGNOFF_PART) late_step_margin_ns: ready's margin
on the read whose column steps 30 ns after en.
"""
import math
import os
import re
from pathlib import Path

from reetia import measure

IDLE = (300.0, 400.0)
FILE = "modes.txt"
PARTS = (1, 2, 3)
# the part that holds the read whose column steps 30 ns after en, and that en's rise (the deck's schedule)
LATE_STEP_PART = 3
LATE_STEP_EN_NS = 4596.0


def main():
    given = os.environ.get("SIGNOFF_PART", "")
    part = next((p for p in PARTS if given and re.fullmatch(r"\d+(\.0*)?", given) and float(given) == p), None)
    if part is None:
        raise measure.MeasureError(f"SIGNOFF_PART is '{given}', not one of the deck's parts {PARTS}")
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE
    w = measure.load(path)
    t = w.time_ns
    en, rst, out, ready = (w.column(n) for n in ("v(en)", "v(rst_n)", "v(out)", "v(ready)"))
    level = measure.default_level(en, "v(en)")
    rises = measure.crossings(t, en, level, rising=True)
    falls = measure.crossings(t, en, level, rising=False)

    def window_end(rise):
        # an event's window ends where en next falls, or at the end of the data
        later = falls[falls > rise]
        return float(later[0]) if len(later) else float(t[-1])

    events = []
    for r in rises:
        end = window_end(r)
        if end - r >= measure.MIN_WINDOW_NS and r > IDLE[1]:
            events.append((f"en_{r:.0f}", r, end))
    rst_rises = [r for r in measure.crossings(t, rst, measure.default_level(rst, "v(rst_n)")) if r > 200.0]
    for r in rst_rises:
        end = window_end(r)
        # the en burst that held this reset is cut there: keep only the measurement from the reset's rise
        events = [e for e in events if not (e[1] < r < e[2])]
        events.append((f"rst_{r:.0f}", r, end))
    if not events:
        raise measure.MeasureError("modes: no event found")
    worst_wake, worst_margin = -math.inf, math.inf
    late_margin = None
    for name, event, end in sorted(events, key=lambda e: e[1]):
        s, m = measure.wake_event(name, t, out, ready, event, IDLE, end)
        worst_wake = max(worst_wake, s.time_ns)
        worst_margin = min(worst_margin, m.margin_ns)
        if part == LATE_STEP_PART and abs(event - LATE_STEP_EN_NS) < 2.0:
            late_margin = m.margin_ns
    if part == LATE_STEP_PART and late_margin is None:
        raise measure.MeasureError(f"modes: no event at the late step's en ({LATE_STEP_EN_NS:g} ns)")
    print(f"events = {len(events)}")
    print(f"worst_wake_ns = {worst_wake:.2f}")
    print(f"worst_ready_margin_ns = {worst_margin:.2f}")
    if late_margin is not None:
        print(f"late_step_margin_ns = {late_margin:.2f}")


if __name__ == "__main__":
    measure.run_post("post_modes", main)

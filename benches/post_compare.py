"""Post script of the comparison bench: the wake-up with and without the hold block.

Figures (ns from en's rise in the wake run, found in the waveform; the project's 0.1% settling, idle level the mean of
the awake run's 300 to 400 ns, V_final the mean of the window's last 100 ns):
- wake_hold_ns: reetia's out (the hold block; the wake bench's circuit and figure, in this run);
- wake_plain_ns: reetia_plain's out2 (the usual power-down). A wake-up that has not settled by the window's end gets
  the window's length and a note, so the ratio is then a lower bound;
- wake_ratio: wake_plain_ns / wake_hold_ns.
"""
import os
from pathlib import Path

from reetia import measure

FILE = "compare.txt"
AWAKE_FILE = "compare_awake.txt"
IDLE = (300.0, 400.0)


def settlings(folder: Path) -> tuple:
    """The wake-ups of out (with the hold block) and out2 (the usual power-down), and the wake run's waveforms."""
    awake = measure.load(folder / AWAKE_FILE)
    w = measure.load(folder / FILE)
    t = w.time_ns
    event = measure.find_event(t, w.column("v(en)"), float(t[0]), name="v(en)")
    found = [measure.settle(t, w.column(out), event, measure.span_mean(awake.time_ns, awake.column(out), *IDLE))
             for out in ("v(out)", "v(out2)")]
    return (*found, w)


def main():
    hold, plain, _ = settlings(Path(os.environ.get("SIGNOFF_DIR", ".")))
    for note in hold.notes:
        print(f"note: with the hold block: {note}")
    for note in plain.notes:
        print(f"note: with the usual power-down: {note}")
    print(f"wake_hold_ns = {hold.time_ns:.2f}")
    print(f"wake_plain_ns = {plain.time_ns:.2f}")
    print(f"wake_ratio = {plain.time_ns / hold.time_ns:.2f}")


if __name__ == "__main__":
    measure.run_post("post_compare", main)

"""Post script of the powerup bench: the first wake-up after power-up, and how long vbp takes to settle.

The run has no awake idle span before its first en, so the idle level of the band is taken after the read, from
the last 100 ns of the span where the column is off and en still high (4306 to 4406 ns). The window of the wake-up
runs from en's rise to the column's turn-off at 3906 ns. vbp_settle_ns is the time, counted from the start of the
run, of vbp's last exit from 1 mV about its mean over 2900 to 3000 ns (just before rst_n rises), interpolated by
reetia.measure's last_exit; vbp still farther than that at 3000 ns gives 3000, which fails the row.
"""
import os
from pathlib import Path

from reetia import measure

FILE = "powerup.txt"
COLUMN_OFF_NS = 3906.0
IDLE_SPAN = (4306.0, 4406.0)
VBP_REF = (2900.0, 3000.0)
VBP_TOL_V = 1e-3


def main():
    w = measure.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE)
    t = w.time_ns
    out, en, ready, vbp = (w.column(n) for n in ("v(out)", "v(en)", "v(ready)", "v(xdut.xana.xopen.vbp)"))
    event = measure.find_event(t, en, after=2000.0, name="v(en)")
    v_idle = measure.span_mean(t, out, *IDLE_SPAN)
    s = measure.settle(t, out, event, v_idle, end=COLUMN_OFF_NS)
    m = measure.ready_margin(t, ready, s)
    for note in s.notes + m.notes:
        print(f"note: {note}")
    vref = measure.span_mean(t, vbp, *VBP_REF)
    times, values = measure.piece(t, vbp, float(t[0]), VBP_REF[1])
    error = values - vref
    if abs(error[-1]) > VBP_TOL_V:  # still farther than 1 mV when rst_n rises
        vbp_settle = VBP_REF[1]
    else:
        exit_time = measure.last_exit(times, error, VBP_TOL_V)
        vbp_settle = 0.0 if exit_time is None else exit_time
    print(f"wake_ns = {s.time_ns:.2f}")
    print(f"ready_margin_ns = {m.margin_ns:.2f}")
    print(f"vbp_settle_ns = {vbp_settle:.2f}")


if __name__ == "__main__":
    measure.run_post("post_powerup", main)

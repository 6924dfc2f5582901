"""Post script of the powerup bench: the first wake-up after power-up, and how long vbp takes to settle.

The runs have no awake idle span before their first en, so the idle level of the band is taken after the read, from
the last 100 ns of the span where the column is off and en still high (7306 to 7406 ns). The window of the wake-up
runs from en's rise to the column's turn-off at 6906 ns. vbp_settle_ns is the time, counted from the start of the
run, of vbp's last exit before rst_n rises from 1 mV about its level at the end of the run (its mean over the last
100 ns, 1.5 us into the power-down that en's fall at 7406 ns starts: the state vbp had before rst_n rose), interpolated
by reetia.measure's last_exit; vbp still farther than that when rst_n rises gives the time of rst_n's rise, 6000 ns.
"""
import os
from pathlib import Path

from reetia import measure

RUNS = ("nom", "late")
COLUMN_OFF_NS = 6906.0
IDLE_SPAN = (7306.0, 7406.0)
FINAL_SPAN = (8806.0, 8906.0)
RST_NS = 6000.0
VBP_TOL_V = 1e-3


def one(name):
    w = measure.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"powerup_{name}.txt")
    t = w.time_ns
    out, en, ready, vbp = (w.column(n) for n in ("v(out)", "v(en)", "v(ready)", "v(xdut.xana.xopen.vbp)"))
    event = measure.find_event(t, en, after=RST_NS - 1000.0, name="v(en)")
    v_idle = measure.span_mean(t, out, *IDLE_SPAN)
    s = measure.settle(t, out, event, v_idle, end=COLUMN_OFF_NS)
    m = measure.ready_margin(t, ready, s)
    for note in s.notes + m.notes:
        print(f"note: {name}: {note}")
    vref = measure.span_mean(t, vbp, *FINAL_SPAN)
    times, values = measure.piece(t, vbp, float(t[0]), RST_NS)
    error = values - vref
    if abs(error[-1]) > VBP_TOL_V:  # still farther than 1 mV when rst_n rises
        vbp_settle = RST_NS
    else:
        exit_time = measure.last_exit(times, error, VBP_TOL_V)
        vbp_settle = 0.0 if exit_time is None else exit_time
    print(f"{name}_wake_ns = {s.time_ns:.2f}")
    print(f"{name}_vbp_settle_ns = {vbp_settle:.2f}")
    return s.time_ns, m.margin_ns, vbp_settle


def main():
    results = [one(name) for name in RUNS]
    print(f"wake_ns = {max(r[0] for r in results):.2f}")
    print(f"ready_margin_ns = {min(r[1] for r in results):.2f}")
    print(f"vbp_settle_ns = {max(r[2] for r in results):.2f}")


if __name__ == "__main__":
    measure.run_post("post_powerup", main)

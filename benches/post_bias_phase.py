"""Post script of the bias_phase bench

Figures: out_pre_mv, the amplifier's output q less vcm's 0.4 V 0.5 ns before cc_en rises (where Cc's out plate
meets it at its release), and out_pre_pin_mv, the same of the pin out; as the wake bench gives them.
"""
import os
from pathlib import Path

from benches.post_wake import before_release_mv
from reetia import measure

FILE = "bias_phase.txt"


def main():
    w = measure.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE)
    t = w.time_ns
    event = measure.find_event(t, w.column("v(en)"), 0.0, name="v(en)")
    t_cc = measure.find_event(t, w.column("v(xdut.cc_en)"), event, name="v(xdut.cc_en)")
    out_pre, out_pre_pin = before_release_mv(t, t_cc, w.column("v(xdut.xana.q)"), w.column("v(out)"))
    print(f"out_pre_mv = {out_pre:.2f}")
    print(f"out_pre_pin_mv = {out_pre_pin:.2f}")


if __name__ == "__main__":
    measure.run_post("post_bias_phase", main)

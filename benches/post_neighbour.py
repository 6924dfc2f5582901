"""Post script of the neighbour bench

Figures (events found in the waveform: the neighbour's en1 falls, then rises again):
- reader_entry_pct, reader_wake_pct: the reader's largest distance from its reading level (its mean over the 100 ns
  before the neighbour's entry) from the neighbour's entry to its wake, and from its wake to the end, in % of the
  reader's step from its idle level (306 to 406 ns); its 0.1% band is 0.1.
- reader_entry_out_ns, reader_wake_out_ns: from the event to the reader's last exit from that band.
- vcm_entry_mv, vcm_wake_mv, vbp_entry_mv, vbp_wake_mv, vpc_entry_mv, vpc_wake_mv: the shared lines' largest
  excursion from their level over the 100 ns before the entry, over the same spans.
- qvcm_entry_pc, qvcm_wake_pc: the charge that the vcm source gives (+) or takes over each span.
- seq_slip0_ns, seq_slip1_ns: each column's bias_en, cc_en and ready against the clock edges that sampled its own en
  (reetia.sequence), from reset's release; failed pairing gives the data's length.
"""
import os
from pathlib import Path

import numpy as np

from benches.post_wake import charge_pc
from reetia import measure, sequence

FILE = "neighbour.txt"
IDLE = (306.0, 406.0)
RESET_NS = 96.0
REFERENCE_NS = 100.0


def main():
    w = measure.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE)
    t = w.time_ns
    reader, en1 = w.column("v(out0)"), w.column("v(en1)")
    level = measure.default_level(w.column("v(clk)"), "v(clk)")

    # neighbour's events
    falls = measure.crossings(t, en1, level, rising=False)
    falls = falls[falls > IDLE[1]]
    if not len(falls):
        raise measure.MeasureError("the neighbour's en1 never falls after the reader's step")
    entry = float(falls[0])
    wake = measure.find_event(t, en1, entry, level, name="v(en1)")
    reference = (entry - REFERENCE_NS, entry)
    spans = {"entry": (entry, wake), "wake": (wake, float(t[-1]))}

    # reader against its band
    v_read = measure.span_mean(t, reader, *reference)
    step = abs(v_read - measure.span_mean(t, reader, *IDLE))
    if step < measure.MIN_STEP_V:
        raise measure.MeasureError(f"the reader's step is {1e3 * step:.2f} mV, no read")
    band = measure.BAND_FRACTION * step
    for name, span in spans.items():
        e = measure.excursion(t, reader, v_read, band, *span)
        if e.still_out:
            print(f"note: the reader is still out of its band at the end of the {name} span")
        print(f"reader_{name}_pct = {100.0 * e.largest / step:.4f}")
        print(f"reader_{name}_out_ns = {e.out_ns:.2f}")

    # shared lines
    for line, node in (("vcm", "v(vcm)"), ("vbp", "v(xdut.vbp)"), ("vpc", "v(vpc)")):
        v = w.column(node)
        rest = measure.span_mean(t, v, *reference)
        for name, (start, stop) in spans.items():
            values = measure.piece(t, v, start, stop)[1]
            print(f"{line}_{name}_mv = {1e3 * float(np.max(np.abs(values - rest))):.3f}")
    ivcm = w.column("i(vmcm)")
    for name, span in spans.items():
        print(f"qvcm_{name}_pc = {charge_pc(t, ivcm, *span):.4f}")

    # each column's sequencer
    clk = w.column("v(clk)")
    for k in (0, 1):
        outputs = {name: w.column(f"v(xdut.{name}{k})") for name in ("bias_en", "cc_en")}
        outputs["ready"] = w.column(f"v(ready{k})")
        s = sequence.slip(t, clk, w.column(f"v(en{k})"), outputs, level, RESET_NS)
        for note in s.notes:
            print(f"note: column {k}: {note}")
        print(f"seq_slip{k}_ns = {s.slip_ns:.3f}")


if __name__ == "__main__":
    measure.run_post("post_neighbour", main)

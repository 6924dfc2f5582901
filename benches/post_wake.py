"""Post script of the wake bench: the wake-up, and how the sources' line and the bias phase behave in it.

Figures (times in ns from the named edge; the event is en's rise after 3500 ns, found in the waveform):
- wake_ns, ready_margin_ns: the project's 0.1% settling of out after en, idle level from 300 to 400 ns, and ready's
  rise less the settled time (as `python3 -m reetia.measure` gives them).
- out_err_pct: out's largest distance from V_final from 100 ns after en to the window's end, in % of the step
  |V_final - V_idle| (design review R12: what is left of the wake-up's recovery after 100 ns; the band is 0.1%).
- out_pre_mv: the amplifier's output q (reetia_analog's node between the core and the network's loop switches)
  less the 0.4 V of the vcm source, 0.5 ns before cc_en rises: where Cc's out plate meets it at its release, the end
  of the bias phase (R13). out_pre_pin_mv: the same of the pin out, behind the load switch.
- qvcm_entry_pc, qvcm_wake_pc: the charge that vcm delivers (+) or takes (-) at power-down entry (en's fall at
  806 ns to 200 ns later) and over the wake's bias phase (bias_en's rise to cc_en's); design review R18, R28.
- qvpc_entry_pc, ipk_vpc_entry_ma, qvpc_wake_pc, ipk_vpc_wake_ma: the same for vpc, with its largest current
  either way; the wake's span runs from bias_en's rise to 10 ns after cc_en's (Cc's out plate is released there).
- qvpc_wake_swing_pc: vpc's largest running charge over the wake's span, either way (what its decoupling holds).
- ivpc_bias_ua: vpc's current averaged from bias_en's rise to cc_en's (R9, R13).
- vbs_kick_mv: the sources' line vbs (the gates of the tail, M5 and the cascode bias; design review R12) at its
  farthest from its final level (the mean of the window's last 100 ns) after bias_en rises.
- vbs_settle_ns: from bias_en's rise to vbs's last exit from 3 mV about its final level (the budget of R5).
"""
import os
from pathlib import Path

import numpy as np

from reetia import measure

FILE = "wake.txt"
EVENT_AFTER_NS = 3500.0
IDLE = (300.0, 400.0)
VCM_V = 0.4
RECOVERY_FROM_NS = 100.0
PRE_BEFORE_CC_NS = 0.5
VBS_TOL_V = 3e-3
ENTRY_NS = (806.0, 1006.0)
AFTER_CC_NS = 10.0


def running_pc(t, i, start, stop):
    """The running integral of i (A) from start over start to stop (ns), in pC, by the trapezoid rule."""
    times, values = measure.piece(t, i, start, stop)
    return 1e3 * np.concatenate(([0.0], np.cumsum(np.diff(times) * 0.5 * (values[1:] + values[:-1]))))


def charge_pc(t, i, start, stop):
    """The integral of i (A) over start to stop (ns), in pC."""
    return float(running_pc(t, i, start, stop)[-1])


def swing_pc(t, i, start, stop):
    """The largest |running integral| of i (A) over start to stop (ns), in pC."""
    return float(np.max(np.abs(running_pc(t, i, start, stop))))


def peak_ma(t, i, start, stop):
    """The largest |i| (A) over start to stop (ns), in mA."""
    return 1e3 * float(np.max(np.abs(measure.piece(t, i, start, stop)[1])))


def main():
    w = measure.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE)
    t = w.time_ns
    out, en, ready = w.column("v(out)"), w.column("v(en)"), w.column("v(ready)")
    q = w.column("v(xdut.xana.q)")
    bias_en, cc_en = w.column("v(xdut.bias_en)"), w.column("v(xdut.cc_en)")
    vbs = w.column("v(xdut.xana.xopen.xcol.xcore.vbs)")
    ivcm, ivpc = w.column("i(vmcm)"), w.column("i(vmpc)")

    event = measure.find_event(t, en, EVENT_AFTER_NS, name="v(en)")
    s = measure.settle(t, out, event, IDLE)
    m = measure.ready_margin(t, ready, s)
    t_bias = measure.find_event(t, bias_en, event, name="v(xdut.bias_en)")
    t_cc = measure.find_event(t, cc_en, event, name="v(xdut.cc_en)")
    if not t_bias < t_cc:
        raise measure.MeasureError(f"cc_en rises at {t_cc:g} ns, not after bias_en at {t_bias:g} ns")

    times, values = measure.piece(t, out, event + RECOVERY_FROM_NS, s.end_ns)
    out_err = 100.0 * float(np.max(np.abs(values - s.v_final))) / abs(s.v_final - s.v_idle)
    out_pre = 1e3 * (float(np.interp(t_cc - PRE_BEFORE_CC_NS, t, q)) - VCM_V)
    out_pre_pin = 1e3 * (float(np.interp(t_cc - PRE_BEFORE_CC_NS, t, out)) - VCM_V)
    ivpc_bias = 1e6 * measure.span_mean(t, ivpc, t_bias, t_cc)
    wake_span = (t_bias, t_cc + AFTER_CC_NS)

    vbs_final = measure.span_mean(t, vbs, s.end_ns - measure.FINAL_NS, s.end_ns)
    times, values = measure.piece(t, vbs, t_bias, s.end_ns)
    error = values - vbs_final
    vbs_kick = 1e3 * float(np.max(np.abs(error)))
    if np.any(np.abs(error[times >= s.end_ns - measure.FINAL_NS]) > VBS_TOL_V):
        raise measure.MeasureError("vbs is still farther than 3 mV from its final level in the last 100 ns")
    exit_time = measure.last_exit(times, error, VBS_TOL_V)
    vbs_settle = 0.0 if exit_time is None else exit_time - t_bias

    for note in s.notes + m.notes:
        print(f"note: {note}")
    print(f"wake_ns = {s.time_ns:.2f}")
    print(f"ready_margin_ns = {m.margin_ns:.2f}")
    print(f"out_err_pct = {out_err:.4f}")
    print(f"out_pre_mv = {out_pre:.2f}")
    print(f"out_pre_pin_mv = {out_pre_pin:.2f}")
    print(f"ivpc_bias_ua = {ivpc_bias:.2f}")
    print(f"qvcm_entry_pc = {charge_pc(t, ivcm, *ENTRY_NS):.4f}")
    print(f"qvcm_wake_pc = {charge_pc(t, ivcm, t_bias, t_cc):.4f}")
    print(f"qvpc_entry_pc = {charge_pc(t, ivpc, *ENTRY_NS):.3f}")
    print(f"ipk_vpc_entry_ma = {peak_ma(t, ivpc, *ENTRY_NS):.3f}")
    print(f"qvpc_wake_pc = {charge_pc(t, ivpc, *wake_span):.3f}")
    print(f"ipk_vpc_wake_ma = {peak_ma(t, ivpc, *wake_span):.3f}")
    print(f"qvpc_wake_swing_pc = {swing_pc(t, ivpc, *wake_span):.3f}")
    print(f"vbs_kick_mv = {vbs_kick:.2f}")
    print(f"vbs_settle_ns = {vbs_settle:.2f}")


if __name__ == "__main__":
    measure.run_post("post_wake", main)

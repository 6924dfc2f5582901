"""Command bench of the model (signoff/reetia.toml, bench model): block runs, the model's fit, and the transistors.

At the corner that signoff gives (SIGNOFF_CORNER, _VDD, _TEMP), in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
options, temperature, vdd) and $SIGNOFF_NETLIST (the cells: the drawn blocks' extractions), it
writes and runs its own ngspice decks, one at a time (batch, one thread):

  ol_ac     the openloop bench's circuit (core, bias, park, network with their wire loads, the column and the 1 pF
            load, the loop closed at DC only) at the read point (20 uA): A(s) = -v(out)/v(inn) from 1 Hz to 10 GHz,
            and the input admittance at inn
  ol_slew   the same circuit at idle, the loop held at DC by a slow low-pass, inn ramped 0.3 V down in 5 ns: out
            slews up; the slew rate is out's mean slope from 0.1 to 0.3 V above its idle level (the middle of the
            read step's 0.4 V). A faster edge at inn also empties the pair's common-source node through M1 and
            lifts the slope above I_tail / Cc (a 0.1 ns step gave 114 V/us at typical, the 5 ns ramp 93 V/us,
            I_tail / Cc by hand); the read step moves iin far slower than either
  ol_noise  the same circuit at the read point, .noise at out referred to the input: the OTA's input density
  offset    the offset bench's circuit (awake, column off), no seed: vos = v(iin) - v(vcm), and Rf from the DC currents
  fb_ac     reetia_fb alone: Rf and Cf from its admittance
  step      the transistors: reetia_analog awake (bias_en = cc_en = vdd), vcm and vpc through 100 ohm, the column
            stepping 0 -> 20 uA at 206 ns, as the settle bench's read step, measured with reetia.measure as that bench is

It then fits A(s) = a0 (1 + s/z) / ((1 + s/p1)(1 + 2 zeta s/wn + s^2/wn^2)) to ol_ac (a least-squares fit of log A,
10 Hz to 1 GHz; the pair wn, zeta is the output pole and the Rz pole), takes the input capacitance at inn at 30 MHz
(the loop's crossover, 27 to 34 MHz in the loop bench), fits en^2 (1 + f_c/f) to ol_noise, builds the model (reetia.model) from these block figures alone, solves
its read step and measures it with reetia.measure. It prints the model's parameters, model_settle_ns,
tran_settle_ns and settle_error_pct = 100 |model - tran| / tran, as "name = number" lines, and writes the parameters
to model_params.json in $SIGNOFF_DIR (make burst reads them). A failed simulation, a missing or bad file, or a
failed fit exits non-zero with no figure.
"""

from __future__ import annotations

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from reetia import measure
from reetia import model

ROOT = Path(__file__).resolve().parent.parent
I_READ = 20e-6          # the column's read current
R_COL = 200e3           # the column's resistance (the benches')
C_COL = 1e-12           # the column's capacitance
STEP_AT_NS = 206.0      # the transistor step's event
IDLE_NS = (100.0, 200.0)
CIN_AT_HZ = 30e6
FIT_BAND_HZ = (10.0, 1e9)     # to where the loop gain is some 40 dB under 0 dB
NOISE_WHITE_HZ = (1e6, 1e7)     # the white density: the mean of en^2 over this decade
NOISE_1F_HZ = 1e3               # the 1/f corner from en^2 here: f_c = f (en^2 / white^2 - 1)
TIMEOUT_S = 1800


class BenchError(Exception):
    """A simulation, a file or a fit that can't give a figure."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set (run through signoff)")
    return value


def circuit_above():
    """spice/reetia_analog.spice without its .include lines: the levels above the cells, whose cells come from
    $SIGNOFF_NETLIST (the extracted core, the others' netlists)."""
    text = (ROOT / "spice/reetia_analog.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def wire_cap(name):
    """A wire load of reetia_analog.spice in farads (its line `NAME node vss VALUEf`)."""
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+([\d.]+)f\s*$", (ROOT / "spice/reetia_analog.spice").read_text(), re.M)
    if not m:
        raise BenchError(f"no wire load {name} in spice/reetia_analog.spice")
    return float(m.group(1)) * 1e-15


def deck(title, body, control):
    return "\n".join([
        f"reetia model: {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        circuit_above(),
        "vdd vdd 0 {vdd}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
        ""])


# the openloop bench's circuit: the loop closed at DC through LB, driven for AC and steps through CB
OPEN = """vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
ven en 0 {{vdd}}
vrng0 range0 0 0
vrng1 range1 0 0
xdut vdd 0 fbn inn out out pout vcm vpc ibias en en range0 range1 reetia_analog_open
icol fbn 0 {icol}
ccol fbn 0 1p
rcol fbn 0 200k
cl pout 0 1p
lb fbn inn 1e9
cb inn ac 1
vac ac 0 {source}
"""

# the same circuit for a transient (LB and CB stall ngspice's time steps: design note "The model bench's slew run
# stalled at its first step"): inn follows fbn at DC through a 1 s low-pass and a buffer, and ramps 0.3 V down from
# there from 20 to 25 ns
OPEN_STEP = """vcm vcms 0 0.4
rvcm vcms vcm 100
rvpc vcms vpc 100
iref ibias 0 2u
ven en 0 {vdd}
vrng0 range0 0 0
vrng1 range1 0 0
xdut vdd 0 fbn inn out out pout vcm vpc ibias en en range0 range1 reetia_analog_open
ccol fbn 0 1p
rcol fbn 0 200k
cl pout 0 1p
rlp fbn lp 1meg
clp lp 0 1u
elp held 0 lp 0 1
vstep inn held pwl(0 0 20n 0 25n -0.3)
"""

DECKS = {
    "ol_ac": ("open loop, AC at the read point",
              OPEN.format(icol="20u", source="dc 0 ac 1"),
              "ac dec 50 1 10e9\nlet a = -v(out)/v(inn)\nlet yin = -i(vac)/v(inn)\nwrdata ol_ac.txt a yin"),
    "ol_slew": ("open loop, a large step at idle",
                OPEN_STEP,
                "tran 0.01n 120n\nwrdata ol_slew.txt v(out) v(inn)"),
    "ol_noise": ("open loop, input-referred noise at the read point",
                 OPEN.format(icol="20u", source="dc 0 ac 1"),
                 "noise v(out) vac dec 10 100 100e6\nsetplot noise1\nwrdata ol_noise.txt inoise_spectrum"),
    "offset": ("the offset bench's circuit, no seed",
               "vcm vcms 0 0.4\nrvcm vcms vcm 100\nrvpc vcms vpc 100\niref ibias 0 2u\n"
               "vrng0 range0 0 0\nvrng1 range1 0 0\n"
               "xdut vdd 0 iin out vcm vpc ibias vdd vdd range0 range1 reetia_analog\n"
               "ccol iin 0 1p\nrcol iin 0 200k\ncl out 0 1p",
               "op\nprint v(iin) v(vcm) v(out) > offset.txt"),
    "fb_ac": ("reetia_fb alone",
              "vrng0 range0 0 0\nvrng1 range1 0 0\n"
              "xfb vdd 0 n a a range0 range1 cca reetia_fb\nvm n 0 dc 0\nvac a 0 dc 0 ac 1",
              "ac dec 1 1e3 1e6\nlet y = i(vm)/v(a)\nwrdata fb_ac.txt y"),
    "step": ("the transistors' read step, awake",
             "vcm vcms 0 0.4\nrvcm vcms vcm 100\nrvpc vcms vpc 100\niref ibias 0 2u\n"
             f"icol iin 0 pwl(0 0 {STEP_AT_NS:g}n 0 {STEP_AT_NS + 0.1:g}n 20u)\n"
             "ccol iin 0 1p\nrcol iin 0 200k\ncl out 0 1p\n"
             "vrng0 range0 0 0\nvrng1 range1 0 0\n"
             "xdut vdd 0 iin out vcm vpc ibias vdd vdd range0 range1 reetia_analog\n.save v(out)",
             f"tran 0.5n {STEP_AT_NS + 900:g}n\nwrdata step.txt v(out)"),
}

# what voids a run: an error, an aborted analysis, and an operating point that ngspice found only by stepping
# sources or by its transient fallback (a singular matrix that gmin stepping then solves is ngspice's usual path to
# this circuit's operating point, the settle bench's too)
FAILED = re.compile(r"^.*(error|simulation\(s\) aborted|timestep too small|stepping failed|transient op"
                    r"|no such vector|cannot open).*$", re.I | re.M)


def simulate(run_dir: Path, name: str) -> None:
    title, body, control = DECKS[name]
    path = run_dir / f"{name}.sp"
    path.write_text(deck(title, body, control))
    log = run_dir / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran longer than {TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    bad = FAILED.search(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}"
                         f"{', ' + bad.group(0).strip() if bad else ''}); see {log}")


def table(path: Path) -> tuple:
    """A wrdata file: header names and a float table (complex vectors come as two columns of the same name)."""
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"no file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names, rows = lines[0], lines[1:]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: ragged, short or not finite")
    return names, data


def fit_amplifier(f, a):
    """Least squares on log A (nepers and radians alike, every point of the log grid weighed alike) of
    a0 (1 + s/z) / ((1 + s/p1)(1 + 2 zeta s/wn + s^2/wn^2)) over FIT_BAND_HZ; a0, p1, wn, zeta and z positive."""
    keep = (f >= FIT_BAND_HZ[0]) & (f <= FIT_BAND_HZ[1])
    f, a = f[keep], a[keep]
    s = 2j * np.pi * f
    a0 = abs(a[0])
    fu = f[np.argmin(np.abs(np.abs(a) - 1))]
    guess = np.log([a0, 2 * np.pi * fu / a0, 2 * np.pi * 3 * fu, 0.7, 2 * np.pi * 3 * fu])

    def amp_of(x):
        a0_, p1, wn, zeta, z = np.exp(x)
        return model.Amplifier(a0_, p1, wn, zeta, z, slew=1.0)

    def residual(x):
        r = np.log(amp_of(x).gain(s)) - np.log(a)
        r = r.real + 1j * np.angle(np.exp(1j * r.imag))
        return np.concatenate([r.real, r.imag])

    fit = least_squares(residual, guess, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not fit.success or not np.all(np.isfinite(fit.x)):
        raise BenchError(f"the fit of A(s) failed: {fit.message}")
    r = residual(fit.x)
    n = len(r) // 2
    rms_db = 20 / math.log(10) * math.sqrt(np.mean(r[:n] ** 2))
    rms_deg = math.degrees(math.sqrt(np.mean(r[n:] ** 2)))
    return amp_of(fit.x), rms_db, rms_deg


SLEW_FROM_V, SLEW_TO_V = 0.1, 0.3


def slew_rate(t_ns, out):
    """out's mean slope from SLEW_FROM_V to SLEW_TO_V above its level before the ramp (19 ns), in V/s."""
    v0 = float(np.interp(19.0, t_ns, out))
    lo = measure.rising_crossing(t_ns, out, v0 + SLEW_FROM_V, 20.0)
    hi = measure.rising_crossing(t_ns, out, v0 + SLEW_TO_V, 20.0)
    if lo is None or hi is None or hi <= lo:
        raise BenchError(f"out does not rise by {SLEW_FROM_V:g} and {SLEW_TO_V:g} V on the large step")
    return (SLEW_TO_V - SLEW_FROM_V) / ((hi - lo) * 1e-9)


def main() -> int:
    run_dir = Path(env("SIGNOFF_DIR"))
    temp_c = float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")
    for name in DECKS:
        simulate(run_dir, name)

    # A(s) and the input capacitance at inn
    names, d = table(run_dir / "ol_ac.txt")
    if names != ["frequency", "a", "a", "yin", "yin"]:
        raise BenchError(f"ol_ac.txt: columns {names}")
    f, a, yin = d[:, 0], d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4]
    amp, rms_db, rms_deg = fit_amplifier(f, a)
    if rms_db > 1.0 or rms_deg > 5.0:
        raise BenchError(f"the fit of A(s) is off by {rms_db:.2f} dB and {rms_deg:.2f} deg rms")
    c_inn = float(np.interp(CIN_AT_HZ, f, yin.imag) / (2 * np.pi * CIN_AT_HZ))

    # slew
    _, d = table(run_dir / "ol_slew.txt")
    slew = slew_rate(d[:, 0] * 1e9, d[:, 1])
    amp = dataclasses.replace(amp, slew=slew)

    # noise: white density and 1/f corner of the input-referred density
    _, d = table(run_dir / "ol_noise.txt")
    fn, en = d[:, 0], d[:, 1]
    white = (fn >= NOISE_WHITE_HZ[0]) & (fn <= NOISE_WHITE_HZ[1])
    if not np.any(white):
        raise BenchError("ol_noise.txt has no point in the white band")
    en_white = math.sqrt(float(np.mean(en[white] ** 2)))
    f_corner = NOISE_1F_HZ * (float(np.interp(NOISE_1F_HZ, fn, en)) ** 2 / en_white ** 2 - 1)

    # offset and Rf at DC; Cf from reetia_fb alone
    text = (run_dir / "offset.txt").read_text() if (run_dir / "offset.txt").is_file() else ""
    levels = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", text, re.M))
    if set(levels) != {"iin", "vcm", "out"}:
        raise BenchError(f"offset.txt: no v(iin), v(vcm) and v(out) in {text!r}")
    v_iin, v_vcm, v_out = (float(levels[k]) for k in ("iin", "vcm", "out"))
    vos = v_iin - v_vcm
    rf_dc = (v_out - v_iin) / (v_iin / R_COL)
    names, d = table(run_dir / "fb_ac.txt")
    y = d[:, 1] + 1j * d[:, 2]
    cf = float(y[-1].imag / (2 * np.pi * d[-1, 0]))

    # the transistors' read step
    w = measure.load(run_dir / "step.txt")
    tran = measure.settle(w.time_ns, w.column("v(out)"), STEP_AT_NS, IDLE_NS)
    if tran.failed:
        raise BenchError("the transistors' step did not settle: " + "; ".join(tran.notes))

    # the model, from the block figures alone
    net = model.Network(rf=rf_dc, cf=cf, rcol=R_COL, c_in=C_COL + wire_cap("cw_iin") + c_inn, vcm=v_vcm)
    mod, _, _ = model.step_settle(amp, net, 0.0, I_READ)
    if mod.failed:
        raise BenchError("the model's step did not settle: " + "; ".join(mod.notes))
    noise = model.out_noise_rms(amp, net, en_white, f_corner, temp_c)
    error = 100 * abs(mod.time_ns - tran.time_ns) / tran.time_ns

    params = {
        "corner": corner, "temp_c": temp_c, "vdd": float(env("SIGNOFF_VDD")),
        "a0": amp.a0, "p1": amp.p1, "wn": amp.wn, "zeta": amp.zeta, "z": amp.z, "slew": amp.slew,
        "rf": net.rf, "cf": net.cf, "rcol": net.rcol, "c_in": net.c_in, "vcm": net.vcm,
        "vos": vos, "en_white": en_white, "f_corner": f_corner,
        "model_settle_ns": mod.time_ns, "tran_settle_ns": tran.time_ns,
    }
    figures = {
        "a0_db": 20 * math.log10(amp.a0),
        "p1_khz": amp.p1 / (2 * math.pi) / 1e3,
        "gbw_mhz": amp.gbw / (2 * math.pi) / 1e6,
        "p2_mhz": amp.wn / (2 * math.pi) / 1e6,
        "p2_zeta": amp.zeta,
        "z_mhz": amp.z / (2 * math.pi) / 1e6,
        "fit_rms_db": rms_db,
        "fit_rms_deg": rms_deg,
        "slew_v_per_us": amp.slew / 1e6,
        "vos_mv": vos * 1e3,
        "rf_kohm": net.rf / 1e3,
        "cf_pf": net.cf * 1e12,
        "cin_pf": c_inn * 1e12,
        "en_white_nv": en_white * 1e9,
        "en_1f_corner_khz": f_corner / 1e3,
        "gain_error_pct": 100 * model.static_gain_error(amp.a0, net.beta0),
        "model_noise_uv": noise * 1e6,
        "model_settle_ns": mod.time_ns,
        "tran_settle_ns": tran.time_ns,
        "settle_error_pct": error,
    }
    for k, v in figures.items():
        if not math.isfinite(v):
            raise BenchError(f"{k} is {v}")
    (run_dir / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    for k, v in figures.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"benches.model: {error}", file=sys.stderr)
        sys.exit(1)

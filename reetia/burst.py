"""The read-out error over long duty-cycled bursts, from the model (reetia.model) with the parameters that the model
bench fitted at each corner (its model_params.json). `make burst` runs the bench at each corner, then this.

A burst (times from en, the clock 100 MHz; the architecture, section Power-down and wake-up):
  en rises just after a clock edge; bias_en rises at the next edge (10 ns), cc_en one cycle later (20 ns): Cc is
  released with out and iin at vcm and the amplifier at rest there (the hold block), the first read's column current
  already on since en. ready rises READY_DELAY = 10 cycles after cc_en (120 ns): the first read is sampled then.
  Each later read is sampled READ_PERIOD (8 cycles, 80 ns, the settling row's limit) after the one before; the
  column steps to the next read's current right after each sample. READS per burst, then en falls.
  Bursts start every BURST_PERIOD (20 us): awake 5.16 us of 20 us, a duty cycle of 26%. Each burst wakes from the
  held state, so the time off changes nothing in the model.
Draws (numpy's default_rng, fixed seed): each read's column current uniform on 0 to 20 uA; each burst an instance
  with its own input offset, normal about the model bench's systematic offset with the offset row's sigma (1.42 mV,
  the run of record's at typical, used at every corner: the row is at typical only); each read a noise sample,
  normal with the model's output noise from 1 kHz to 1 GHz (a sample takes all the noise above; below 1 kHz it is
  drift, like the offset).
Read-out error: the sampled out less the ideal vcm (1 + Rf/Rcol) + I_col Rf (the corner's own Rf), in % of full
  scale 20 uA Rf, by cause:
  gain      the loop's static gain error: the DC output with no offset less the ideal, -e_g (ideal)
  offset    the DC output with the burst's offset less that with none: vos (1 + Rf/Rcol) (1 - e_g)
  settling  the solved out at the sample less its DC level (slew and the loop's dynamics, the wake-up for the
            first read of a burst)
  noise     the noise sample
  total     their sum

Usage: python3 -m reetia.burst PARAMS.json [PARAMS.json ...]   (prints a Markdown table; exits non-zero on a
missing or bad file or a failed solve, with no table)
"""

from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

from reetia import model

CLOCK_NS = 10.0
RELEASE_NS = 2 * CLOCK_NS              # en -> bias_en (one edge) -> cc_en (one cycle)
READY_DELAY = 10                       # cycles from cc_en to ready (the sequencer's default)
READ_PERIOD_NS = 8 * CLOCK_NS
READS = 64
BURSTS = 160                           # 10240 reads a corner
BURST_PERIOD_US = 20.0
I_MAX = 20e-6
OFFSET_SIGMA = 1.42e-3                 # the offset row's sigma at typical, the run of record (40 seeds)
SEED = 20261225
FULL_SCALE_BAND = 1e-3                 # 0.1% of full scale
CAUSES = ("gain", "offset", "settling", "noise", "total")


def load(path) -> tuple:
    """The model's Amplifier and Network and the offset and noise figures from a model_params.json."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no file {path} (did the model bench run at that corner?)")
    p = json.loads(path.read_text())
    for key, value in p.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise ValueError(f"{path}: {key} is {value}")
    amp = model.Amplifier(p["a0"], p["p1"], p["wn"], p["zeta"], p["z"], p["slew"])
    net = model.Network(p["rf"], p["cf"], p["rcol"], p["c_in"], p["vcm"])
    return p, amp, net


def run_corner(p, amp, net, rng) -> dict:
    """Every read of every burst at one corner: the errors by cause, in % of full scale, each an array of reads."""
    currents = rng.uniform(0.0, I_MAX, size=(READS, BURSTS))
    vos = p["vos"] + OFFSET_SIGMA * rng.standard_normal(BURSTS)
    sigma_noise = model.out_noise_rms(amp, net, p["en_white"], p["f_corner"], p["temp_c"])
    noise = sigma_noise * rng.standard_normal((READS, BURSTS))

    y = model.rest_state(net.vcm, net.vcm, amp, BURSTS)
    samples = np.empty((READS, BURSTS))
    for k in range(READS):
        span_ns = READY_DELAY * CLOCK_NS if k == 0 else READ_PERIOD_NS
        _, ys = model.solve(amp, net, y, span_ns * 1e-9, currents[k], vos, t_eval=[span_ns * 1e-9])
        y = ys[..., -1]
        samples[k] = model.output(amp, net, y, currents[k], vos)

    full_scale = I_MAX * net.rf
    ideal = model.ideal_out(currents, net)
    dc_clean = model.dc_out(currents, amp, net, 0.0)
    dc_offset = model.dc_out(currents, amp, net, vos[None, :])
    errors = {
        "gain": dc_clean - ideal,
        "offset": dc_offset - dc_clean,
        "settling": samples - dc_offset,
        "noise": noise,
    }
    errors["total"] = sum(errors[c] for c in CAUSES[:-1])
    return {c: 100 * e / full_scale for c, e in errors.items()}, sigma_noise


def table(results) -> str:
    lines = [f"Bursts: {BURSTS} of {READS} reads ({BURSTS * READS} reads a corner), a read every "
             f"{READ_PERIOD_NS:g} ns from ready ({RELEASE_NS + READY_DELAY * CLOCK_NS:g} ns after en), a burst every "
             f"{BURST_PERIOD_US:g} us (duty cycle {100 * awake_ns() / (1e3 * BURST_PERIOD_US):.0f}%); seed {SEED}; "
             f"errors in % of full scale (20 uA Rf), band 0.1%.", "",
             "| corner | cause | mean | sigma | worst | past 0.1% | first reads' worst |",
             "|---|---|---|---|---|---|---|"]
    for corner, (errors, _sigma) in results.items():
        for cause in CAUSES:
            e = errors[cause]
            worst = float(e.flat[np.argmax(np.abs(e))])
            first = float(e[0].flat[np.argmax(np.abs(e[0]))])
            share = 100 * float(np.mean(np.abs(e) > 100 * FULL_SCALE_BAND))
            lines.append(f"| {corner} | {cause} | {np.mean(e):+.4f} | {np.std(e):.4f} | {worst:+.4f} | "
                         f"{share:.1f}% | {first:+.4f} |")
    return "\n".join(lines)


def awake_ns() -> float:
    return RELEASE_NS + READY_DELAY * CLOCK_NS + (READS - 1) * READ_PERIOD_NS


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m reetia.burst PARAMS.json [...]", file=sys.stderr)
        return 2
    rng = np.random.default_rng(SEED)
    results = {}
    try:
        for path in argv:
            p, amp, net = load(path)
            results[p["corner"]] = run_corner(p, amp, net, rng)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"reetia.burst: {error}", file=sys.stderr)
        return 1
    print(table(results))
    print()
    print("| corner | a0_db | gbw_mhz | p2_mhz | p2_zeta | z_mhz | slew_v_per_us | vos_mv | en_white_nv | "
          "en_1f_corner_khz | gain_error_pct | noise_uv | model_settle_ns | tran_settle_ns |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for path in argv:
        p, amp, net = load(path)
        sigma = results[p["corner"]][1]
        print(f"| {p['corner']} | {20 * math.log10(amp.a0):.2f} | {amp.gbw / 2 / math.pi / 1e6:.1f} | "
              f"{amp.wn / 2 / math.pi / 1e6:.0f} | {amp.zeta:.3f} | {amp.z / 2 / math.pi / 1e6:.0f} | "
              f"{amp.slew / 1e6:.1f} | {1e3 * p['vos']:.3f} | {1e9 * p['en_white']:.2f} | "
              f"{p['f_corner'] / 1e3:.0f} | {100 * model.static_gain_error(amp.a0, net.beta0):.4f} | "
              f"{1e6 * sigma:.0f} | {p['model_settle_ns']:.2f} | {p['tran_settle_ns']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

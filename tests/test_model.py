"""The model of a read (reetia/model.py) against known answers: a one-pole loop settles in tau ln(1000), a two-pole
loop rings with the textbook's damping, the loop's DC output carries the static gain error 1/(1 + A0 beta0), and
the noise transfers have their DC values; the burst (reetia/burst.py) refuses a missing or bad parameter file."""
import json
import math

import numpy as np
import pytest

from reetia import burst, model

TWO_PI = 2 * math.pi
FAST_SLEW = 1e15          # V/s: no slewing
# Cf = 0 and a small C at iin: the network is a flat beta0 = Rcol / (Rcol + Rf) = 0.909 up to iin's own pole,
# 1 / (C_i Rf||Rcol), far above the loops' poles
NET = model.Network(rf=20e3, cf=0.0, rcol=200e3, c_in=1e-15)


def test_one_pole_loop_settles_in_tau_ln_1000():
    amp = model.Amplifier(a0=1e4, p1=TWO_PI * 50.0, wn=math.inf, zeta=1.0, z=math.inf, slew=FAST_SLEW)
    tau_ns = 1e9 / (amp.p1 * (1 + amp.a0 * NET.beta0))        # 0.35 us
    s, _, _ = model.step_settle(amp, NET, window_ns=20 * tau_ns, dt_ns=0.5, max_step=2e-9)
    assert not s.failed
    assert s.time_ns == pytest.approx(tau_ns * math.log(1000), rel=5e-3)


def test_two_pole_loop_damping_is_the_textbook_one():
    p2 = TWO_PI * 10e6
    amp = model.Amplifier(a0=1e4, p1=TWO_PI * 1e3, wn=math.inf, zeta=1.0, z=math.inf, slew=FAST_SLEW, poles=(p2,))
    zeta = model.two_pole_damping(amp.a0, NET.beta0, amp.p1, p2)
    assert 0.4 < zeta < 0.7
    s, t, out = model.step_settle(amp, NET, dt_ns=0.05)
    overshoot = (np.max(out) - s.v_final) / (s.v_final - s.v_idle)
    measured = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    assert measured == pytest.approx(zeta, rel=0.02)


def test_pair_of_real_poles_is_two_real_poles():
    p2, p3 = TWO_PI * 100e6, TWO_PI * 400e6
    wn = math.sqrt(p2 * p3)
    pair = model.Amplifier(1e3, 1e5, wn, (p2 + p3) / (2 * wn), TWO_PI * 300e6, 1e8)
    poles = model.Amplifier(1e3, 1e5, math.inf, 1.0, TWO_PI * 300e6, 1e8, poles=(p2, p3))
    s = 2j * math.pi * np.logspace(3, 10, 50)
    assert np.allclose(pair.gain(s), poles.gain(s), rtol=1e-12)


def test_static_gain_error():
    a0 = 3000.0
    amp = model.Amplifier(a0=a0, p1=TWO_PI * 30e3, wn=TWO_PI * 400e6, zeta=0.6, z=TWO_PI * 800e6, slew=70e6)
    net = model.Network(rf=20e3, cf=0.475e-12, rcol=200e3, c_in=1.17e-12)
    e_g = model.static_gain_error(a0, net.beta0)
    assert e_g == pytest.approx(1 / (1 + a0 * 200 / 220))
    assert model.dc_out(20e-6, amp, net) == pytest.approx(model.ideal_out(20e-6, net) * (1 - e_g), rel=1e-12)
    # the solved step ends at that DC level
    s, _, _ = model.step_settle(amp, net)
    assert s.v_final == pytest.approx(float(model.dc_out(20e-6, amp, net)), abs=1e-6)
    assert s.v_idle == pytest.approx(float(model.dc_out(0.0, amp, net)), abs=1e-6)


def test_noise_transfers_at_dc():
    amp = model.Amplifier(a0=3000.0, p1=TWO_PI * 30e3, wn=TWO_PI * 400e6, zeta=0.6, z=TWO_PI * 800e6, slew=70e6)
    net = model.Network(rf=20e3, cf=0.475e-12, rcol=200e3, c_in=1.17e-12)
    e_g = model.static_gain_error(amp.a0, net.beta0)
    h_e, z_t = model.noise_transfers(amp, net, [1e-3])
    assert abs(h_e[0]) == pytest.approx((1 + net.rf / net.rcol) * (1 - e_g), rel=1e-6)
    assert z_t[0].real == pytest.approx(-net.rf * (1 - e_g), rel=1e-6)


def test_burst_refuses_missing_and_bad_files(tmp_path):
    assert burst.main([str(tmp_path / "none.json")]) == 1
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"corner": "typ", "a0": float("nan")}))
    assert burst.main([str(bad)]) == 1


def test_model_bench_open_loop_is_the_openloop_bench():
    """The model bench's open-loop circuit (benches/model.py) is the openloop bench's, line for line."""
    from pathlib import Path

    from benches import model as bench

    root = Path(__file__).resolve().parent.parent
    openloop = {line.split()[0]: line.split() for line in (root / "benches/openloop.sp").read_text().splitlines()
                if line and line.split()[0] in ("xdut", "ccol", "rcol", "cl", "lb", "cb", "vcm", "iref")}
    ours = {line.split()[0]: line.split() for line in bench.OPEN.format(icol="0", source="0").splitlines() if line}
    for name, words in openloop.items():
        assert ours[name] == words, name

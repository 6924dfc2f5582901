"""The model of a read: reetia's transimpedance loop as equations, for its settling and the error of long bursts.

The loop (the architecture, section Signal path and bench):

    vcm --(+) OTA --+-- out                      OTA: out = A(s) (v+ - v-), its first stage slewing at SR
    iin --(-)       |                            network: Rf || Cf from out to iin
     |              +-- [Rf || Cf] --+           column and input: I_col, Rcol, C_i (column, wiring and the OTA's
     +-------------------------------+           input capacitance) from iin to ground

A(s) is the OTA as the openloop bench sees it, loaded by its network, column and 1 pF load, so the load is in the
amplifier's poles and zero; the network appears again on the input side, as the feedback factor. Every parameter
comes from a block simulation at the corner (benches/model.py); nothing here is fitted to a transistor step.

Units: SI throughout (V, A, ohm, F, s, rad/s); the settling figure is in ns, as reetia.measure gives it.
"""

from __future__ import annotations

import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp

from reetia import measure

K_BOLTZMANN = 1.380649e-23
# solve_ivp's fixed tolerances: 1 nV absolute against a 0.4 mV band; one step at most 0.05 ns, under a tenth of the
# fastest time constant (the pair's 1/wn, 0.4 to 0.6 ns over the corners)
RTOL = 1e-8
ATOL = 1e-9
MAX_STEP_S = 0.05e-9


@dataclasses.dataclass(frozen=True)
class Amplifier:
    """The two-stage Miller OTA as a transfer function from (v+ - v-) to out, with slew.

    A(s) = a0 (1 + s/z) / ((1 + s/p1) (1 + 2 zeta s/wn + s^2/wn^2) (1 + s/p_k) ...)
    (Razavi, Design of Analog CMOS Integrated Circuits, chapter "Stability and Frequency Compensation", the two-stage
    op amp with a nulling resistor Rz: p1 the dominant pole, set by Cc's Miller multiplication of R1; the output
    pole p2 ~ gm6 Cc / (C1 C2 + Cc (C1 + C2)); a third pole ~ 1/(Rz C1); and the zero 1/(Cc (Rz - 1/gm6)), in the
    left half plane once Rz > 1/gm6.)
    wn, zeta: the non-dominant pair, the output pole and the Rz pole as one quadratic (two real poles p2, p3 are
      wn = sqrt(p2 p3), zeta = (p2 + p3) / (2 wn) >= 1; zeta < 1 when they meet and split, as reetia's do);
      wn = inf: none.
    poles: further real poles (rad/s), e.g. the mirror pole at Y; z = inf: no zero.
    slew: the first stage's current saturates at +-I_tail, so the dominant pole's node moves at most I_tail / Cc
    (Johns and Martin, Analog Integrated Circuit Design, chapter "Basic Opamp Design and Compensation", the slew
    rate of the two-stage op amp).
    """

    a0: float
    p1: float
    wn: float
    zeta: float
    z: float
    slew: float
    poles: tuple = ()

    @property
    def gbw(self) -> float:
        """Gain-bandwidth product a0 p1 (rad/s): gm1 / Cc for the Miller OTA."""
        return self.a0 * self.p1

    def gain(self, s):
        """A(s) at complex frequency s (rad/s)."""
        s = np.asarray(s, dtype=complex)
        h = self.a0 / (1 + s / self.p1)
        if math.isfinite(self.wn):
            h = h / (1 + 2 * self.zeta * s / self.wn + (s / self.wn) ** 2)
        for p in self.poles:
            h = h / (1 + s / p)
        if math.isfinite(self.z):
            h = h * (1 + s / self.z)
        return h

    @property
    def states(self) -> int:
        return 1 + (2 if math.isfinite(self.wn) else 0) + len(self.poles)


@dataclasses.dataclass(frozen=True)
class Network:
    """The feedback network and what hangs on iin."""

    rf: float       # feedback resistor
    cf: float       # feedback capacitor
    rcol: float     # the column's resistance to ground
    c_in: float     # iin to ground: the column's 1 pF, wiring, the OTA's input
    vcm: float = 0.4

    @property
    def beta0(self) -> float:
        """DC feedback factor Rcol / (Rcol + Rf) (the architecture's beta0, 0.909)."""
        return self.rcol / (self.rcol + self.rf)

    def y_f(self, s):
        return 1 / self.rf + s * self.cf

    def y_i(self, s):
        return 1 / self.rcol + s * self.c_in


def static_gain_error(a0: float, beta0: float) -> float:
    """e_g = 1 / (1 + A0 beta0): the loop's static gain error (the architecture, section Signal path and bench)."""
    return 1.0 / (1.0 + a0 * beta0)


def ideal_out(i_col, net: Network):
    """The ideal transimpedance output vcm (1 + Rf/Rcol) + I_col Rf (the architecture's closed-loop relation)."""
    return net.vcm * (1 + net.rf / net.rcol) + np.asarray(i_col) * net.rf


def dc_out(i_col, amp: Amplifier, net: Network, vos=0.0):
    """The loop's DC output with finite gain and input offset: out = a0 (vcm + vos + I Rf||Rcol) / (1 + a0 beta0),
    that is (vcm + vos) (1 + Rf/Rcol) (1 - e_g) + I_col Rf (1 - e_g) (from out = a0 (v+ - v-) and iin's node)."""
    r_par = net.rf * net.rcol / (net.rf + net.rcol)
    return amp.a0 * (net.vcm + np.asarray(vos) + np.asarray(i_col) * r_par) / (1 + amp.a0 * net.beta0)


def two_pole_damping(a0: float, beta: float, p1: float, p2: float) -> float:
    """Damping of a loop of two poles and flat feedback beta: zeta = (p1 + p2) / (2 sqrt((1 + a0 beta) p1 p2))
    (Gray, Hurst, Lewis and Meyer, Analysis and Design of Analog Integrated Circuits, chapter "Frequency Response and
    Stability of Feedback Amplifiers", the two-pole feedback amplifier)."""
    return (p1 + p2) / (2 * math.sqrt((1 + a0 * beta) * p1 * p2))


# ---- the loop in the time domain ----
# States, for each of n parallel reads (bursts): x1, the dominant pole's node, in volts of out; w and dw/dt of the
# non-dominant pair; r_k, one a further real pole; vi, the iin node. out = (the last section) + (its slope) / z.

def _derivatives(amp: Amplifier, net: Network, y, i_col, vos):
    x1, vi = y[0], y[-1]
    # first stage and Cc: dx1/dt = SR tanh(GBW e / SR) - p1 x1, e = v+ - v-, so a small e gives the linear
    # a0 p1 / (s + p1) and a large one slews at SR (the pair's large-signal current saturates at +-I_tail: Razavi,
    # chapter "Differential Amplifiers"; tanh is its law in weak inversion, near which reetia's pair runs, gm/ID 15)
    e = net.vcm + vos - vi
    dx1 = amp.slew * np.tanh(amp.gbw * e / amp.slew) - amp.p1 * x1
    d = [dx1]
    last, dlast, ddlast = x1, dx1, None
    at = 1
    if math.isfinite(amp.wn):
        # the pair: w'' = wn^2 (x1 - w) - 2 zeta wn w'
        w, dw = y[1], y[2]
        ddw = amp.wn ** 2 * (last - w) - 2 * amp.zeta * amp.wn * dw
        d += [dw, ddw]
        last, dlast, ddlast = w, dw, ddw
        at = 3
    for p in amp.poles:
        # a real pole: r' = p (input - r)
        r = y[at]
        dr = p * (last - r)
        d.append(dr)
        last, dlast, ddlast = r, dr, p * (dlast - dr)
        at += 1
    if math.isfinite(amp.z):
        if ddlast is None:
            raise ValueError("a finite zero needs a pole after the dominant one")
        # the zero: out = u + u'/z, so dout/dt = u' + u''/z
        out, dout = last + dlast / amp.z, dlast + ddlast / amp.z
    else:
        out, dout = last, dlast
    # iin's node (Kirchhoff's current law): (C_i + Cf) dvi/dt = (out - vi)/Rf + Cf dout/dt - vi/Rcol - I_col
    dvi = ((out - vi) / net.rf + net.cf * dout - vi / net.rcol - i_col) / (net.c_in + net.cf)
    d.append(dvi)
    return np.stack(d), out


def output(amp: Amplifier, net: Network, y, i_col, vos=0.0):
    """out for states y (one column a time point or a read)."""
    return _derivatives(amp, net, y, i_col, vos)[1]


def rest_state(out_level, vi, amp: Amplifier, n=None):
    """States at rest with the amplifier's output at out_level and iin at vi (the hold block's state at Cc's
    release: every node at its operating voltage, so the amplifier's inner states sit where out does)."""
    y = _chain(out_level, amp)
    y = np.concatenate((y, [vi]))
    return y if n is None else np.tile(y[:, None], (1, n))


def _chain(level, amp: Amplifier):
    """The amplifier's states at rest at an output level: every section at that level, every slope 0."""
    y = [level]
    if math.isfinite(amp.wn):
        y += [level, 0.0]
    y += [level] * len(amp.poles)
    return np.array(y, dtype=float)


def settled_state(i_col, amp: Amplifier, net: Network, vos=0.0):
    """The loop at rest at column current i_col: out at its DC level, x1 = a0 e, iin from its node."""
    out = float(dc_out(i_col, amp, net, vos))
    r_par = net.rf * net.rcol / (net.rf + net.rcol)
    vi = (out / net.rf - i_col) * r_par
    return np.concatenate((_chain(out, amp), [vi]))


def solve(amp: Amplifier, net: Network, y0, t_stop, i_col, vos=0.0, t_eval=None, max_step=MAX_STEP_S):
    """solve_ivp of the loop from y0 over [0, t_stop] s with constant column current(s) and offset(s).

    y0 may be one read (a vector) or n reads side by side (states x n), all on the same time points; RK45 with the
    fixed tolerances above. Raises RuntimeError when the solver fails or the result is not finite."""
    y0 = np.asarray(y0, dtype=float)
    shape = y0.shape

    def rhs(_t, flat):
        return _derivatives(amp, net, flat.reshape(shape), i_col, vos)[0].reshape(-1)

    sol = solve_ivp(rhs, (0.0, t_stop), y0.reshape(-1), method="RK45", rtol=RTOL, atol=ATOL, max_step=max_step,
                    t_eval=t_eval)
    if not sol.success or not np.all(np.isfinite(sol.y)):
        raise RuntimeError(f"the model's solve_ivp failed: {sol.message}")
    return sol.t, sol.y.reshape(*shape, -1)


def step_settle(amp: Amplifier, net: Network, i_from=0.0, i_to=20e-6, window_ns=900.0, idle_ns=100.0,
                dt_ns=0.02, max_step=MAX_STEP_S) -> tuple:
    """The read step from rest at i_from to i_to, measured with reetia.measure's rule (0.1% of the step, the last
    exit from the band, V_final the mean of the window's last 100 ns) as the settle bench measures the transistors.

    Returns (Settling, t_ns, out) with the waveform from -idle_ns (at rest) to window_ns."""
    y0 = settled_state(i_from, amp, net)
    t_eval = np.arange(0.0, window_ns + dt_ns / 2, dt_ns) * 1e-9
    t, y = solve(amp, net, y0, window_ns * 1e-9, i_to, t_eval=t_eval, max_step=max_step)
    out = output(amp, net, y, i_to)
    rest = float(output(amp, net, y0, i_from))
    t_ns = np.concatenate(([-idle_ns, -dt_ns], t * 1e9))
    wave = np.concatenate(([rest, rest], out))
    s = measure.settle(t_ns, wave, 0.0, (-idle_ns, -dt_ns))
    return s, t_ns, wave


# ---- noise ----

def noise_transfers(amp: Amplifier, net: Network, f):
    """Closed-loop transfers to out at frequencies f (Hz): from the OTA's input noise voltage (in series with v+),
    and from a noise current into iin. From out = A (vn - vi) and iin's node vi (Y_i + Y_f) = out Y_f + i_n:
    H_e = A (Y_i + Y_f) / (Y_i + Y_f (1 + A)), Z_t = -A / (Y_i + Y_f (1 + A))."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    a, yf, yi = amp.gain(s), net.y_f(s), net.y_i(s)
    den = yi + yf * (1 + a)
    return a * (yi + yf) / den, -a / den


def out_noise_rms(amp: Amplifier, net: Network, en_white: float, f_corner: float, temp_c: float,
                  f_lo=1e3, f_hi=1e9, points=2000) -> float:
    """Output noise in V rms from f_lo to f_hi: the OTA's input density en^2 (1 + f_c/f) (white and 1/f) through
    H_e, and the thermal current noise 4kT/Rf and 4kT/Rcol at iin through Z_t (Johnson: 4kT/R)."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    h_e, z_t = noise_transfers(amp, net, f)
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    psd = en_white ** 2 * (1 + f_corner / f) * np.abs(h_e) ** 2 + kt4 * (1 / net.rf + 1 / net.rcol) * np.abs(z_t) ** 2
    return float(math.sqrt(np.trapezoid(psd, f)))

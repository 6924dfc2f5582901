"""Tests of the neighbour bench's measurements: a reader's excursion from its level, and the sequencer's edges"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from reetia import measure, sequence

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 10.0
FIRST_EDGE = 5.0
VDD = 1.2
LEVEL = VDD / 2
RESET = 96.0


# Excursion from a level: an exponential tail with a known answer

def exponential(amplitude, tau, start=100.0, stop=1000.0, dt=0.05):
    t = np.arange(0.0, stop + dt / 2, dt)
    v = 0.8 + np.where(t >= start, amplitude * np.exp(-(t - start) / tau), 0.0)
    return t, v


@pytest.mark.parametrize("amplitude", [4e-3, -4e-3])
def test_excursion_of_an_exponential(amplitude):
    tau, band = 20.0, 0.4e-3
    t, v = exponential(amplitude, tau)
    e = measure.excursion(t, v, 0.8, band, 100.0, 1000.0)
    assert math.isclose(e.largest, abs(amplitude), rel_tol=1e-3)
    assert abs(e.out_ns - tau * math.log(abs(amplitude) / band)) < 0.05
    assert not e.still_out


def test_excursion_inside_the_band():
    t, v = exponential(0.2e-3, 20.0)
    e = measure.excursion(t, v, 0.8, 0.4e-3, 100.0, 1000.0)
    assert e.out_ns == 0.0 and math.isclose(e.largest, 0.2e-3, rel_tol=1e-3)


def test_excursion_still_out_at_the_end():
    t, v = exponential(4e-3, 2000.0)
    e = measure.excursion(t, v, 0.8, 0.4e-3, 100.0, 1000.0)
    assert e.still_out and e.out_ns == 900.0


def test_excursion_bad_input():
    t, v = exponential(4e-3, 20.0)
    with pytest.raises(measure.MeasureError):
        measure.excursion(t, v, 0.8, 0.0, 100.0, 1000.0)
    with pytest.raises(measure.MeasureError):
        measure.excursion(t, v, 0.8, 0.4e-3, 100.0, 2000.0)


# The sequencer's edges

def clock(t):
    phase = np.mod(t - FIRST_EDGE, PERIOD)
    return np.where((t >= FIRST_EDGE) & (phase < PERIOD / 2), VDD, 0.0)


def steps(t, edges):
    """A logic waveform, low at first, that goes to each edge's level in a 50 ps ramp centred on its time; an edge
    to the level it already has changes nothing."""
    v = np.zeros_like(t)
    for time, rising in sorted(edges):
        ramp = np.clip((t - time) / 0.05 + 0.5, 0.0, 1.0)
        before = float(np.interp(time - 0.025, t, v))
        target = VDD if rising else 0.0
        v = np.where(t >= time - 0.025, before + (target - before) * ramp, v)
    return v


def waveforms(delays, late=None, drop=None):
    """en high from 106 ns, low from 806 ns, high again from 1106 ns; outputs at the RTL's cycles plus delays[name],
    one output's edge a cycle late (late = (name, index)) or dropped (drop = (name, index))."""
    t = np.arange(0.0, 1500.0, 0.01)
    en = np.where(((t >= 106.0) & (t < 806.0)) | (t >= 1106.0), VDD, 0.0)
    due = {"bias_en": [(115.0, True), (815.0, False), (1115.0, True)],
           "cc_en": [(125.0, True), (815.0, False), (1125.0, True)],
           "ready": [(225.0, True), (815.0, False), (1225.0, True)]}
    outputs = {}
    for name, edges in due.items():
        edges = [(time + delays[name], rising) for time, rising in edges]
        if late and late[0] == name:
            time, rising = edges[late[1]]
            edges[late[1]] = (time + PERIOD, rising)
        if drop and drop[0] == name:
            del edges[drop[1]]
        outputs[name] = steps(t, edges)
    return t, clock(t), en, outputs


def test_expected_edges_follow_the_rtl_cycles():
    t, clk, en, _ = waveforms(dict.fromkeys(sequence.OUTPUTS, 0.3))
    expected = sequence.expected_edges(t, clk, en, LEVEL, RESET)
    due = {"bias_en": [(115.0, True), (815.0, False), (1115.0, True)],
           "cc_en": [(125.0, True), (815.0, False), (1125.0, True)],
           "ready": [(225.0, True), (815.0, False), (1225.0, True)]}
    assert {name: [rising for _, rising in edges] for name, edges in expected.items()} == \
        {name: [rising for _, rising in edges] for name, edges in due.items()}
    for name, edges in due.items():
        assert np.allclose([time for time, _ in expected[name]], [time for time, _ in edges], atol=0.02), name


@pytest.mark.parametrize("delays, worst", [
    ({"bias_en": 0.2, "cc_en": 0.7, "ready": 0.4}, 0.7),
    ({"bias_en": 0.7, "cc_en": 0.2, "ready": 0.4}, 0.7),
    ({"bias_en": 0.2, "cc_en": 0.4, "ready": 0.7}, 0.7),
])
def test_slip_is_the_largest_delay(delays, worst):
    t, clk, en, outputs = waveforms(delays)
    s = sequence.slip(t, clk, en, outputs, LEVEL, RESET)
    assert not s.failed and s.edges == 9
    assert abs(s.slip_ns - worst) < 0.02


def test_an_edge_a_cycle_late():
    t, clk, en, outputs = waveforms(dict.fromkeys(sequence.OUTPUTS, 0.3), late=("cc_en", 2))
    s = sequence.slip(t, clk, en, outputs, LEVEL, RESET)
    assert not s.failed and abs(s.slip_ns - (PERIOD + 0.3)) < 0.02


def test_a_missed_edge_fails():
    t, clk, en, outputs = waveforms(dict.fromkeys(sequence.OUTPUTS, 0.3), drop=("ready", 1))
    s = sequence.slip(t, clk, en, outputs, LEVEL, RESET)
    assert s.failed and s.slip_ns >= 1000.0 and "ready" in s.notes[0]


def test_an_output_high_at_reset_fails():
    t, clk, en, outputs = waveforms(dict.fromkeys(sequence.OUTPUTS, 0.3))
    outputs["ready"] = np.full_like(t, VDD)
    s = sequence.slip(t, clk, en, outputs, LEVEL, RESET)
    assert s.failed


def test_slip_bad_input():
    t, clk, en, outputs = waveforms(dict.fromkeys(sequence.OUTPUTS, 0.3))
    with pytest.raises(measure.MeasureError):
        sequence.slip(t, np.zeros_like(t), en, outputs, LEVEL, RESET)
    del outputs["cc_en"]
    with pytest.raises(measure.MeasureError):
        sequence.slip(t, clk, en, outputs, LEVEL, RESET)


def test_cycles_are_the_rtl_defaults():
    rtl = (ROOT / "rtl/reetia_seq.sv").read_text()
    cc = re.search(r"CC_DELAY\s*=\s*(\d+)", rtl)
    ready = re.search(r"READY_DELAY\s*=\s*(\d+)", rtl)
    assert int(cc[1]) == sequence.CC_CYCLES and int(ready[1]) == sequence.READY_CYCLES

"""The sequencer's outputs against the clock edges that sampled en"""

from __future__ import annotations

import dataclasses

import numpy as np

from reetia import measure

CC_CYCLES = 1       # the RTL's CC_DELAY
READY_CYCLES = 10   # the RTL's READY_DELAY
OUTPUTS = ("bias_en", "cc_en", "ready")


@dataclasses.dataclass(frozen=True)
class Slip:
    """slip_ns: the largest |actual - expected| edge time; failed when the edges don't pair up (slip_ns is then the
    data's length, so that it fails any limit). A bridge and a buffer's delay when every change arrives, a clock
    period or more when one arrives an edge late, as a sequencer that missed an output change would show."""

    slip_ns: float
    edges: int
    failed: bool
    notes: tuple


def expected_edges(t: np.ndarray, clk: np.ndarray, en: np.ndarray, level: float, start: float) -> dict:
    """The expected edges of each output after start: a list of (time in ns, rising) an output.

    Each rising crossing of clk through level after start samples en. An edge that samples en = 1 raises bias_en,
    cc_en CC_CYCLES edges later and ready READY_CYCLES edges after cc_en; one that samples en = 0 drops all three.
    Every output is low at start (reset released there).
    """
    edges = measure.crossings(t, clk, level, rising=True)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise measure.MeasureError(f"the clock has {len(edges)} rising crossings through {level:g} V")
    count = 0
    state = dict.fromkeys(OUTPUTS, False)
    expected = {name: [] for name in OUTPUTS}
    for edge in edges:
        if np.interp(edge, t, en) >= level:
            new = {"bias_en": True, "cc_en": count >= CC_CYCLES, "ready": count >= CC_CYCLES + READY_CYCLES}
            count = min(count + 1, CC_CYCLES + READY_CYCLES)
        else:
            new = dict.fromkeys(OUTPUTS, False)
            count = 0
        for name in OUTPUTS:
            if new[name] != state[name]:
                expected[name].append((float(edge), new[name]))
        state = new
    return expected


def actual_edges(t: np.ndarray, v: np.ndarray, level: float, start: float) -> list:
    """Every crossing of level after start as (time in ns, rising), in time order."""
    rises = [(float(x), True) for x in measure.crossings(t, v, level, rising=True) if x > start]
    falls = [(float(x), False) for x in measure.crossings(t, v, level, rising=False) if x > start]
    return sorted(rises + falls)


def slip(t: np.ndarray, clk: np.ndarray, en: np.ndarray, outputs: dict, level: float, start: float) -> Slip:
    """The slip of outputs {name: waveform} (bias_en, cc_en and ready) against the edges that clk and en give
    after start, where every output must be low."""
    missing = [name for name in OUTPUTS if name not in outputs]
    if missing:
        raise measure.MeasureError(f"no waveform for {', '.join(missing)}")
    expected = expected_edges(t, clk, en, level, start)
    worst, count, notes = 0.0, 0, []
    for name in OUTPUTS:
        if np.interp(start, t, outputs[name]) >= level:
            notes.append(f"{name} is high at {start:g} ns, where reset has just been released")
            continue
        actual = actual_edges(t, outputs[name], level, start)
        want = expected[name]
        if len(actual) != len(want) or any(a[1] != w[1] for a, w in zip(actual, want)):
            notes.append(f"{name} has {len(actual)} edges where {len(want)} are expected")
            continue
        for (got, _), (due, _) in zip(actual, want):
            worst = max(worst, abs(got - due))
            count += 1
    if notes:
        return Slip(float(t[-1] - t[0]), count, True, tuple(notes))
    return Slip(worst, count, False, ())

"""Bench netlists that repeat a size of the circuit keep it equal to the circuit's."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def device(text, name):
    m = re.search(rf"^{name}\s+(?:\S+\s+){{4}}sg13_lv_pmos\s+(w=\S+\s+l=\S+\s+ng=\S+)\s*$", text, re.M | re.I)
    assert m, f"{name} not found"
    return m.group(1)


def test_openloop_m5_twin_is_m5():
    core = (ROOT / "spice/reetia_core.spice").read_text()
    bench = (ROOT / "benches/openloop.sp").read_text()
    assert device(bench, "xm5twin") == device(core, "XM5")

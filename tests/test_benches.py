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


def test_each_configuration_names_the_networks_view():
    """The level above adds the feedback network's switch couplings where fb_schematic is 1: a configuration that
    simulates the network's extraction includes view_fb_extracted, every other one view_fb_schematic."""
    import tomllib
    from reetia.rows import drawn_cells

    configs = [p for p in sorted((ROOT / "signoff").glob("*.toml")) if not p.name.endswith(".limits.toml")]
    assert configs
    for path in configs:
        data = tomllib.loads(path.read_text())
        drawn = "reetia_fb" in drawn_cells(path)
        want = "spice/view_fb_extracted.spice" if drawn else "spice/view_fb_schematic.spice"
        assert data.get("spice", {}).get("include") == [want], path.name

"""Wide-line space in the drawn blocks, across slots within a shape too"""
import ast
import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "tests" / "wide_line_space.py"
CASES = ROOT / "tests" / "cases" / "slot_cases.py"
BLOCKS = ("reetia_core", "reetia_bias", "reetia_park", "reetia_fb")


def klayout_python():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE (KLayout's Python) is not set; the Makefile sets it")
    return exe


def check(paths):
    done = subprocess.run([klayout_python(), str(CHECK), *map(str, paths)], capture_output=True, text=True,
                          timeout=300)
    assert done.returncode in (0, 1), done.stderr
    lines = done.stdout.splitlines()
    assert lines and lines[-1].startswith("faults: "), done.stdout + done.stderr
    faults = Counter(line.split()[0] for line in lines[:-1])
    assert sum(faults.values()) == int(lines[-1].split()[1]) and done.returncode == (1 if faults else 0)
    return faults, lines


def slot_cases():
    tree = ast.parse(CASES.read_text())
    node = next(n for n in tree.body if isinstance(n, ast.Assign) and n.targets[0].id == "CASES")
    return ast.literal_eval(node.value)


@pytest.fixture(scope="module")
def case_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slots")
    subprocess.run([klayout_python(), str(CASES), str(folder)], check=True, timeout=120)
    return folder


@pytest.mark.parametrize("name", list(slot_cases()))
def test_slot_case(name, case_files):
    faults, _ = check([case_files / f"{name}.gds"])
    assert faults == Counter(slot_cases()[name][3])


def test_drawn_blocks_keep_wide_line_space():
    gds = [ROOT / "build" / "gds" / f"{b}.gds" for b in BLOCKS]
    missing = [str(p) for p in gds if not p.is_file()]
    assert not missing, f"not drawn (make layout): {missing}"
    faults, lines = check(gds)
    assert not faults, "\n".join(lines)

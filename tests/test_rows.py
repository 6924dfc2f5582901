"""What the results tables say each configuration simulates."""
from pathlib import Path

import pytest

from reetia.rows import drawn_cells, source_text

CASES = Path(__file__).parent / "cases" / "rows"


@pytest.mark.parametrize("case, drawn, source", [
    ("all_drawn", ["a", "b"], "all blocks extracted"),
    ("one_drawn", ["reetia_fb"], "extracted fb"),
    ("one_taken_away", ["reetia_core"], "extracted core"),
    ("none_drawn", [], "schematic"),
])
def test_source_of_a_configuration(case, drawn, source):
    config = CASES / f"{case}.toml"
    assert drawn_cells(config) == drawn
    assert source_text(config) == source

"""The specification's rows as the configurations in signoff/ give them, for the tables that the project writes."""

import tomllib
from pathlib import Path


def rows_of(config: Path) -> list:
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    for inc in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(Path(inc))
    return rows + data.get("spec", [])


def limit_text(row: dict) -> str:
    """A row's limit in words: its bounds and unit, its corners, its samples, stretch."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    if row.get("samples"):
        text += f", {row['samples']} seeds" + (f" ({row['statistic']})" if row.get("statistic") else " (each)")
    return text + (" (stretch)" if row.get("stretch") else "")


def drawn_cells(config: Path) -> list:
    """The cells that a configuration simulates from their layout: a layout under [library] covers every listed cell,
    and a [[cell]] entry adds or takes one away ("" for no layout)."""
    data = tomllib.loads(config.read_text())
    library = data.get("library", {})
    layout = {cell: library.get("layout", "") for cell in library.get("cells", [])}
    for cell in data.get("cell", []):
        if "layout" in cell:
            layout[cell["name"]] = cell["layout"]
    return [cell for cell, path in layout.items() if path]


def source_text(config: Path) -> str:
    """What a configuration's benches simulate: the schematic, one block extracted, or every block extracted."""
    data = tomllib.loads(config.read_text())
    cells, drawn = data.get("library", {}).get("cells", []), drawn_cells(config)
    if not drawn:
        return "schematic"
    if len(drawn) == len(cells) > 1:
        return "all blocks extracted"
    return "extracted " + ", ".join(cell.removeprefix("reetia_") for cell in drawn)

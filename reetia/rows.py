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

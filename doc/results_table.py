"""Writes the results tables of README.md and doc/datasheet.md from one whole `signoff run` of each configuration.

    python3 -m doc.results_table [RUN_FOLDER]      default build/signoff (each configuration's folder that
                                                   `make test` leaves)

Each table lies between the lines <!-- results: begin --> and <!-- results: end --> of its file (the table of the
loop at the crossings between <!-- crossings: begin --> and <!-- crossings: end -->, and the datasheet's table of the
feedback ranges between <!-- ranges: begin --> and <!-- ranges: end -->); this script writes
those lines and everything between them, and nothing else (the rest of both files is written by hand). Its input is
what signoff leaves in each configuration's folder: spec/values.csv (every row's figure at each corner or sample)
and report.json (each row's verdict, and the pending reason of a row that failed). The row names, limits and
definitions come from the configurations' own files. A row with no figure in the run, or a configuration with no
report, stops the script: a table is never written from part of a run.
"""

import csv
import json
import sys
from pathlib import Path

from reetia.rows import limit_text, rows_of, source_text

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"

# the configurations in the tables' order; each one's source (schematic or extractions) comes from its own file
CONFIGS = ("reetia", "reetia_mismatch", "reetia_modes", "reetia_neighbour", "reetia_schematic", "reetia_core", "reetia_bias", "reetia_park", "reetia_fb")

# the crossings of ff with the low supply that the loop's rows also hold at, on the schematic and on the extractions
CROSSINGS = ("ff_1v08_0c_bcs", "ff_1v08_100c_bcs")
CROSSING_CONFIGS = ("reetia_schematic", "reetia_loop")

# What a row's figure comes from where it is not the circuit's transistors.
SOURCE = {
    "model": "model vs all blocks extracted",
    "seq_bench": "RTL (Icarus)",
    "seq_reset": "RTL (Icarus)",
    "seq_flow": "routed (OpenROAD)",
    "compare": "all blocks extracted vs plain schematic",
}


def number(value: float) -> str:
    if value == int(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    a = abs(value)
    return f"{value:.0f}" if a >= 1000 else f"{value:.1f}" if a >= 100 else f"{value:.2f}" if a >= 1 else \
        f"{value:.3f}" if a >= 0.01 or value == 0 else f"{value:.2g}"


def at_point(where: str, corner: str, at: dict | None) -> bool:
    """Whether a values.csv place ("fast_hot", or "fast_hot rng=1.0" for a row with at) is the row's at this corner;
    a list in at (at = {part = [1, 2, 3]}) takes each of its values."""
    first, *pairs = where.split(" ")
    if first != corner or not all("=" in pair for pair in pairs):
        return False  # another corner, or a sample ("typ sample 3")
    got = dict(pair.split("=", 1) for pair in pairs)
    want = at or {}
    return set(got) == set(want) and all(
        float(got[k]) in [float(x) for x in (v if isinstance(v, list) else [v])] for k, v in want.items())


def values_of(folder: Path) -> dict:
    values = {}
    csv_path = folder / "spec" / "values.csv"
    if csv_path.exists():
        with open(csv_path) as f:
            for rec in csv.DictReader(f):
                values.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
    return values


def verdicts_of(folder: Path) -> dict:
    """{row: its item in report.json's spec check}; {} where the configuration has no spec check."""
    checks = json.loads((folder / "report.json").read_text())["checks"]
    return {i["name"]: i for i in checks["spec"]["items"]} if "spec" in checks else {}


def state_text(item: dict) -> str:
    """A row's verdict in the tables' words: met or not met, and pending where signoff/pending lists it."""
    return {"pass": "met", "fail": "**not met**"}.get(item["status"], item["status"]) + \
        " (pending)" * bool(item.get("pending"))


# the feedback ranges: the deck parameter rng of each, and the name of its rows' suffix
RANGES = (("20 kohm", None, ""), ("10 kohm", 1, "_r10"), ("40 kohm", 2, "_r40"))


def ranges_table(run: Path) -> list:
    """Each range's rows side by side (signoff/reetia.toml's default range, signoff/reetia_ranges.toml's _r10 and _r40
    rows): the worst figure over the four corners, its corner, and the verdict."""
    rows, values, verdict = [], {}, {}
    for name in ("reetia", "reetia_ranges"):
        rows += rows_of(Path(f"signoff/{name}.toml"))
        values |= values_of(run / name)
        verdict |= verdicts_of(run / name)
    lines = ["| figure (bench) | limit | " + " | ".join(r[0] for r in RANGES) + " |", "|---|---|---|---|---|"]
    for row10 in [r for r in rows if r["name"].endswith("_r10")]:
        base = row10["name"].removesuffix("_r10")
        cells = []
        for _, code, suffix in RANGES:
            if code is None:
                same = [r for r in rows if r["figure"] == row10["figure"] and not r.get("at") and not
                        r.get("samples") and not r.get("corners") and not r.get("stretch")]
                if not same:
                    raise SystemExit(f"results_table: no default-range row for {row10['figure']}")
                row = same[0]
            else:
                row = next(r for r in rows if r["name"] == base + suffix)
            got = values.get(row["name"], [])
            found = [(v, c) for c in CORNERS for where, v in got if at_point(where, c, row.get("at"))]
            if len(found) != len(CORNERS) or row["name"] not in verdict:
                raise SystemExit(f"results_table: row {row['name']} lacks a figure or verdict in {run}")
            worst = min(found) if "min" in row else max(found)
            state = {"pass": "", "fail": ", **not met**"}.get(verdict[row["name"]]["status"], ", ?")
            cells.append(f"{number(worst[0])} ({worst[1]}{state})")
        lines.append(f"| {row10['figure'].split('.')[1]} ({row10['figure'].split('.')[0]}) | {limit_text(row10)} | "
                     + " | ".join(cells) + " |")
    return lines


def crossings_table(run: Path) -> list:
    """The loop's rows at CROSSINGS, every range, on the schematic (reetia_schematic) and on the four drawn blocks'
    extractions (reetia_loop): a row a line, a crossing a column, and the row's verdict over all its corners."""
    lines = ["| row (bench) | limit | source | " + " | ".join(CROSSINGS) + " | state |",
             "|---|---|---|" + "---|" * len(CROSSINGS) + "---|"]
    for name in CROSSING_CONFIGS:
        folder = run / name
        verdict, values = verdicts_of(folder), values_of(folder)
        for row in rows_of(Path(f"signoff/{name}.toml")):
            got = values.get(row["name"], [])
            cells = [[v for where, v in got if at_point(where, corner, row.get("at"))] for corner in CROSSINGS]
            if not all(len(c) == 1 for c in cells) or row["name"] not in verdict:
                raise SystemExit(f"results_table: {name} row {row['name']} lacks a figure at a crossing or a verdict")
            state = state_text(verdict[row["name"]])
            lines.append(f"| {name}: {row['name']} ({row['figure'].split('.')[0]}) | {limit_text(row)} | "
                         f"{source_text(Path(f'signoff/{name}.toml'))} | "
                         + " | ".join(number(c[0]) for c in cells) + f" | {state} |")
    return lines


def table(run: Path, with_about: bool) -> list:
    lines = []
    head = "| row (bench) | " + ("definition | " if with_about else "") + "limit | source | " + \
        " | ".join(CORNERS) + " | state |"
    lines += [head, "|" + "---|" * (head.count("|") - 1)]
    for name in CONFIGS:
        source = source_text(Path(f"signoff/{name}.toml"))
        folder = run / name
        verdict, values = verdicts_of(folder), values_of(folder)
        for row in rows_of(Path(f"signoff/{name}.toml")):
            got = values.get(row["name"])
            if not got or (row["name"] not in verdict and not row.get("stretch")):
                raise SystemExit(f"results_table: {name} row {row['name']} has no figure or verdict in {folder}")
            bench = row["figure"].split(".")[0]
            cells = []
            for corner in CORNERS:
                at = [v for where, v in got if at_point(where, corner, row.get("at"))]
                samples = [v for where, v in got if where.startswith(corner + " sample")]
                # a row judged on a statistic of its samples: signoff records the statistic itself, its where
                # naming it ("typ, sigma of 40 samples")
                stat = [(where, v) for where, v in got if where.startswith(corner + ", ")]
                if stat:
                    cells.append(f"{number(stat[0][1])} ({stat[0][0].removeprefix(corner + ', ')})")
                elif samples:
                    cells.append(f"{number(min(samples))} to {number(max(samples))} ({len(samples)} seeds)")
                elif len(at) > 1:
                    worst = min(at) if "min" in row else max(at)
                    cells.append(f"{number(worst)} (worst of {len(at)} runs)")
                else:
                    cells.append(number(at[0]) if at else "")
            if row.get("stretch"):
                # a stretch row gates nothing, and the report gives it no verdict: every figure against its limits
                met = all(row.get("min", -float("inf")) <= v <= row.get("max", float("inf")) for _, v in got)
                item = {"status": "pass" if met else "fail"}
            else:
                item = verdict[row["name"]]
            state = state_text(item) + " (stretch)" * bool(row.get("stretch"))  # a stretch row is never pending
            label = ("project: " if row["about"].startswith("project row") else "") + f"{row['name']} ({bench})"
            if name != "reetia":
                label = f"{name}: {label}"
            about = row["about"].removeprefix("project row: ")
            lines.append(f"| {label} | " + (f"{about} | " if with_about else "") + f"{limit_text(row)} | "
                         f"{SOURCE.get(bench, source)} | " + " | ".join(cells) + f" | {state} |")
    return lines


def write(path: Path, lines: list, begin: str = BEGIN, end: str = END) -> None:
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"results_table: {path} needs one {begin} line and one {end} line")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)
    print(f"wrote {len(lines) - 2} rows into {path}")


def main(argv: list) -> int:
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff")
    write(Path("README.md"), table(run, with_about=False))
    write(Path("doc/datasheet.md"), table(run, with_about=True))
    for path in (Path("README.md"), Path("doc/datasheet.md")):
        write(path, crossings_table(run), "<!-- crossings: begin -->", "<!-- crossings: end -->")
    write(Path("doc/datasheet.md"), ranges_table(run), "<!-- ranges: begin -->", "<!-- ranges: end -->")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

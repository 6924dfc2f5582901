"""Figures of flow/seq_flow.sh, read from the flow's and the timer's reports in its work folder.

Usage: python3 flow/seq_figures.py WORK. Prints "name = number" lines; exits non-zero with no figure when a
report is missing or a line it needs is not there.
"""
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


class Unread(Exception):
    pass


def text(path):
    if not path.is_file():
        raise Unread(f"missing report {path}")
    return path.read_text()


def route_violations(work):
    """Detailed routing's DRC count after its last iteration, and the final DRC report agreeing with it."""
    base = "ihp-sg13g2/reetia_seq/base"
    log = text(work / "logs" / base / "5_2_route.log")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise Unread("5_2_route.log has no 'Number of violations' line")
    rpt = text(work / "reports" / base / "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", rpt, re.M))
    if listed != int(counts[-1]):
        raise Unread(f"the route log says {counts[-1]} violations, its DRC report lists {listed}")
    return int(counts[-1])


def slacks(report, what):
    found = [float(m.group(1)) for m in map(SLACK.match, report.splitlines()) if m]
    if not found:
        raise Unread(f"no slack in the {what} report")
    return found


def corner_figures(work, corner):
    d = work / f"sta_{corner}"
    setup = min(slacks(text(d / "setup.rpt"), f"{corner} setup"))
    hold = min(slacks(text(d / "hold.rpt"), f"{corner} hold"))
    # report_worst_slack must agree with the worst path reports
    for name, value in (("worst_max.rpt", setup), ("worst_min.rpt", hold)):
        m = re.search(r"worst slack (?:max|min) (-?\d+\.\d+)", text(d / name))
        if not m:
            raise Unread(f"{corner} {name} has no worst slack line")
        if abs(float(m.group(1)) - value) > 1e-4:
            raise Unread(f"{corner} {name} gives {m.group(1)}, the path report {value}")
    # the clock gate's checks: one setup and one hold path ending at the OR cell, clk on its A pin
    gating = text(d / "gating.rpt")
    paths = [p for p in gating.split("Startpoint:")[1:] if "clock gating-check end-point" in p]
    kinds = {}
    for p in paths:
        if not re.search(r"u_cg\.u_or/A \(sg13g2_or2_1\)", p) or "Endpoint: u_cg.u_or " not in p:
            raise Unread(f"{corner}: a clock gating check that is not at u_cg.u_or's clock pin A")
        kind = re.search(r"Path Type: (max|min)", p)
        if not kind:
            raise Unread(f"{corner}: a clock gating path without its type")
        kinds.setdefault(kind.group(1), []).extend(slacks(p, f"{corner} gating"))
    if set(kinds) != {"max", "min"}:
        raise Unread(f"{corner}: the clock gate's setup and hold checks are not both reported")
    # the hold check on the edge that ends clk's low phase (the SDC's multicycle): launch and capture edges equal
    for p in paths:
        if "Path Type: min" in p:
            edges = re.findall(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+clock clk \((rise|fall) edge\)", p, re.M)
            if len(edges) != 2 or edges[0] != edges[1]:
                raise Unread(f"{corner}: the clock gate's hold is not checked on its own rising edge: {edges}")
    # the worst slacks include the gate's checks
    setup = min(setup, min(kinds["max"]))
    hold = min(hold, min(kinds["min"]))
    # the parasitics: every driver annotated but a clock tree's dummy load (an output that drives nothing)
    ann = text(d / "annotation.rpt")
    m = re.search(r"Found (\d+) unannotated drivers\.", ann)
    if not m:
        raise Unread(f"{corner}: no parasitic annotation summary")
    unannotated = re.findall(r"^\s+(\S+)\s*$", ann.split("unannotated drivers.")[1].split("Found")[0], re.M)
    if len(unannotated) != int(m.group(1)) or any(not u.startswith("clkload") for u in unannotated):
        raise Unread(f"{corner}: drivers without parasitics: {unannotated}")
    return {
        f"setup_slack_{corner}_ns": setup,
        f"hold_slack_{corner}_ns": hold,
        f"gating_setup_slack_{corner}_ns": min(kinds["max"]),
        f"gating_hold_slack_{corner}_ns": min(kinds["min"]),
    }


def derate_pct(work):
    """The least derate, in %, over cells and nets, early and late, from the SDC that the timer wrote back."""
    factors = {}
    for corner in ("slow", "fast"):
        for line in text(work / f"sta_{corner}" / "readback.sdc").splitlines():
            if not line.startswith("set_timing_derate"):
                continue
            words = line.split()
            if "-data" in words or "-clock" in words:
                raise Unread(f"a derate for data or clocks alone: {line}")
            value = float(words[-1])
            types = [t for t in ("cell_delay", "net_delay") if f"-{t}" in words] or ["cell_delay", "net_delay"]
            sides = [s for s in ("early", "late") if f"-{s}" in words] or ["early", "late"]
            for t in types:
                for s in sides:
                    factors.setdefault((corner, t, s), []).append(value)
    need = {(c, t, s) for c in ("slow", "fast") for t in ("cell_delay", "net_delay") for s in ("early", "late")}
    if set(factors) != need:
        raise Unread(f"derates missing from the timer's SDC: {sorted(need - set(factors))}")
    margins = [(1 - v) if s == "early" else (v - 1) for (c, t, s), vs in factors.items() for v in vs]
    return 100 * min(margins)


def main():
    work = Path(sys.argv[1])
    try:
        figures = {"route_violations": route_violations(work)}
        for corner in ("slow", "fast"):
            figures.update(corner_figures(work, corner))
        figures["derate_pct"] = derate_pct(work)
    except Unread as e:
        print(f"seq_figures: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

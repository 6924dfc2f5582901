"""Drawing helpers shared by the layout scripts: the kit's PCells, layers, boxes, wires, vias, devices, labels."""
import math
import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

KL = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KL, KL + "/pycell4klayout-api/source/python"]
# The kit's PCell library writes each preprocessed module to one fixed name in the temp folder and deletes it after
# loading, so two runs at once (signoff builds its planted faults in parallel) take each other's file away: each run
# gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="reetia_layout_")
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- layers (GDS layer, datatype) ----
LAY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
       1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0),          # metals by level
       "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "V5": (125, 0)}       # cut above each level
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

ly = db.Layout()
ly.dbu = 0.001
top = None


def start(name):
    """The top cell that the helpers below draw into."""
    global top
    top = ly.create_cell(name)
    return top


def check_sizes(netlist, dev, others=0):
    """Assert that every device of the table has the schematic's W, L and fingers, and that the schematic has no
    device beyond the table and `others` more; returns the schematic's text."""
    text = open(os.path.join(ROOT, netlist)).read()
    for name, (kind, w, l, ng) in dev.items():
        m = re.search(rf"^X{name}\s.*sg13_lv_{kind}\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)\s*$", text, re.M)
        assert m and (float(m[1]), float(m[2]), int(m[3])) == (w, l, ng), f"{name} differs from the schematic"
    assert len(re.findall(r"^X", text, re.M)) == len(dev) + others, "a device of the schematic is not in the table"
    return text


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAY[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(m, *pts, w=0.3):
    """A Manhattan wire of width w on metal m through the points."""
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        assert x1 == x2 or y1 == y2
        rect(m, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def via(x, y, lo, hi, nx=1, ny=1, tight=False):
    """Cuts from metal lo up to metal hi (at most 5), nx by ny of them centred on (x, y), with a pad on each metal
    (tight: pads only 0.05 past the cuts, for a via on a bar or a line that gives the pad its area)."""
    sx, sy = nx * 0.41 - 0.22, ny * 0.41 - 0.22
    ex = 0.05 if tight else 0.1
    for m in range(lo, hi + 1):
        ey = 0.05 if m == 1 or tight else 0.1  # Metal1 ends 0.05 past the cut (a strap's height), others 0.1 (area)
        rect(m, x - sx / 2 - ex, y - sy / 2 - ey, x + sx / 2 + ex, y + sy / 2 + ey)
    for m in range(lo, hi):
        for i in range(nx):
            for j in range(ny):
                cx, cy = x - sx / 2 + 0.095 + 0.41 * i, y - sy / 2 + 0.095 + 0.41 * j
                rect(f"V{m}", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def pcell(name, **params):
    """A PCell of SG13_dev with its parameters asserted (an unknown name or a bad value fails silently)."""
    cell = ly.create_cell(name, "SG13_dev", params)
    assert cell is not None and not cell.dbbox().empty(), f"{name} {params}"
    got = cell.pcell_parameters_by_name()
    assert all(str(got[key]) == str(value) for key, value in params.items()), f"{name}: {params} became {got}"
    return cell


def shapes(cell, layer):
    return sorted({(b.left, b.bottom, b.right, b.top) for b in
                   (s.dbox for s in cell.each_shape(ly.layer(*LAY[layer])) if s.is_box())})


def mos(dev, x, y, flip=False, d=None, s=None, dummy=False, split=1, gx=(0, 0), sw=0.4, dw=0.4):
    """Device dev = (PCell, W um, L um, fingers) of a table (or one of `split` equal parts of it) with its channel's lower left at (x, y).
    Gate strap on top (at the bottom if flip); sources (even diffusions) on a Metal1 strap on the other side, or on a
    Metal2 bar at height s over y; drains (odd diffusions) on a Metal2 bar at height d (default mid-channel).
    A dummy has every diffusion on its sources and its gate tied to them.  gx widens the gate strap (left, right).
    Returns the pins: g (Metal1), s (Metal1 or Metal2), d (Metal2) as boxes, and the device's outline."""
    kind, w, l, n = dev
    name = f"{kind} {w:g}/{l:g}"
    w, n = w / split, n // split
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(n))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    strips, gates = shapes(cell, 1), shapes(cell, "GatPoly")
    act = cell.dbbox_per_layer(ly.layer(*LAY["Activ"]))
    assert len(gates) == n and all(abs(g[2] - g[0] - l) < 1e-6 for g in gates), f"{name}: gates {gates}"
    assert len(strips) == n + 1 and abs(act.height() - max(w / n, 0.3)) < 1e-6, f"{name}: outline {act}"
    h = act.height()
    Y = (lambda v: y + h - v) if flip else (lambda v: y + v)
    pt, st = max(g[3] for g in gates), max(t[3] for t in strips)
    # gate strap
    gy1 = max(pt, st + 0.18, h / 2 + 0.335)   # clear of the strips and of a drain pad on a short finger
    cx = [(g[0] + g[2]) / 2 for g in gates]
    xa = min(gates[0][0], cx[0] - 0.15) - gx[0]
    xb = max(gates[-1][2], cx[-1] + 0.15) + gx[1]
    if dummy:
        xa = min(xa, strips[0][0])
        rect(1, x + strips[0][0], Y(st), x + strips[0][2], Y(gy1))
    rect("GatPoly", x + xa, Y(pt), x + xb, Y(gy1 + 0.3))
    rect(1, x + xa, Y(gy1), x + xb, Y(gy1 + 0.3))
    for c in cx:
        rect("Cont", x + c - 0.08, Y(gy1 + 0.07), x + c + 0.08, Y(gy1 + 0.23))
    pins = {"g": db.DBox(x + xa, Y(gy1), x + xb, Y(gy1 + 0.3))}
    # sources and drains
    srcs = strips if dummy else strips[0::2]
    drns = [] if dummy else strips[1::2]

    def bar(group, height):
        rows = max(1, int((dw - 0.1 + 0.22) / 0.41))
        for t in group:
            c, hp = x + (t[0] + t[2]) / 2, max(0.31, rows * 0.41 - 0.12) / 2   # one Metal1 pad over the cuts
            rect(1, c - 0.15, y + height - hp, c + 0.15, y + height + hp)
            for j in range(rows):
                cy = y + height - (rows - 1) * 0.205 + 0.41 * j
                rect("V1", c - 0.095, cy - 0.095, c + 0.095, cy + 0.095)
        hw = math.ceil(max(dw, 0.15 / (group[-1][2] - group[0][0] + 0.1)) * 100) / 200   # a short bar keeps its area
        box = db.DBox(x + group[0][0] - 0.05, y + height - hw, x + group[-1][2] + 0.05, y + height + hw)
        rect(2, box.left, box.bottom, box.right, box.top)
        return box

    if s is None:
        sb = st - max(t[3] - t[1] for t in strips)  # the strips' bottom
        for t in srcs:
            rect(1, x + t[0], Y(sb), x + t[2], Y(sb - 0.25))
        pins["s"] = db.DBox(x + srcs[0][0], Y(sb - 0.25), x + srcs[-1][2], Y(sb - 0.25 - sw))
        rect(1, pins["s"].left, pins["s"].bottom, pins["s"].right, pins["s"].top)
    else:
        pins["s"] = bar(srcs, s)
    if drns:
        pins["d"] = bar(drns, h / 2 if d is None else d)
    pins["box"] = db.DBox(x, y, x + act.width(), y + h)
    return pins


def label(net, m, x, y):
    """A net's name on metal m's label datatype, at a point over that metal."""
    top.shapes(ly.layer(*LABEL[m])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def tap(kind, x, y, w, l):
    """A substrate (ptap1) or n-well (ntap1) tie, Activ from (x, y), w by l um."""
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u")
    act = cell.dbbox_per_layer(ly.layer(*LAY["Activ"]))
    assert abs(act.width() - w) < 1e-6 and abs(act.height() - l) < 1e-6, f"{kind}: {act}"
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def write():
    """The top cell's GDS, build/gds/NAME.gds."""
    os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
    ly.write(os.path.join(ROOT, f"build/gds/{top.name}.gds"))

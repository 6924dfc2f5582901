"""reetia_fb layout: the feedback network of spice/reetia_fb.spice, from the kit's SG13_dev PCells.

Run by `make layout` with $PYTHON_EXE (KLayout's Python); writes build/gds/reetia_fb.gds.
Floorplan (x to the right; um), the block standing at the right of the core:
  y 0    vss rail.  At the left the switch band: three rows (40, 20 and 10 kohm from the bottom), each the loop
         switch (NMOS, PMOS) with q on its left, then the load switch (PMOS, NMOS), the PMOS in one n-well; q's line
         on the left edge; a corridor of the six select lines and the risers of o40, o10, o20 and out at its right.
         At the right the decoder: NMOS on the vss rail, a channel of Metal2 tracks, PMOS hanging from its vdd rail.
  y 17   The Rf array over the decoder: 14 rppd segments and a dummy at each end, the 10, 20 and 40 kohm chains from
         the left, each with both ends at the top; the o and iin lines (Metal4) above it.
  top    Cf10 over the switch band, Cf20 and Cf40 over the array; their bottom plates (iin) joined on Metal5.
The ports: q and cca on the left edge, out and iin on the right edge, range0 and range1 at the bottom edge.
"""
import re

import klayout.db as db

import kit
from kit import LAY, label, ly, pcell, rect, tap, via, wire

# ---- devices: (PCell, W um, L um, fingers), as spice/reetia_fb.spice has them ----
DEV = {
    "I0N": ("nmos", 0.5, 0.13, 1), "I0P": ("pmos", 1, 0.13, 1), "I1N": ("nmos", 0.5, 0.13, 1),
    "I1P": ("pmos", 1, 0.13, 1),
    "A1N": ("nmos", 0.5, 0.13, 1), "A2N": ("nmos", 0.5, 0.13, 1), "A1P": ("pmos", 2, 0.13, 1),
    "A2P": ("pmos", 2, 0.13, 1),
    "B1N": ("nmos", 0.5, 0.13, 1), "B2N": ("nmos", 0.5, 0.13, 1), "B1P": ("pmos", 2, 0.13, 1),
    "B2P": ("pmos", 2, 0.13, 1),
    "C1N": ("nmos", 0.5, 0.13, 1), "C2N": ("nmos", 0.5, 0.13, 1), "C1P": ("pmos", 2, 0.13, 1),
    "C2P": ("pmos", 2, 0.13, 1),
    "D1N": ("nmos", 1, 0.13, 1), "D1P": ("pmos", 2, 0.13, 1), "D2N": ("nmos", 1, 0.13, 1),
    "D2P": ("pmos", 2, 0.13, 1), "D4N": ("nmos", 1, 0.13, 1), "D4P": ("pmos", 2, 0.13, 1),
    "DAN": ("nmos", 0.5, 0.13, 1), "DAP": ("pmos", 1, 0.13, 1),
}
for k in ("10", "20", "40"):
    DEV |= {f"Q{k}N": ("nmos", 40, 0.13, 4), f"Q{k}P": ("pmos", 80, 0.13, 8),
            f"O{k}N": ("nmos", 8, 0.13, 1), f"O{k}P": ("pmos", 16, 0.13, 2)}
CF = {"10": (25.08, 25.08), "20": (17.3, 17.3), "40": (14.3, 14.3)}    # cap_cmim w, l (um)
# Rf: rppd 1 um wide, each range N equal segments in series.  A segment is 260 ohm/sq over the model's effective
# width (w + 6 nm in the subcircuit, + 6 nm more by the model's xw: 256.9 ohm/um) plus its two heads (rzspec
# 35 ohm um / w, 70 ohm), so N segments of the single device's R total carry 2N heads: each range's unit is
# (R / N - 70 ohm) / 256.9 ohm/um, on the 5 nm grid.
# (segments, unit um); at typ 10.039, 20.006 and 39.951 kohm, against 10.038, 20.007 and 39.944 for the single devices
RF = {"10": (2, 19.265), "20": (4, 19.195), "40": (8, 19.165)}

# The table is the schematic's: check it against spice/reetia_fb.spice, the one source of the sizes.
_spice = kit.check_sizes("spice/reetia_fb.spice", DEV, others=sum(n for n, _ in RF.values()) + len(CF))
for k, (w, l) in CF.items():
    assert re.search(rf"^XCF{k} o{k} iin cap_cmim w={w}u l={l}u\s*$", _spice, re.M), f"Cf{k}"
for k, (n, l) in RF.items():
    segs = re.findall(rf"^XRF{k}[A-H] (\S+)\s+(\S+)\s+vss rppd w=1u l=([\d.]+)u b=0\s*$", _spice, re.M)
    assert len(segs) == n and all(float(s[2]) == l for s in segs), f"Rf{k} segments"
    assert segs[0][0] == f"o{k}" and segs[-1][1] == "iin", f"Rf{k} ends"
    assert all(a[1] == b[0] for a, b in zip(segs, segs[1:])), f"Rf{k} not in series"

top = kit.start("reetia_fb")


def mos(name, *args, **kwargs):
    """Device `name` of the table: kit.mos."""
    return kit.mos(DEV[name], *args, **kwargs)


def yc(box):
    return box.center().y


# =====================================================================================================================
# Floorplan (um)
YN = 1.8                  # the switch rows' and the decoder NMOS's channels start here, over the vss rail
ROWS = {"40": YN, "20": YN + 12.2, "10": YN + 24.4}  # the switch rows, bottom to top
QBAR, OBAR = 2.5, 7.5     # a row's q and out bars, its o bar, over the row's bottom
XN, XP, XLP, XLN = 3.4, 6.8, 11.9, 16.0              # loop NMOS, loop PMOS, load PMOS, load NMOS
WELLTIE, SUBTIE = 13.7, 17.3                         # the well's ties, the second substrate ties
CORR = {"s40": 18.9, "s40b": 19.5, "s20": 20.1, "s20b": 20.7, "s10": 21.3, "s10b": 21.9}   # select lines (Metal3)
RISE = {"o40": 22.7, "o10": 24.6, "o20": 26.5, "out": 28.4}                                 # risers (Metal3)
XD = 30.8                 # the decoder's first column
XVS = XD - 1.5            # vss up to the array's dummies (Metal3)
XHOP = XD - 0.6           # the decoder's tracks hop to Metal4 here, on to the corridor and the left edge
YD = 13.9                 # the decoder's vdd rail, Metal1 YD .. YD + 1
CH = {net: 3.9 + 0.65 * k for k, net in enumerate(   # the decoder channel's Metal2 tracks
    "range0 range1 r0b r1b s10 s40 s20 s10b s20b s40b cca".split())}
XA, YA, PITCH = XD, 16.9, 1.9                        # the Rf array: first poly's left edge, bodies' bottom, pitch
W = XA + 16 * PITCH
YO = {"o10": 37.5, "o20": 38.3, "o40": 39.1, "iin": 40.0}   # lines over the array (Metal4)
YOUT = 2.9                # out on Metal4 to the right edge
YVDD = 14.4               # the switch band's well ties to the decoder's vdd rail (Metal4)

# ---- rails and their ties ----
rect(1, 0, 0, W, 1.0)
tap("ptap1", 0.5, 0, W - 1, 1)
rect(1, XVS + 0.6, YD, W, YD + 1.0)
tap("ntap1", XD, YD, W - 0.5 - XD, 1)

# ---- the switch band: a row a range, q at the left ----------------------------------------------------------------
# q on a Metal2 bar low over the loop switch's drains, o high over every source, out low over the load switch's
# drains, 5 um apart to keep q's bar off o's.  The load switch (8 um fingers) sits 2 um up, so that its gate strap
# lines up with the loop's.
sw = {}
for k, y in ROWS.items():
    sw[k] = {"qn": mos(f"Q{k}N", XN, y, d=QBAR, s=OBAR, dw=0.8), "qp": mos(f"Q{k}P", XP, y, d=QBAR, s=OBAR, dw=0.8),
             "op": mos(f"O{k}P", XLP, y + 2, d=QBAR - 2, s=OBAR - 2),
             "on": mos(f"O{k}N", XLN, y + 2, d=QBAR - 2, s=OBAR - 2)}
    tap("ntap1", WELLTIE, y, 1, 10)                              # the well's tie, between the load PMOS and NMOS
tap("ptap1", 1.9, 1.0, 1, ROWS["10"] + 10 - 1.0)             # substrate ties beside the NMOS, on the vss rail
tap("ptap1", SUBTIE, 1.0, 1, ROWS["10"] + 10 - 1.0)
for x0 in (1.9, SUBTIE):
    rect(1, x0 + 0.08, 0.5, x0 + 0.92, 1.5)                    # their Metal1 onto the rail's
rect("NWell", XP - 0.4, YN - 0.31, WELLTIE + 1.3, ROWS["10"] + 10.31)
assert sw["40"]["qn"]["box"].right + 0.31 <= XP - 0.4 and XLN - 0.31 >= WELLTIE + 1.3, "NMOS too near the well"

# ---- the decoder: NMOS on the vss rail (gate up), PMOS hanging from its vdd rail (gate down) ----------------------
# one column a gate input: (NMOS, PMOS, gate net, drain net, PMOS source bar, PMOS drain bar); series PMOS pairs
# share a bar at 1.5 (a1, b1, c1); a second NOR input's column has its NMOS drain alone on the output's line
COLS = [("I0N", "I0P", "range0", "r0b", None, None), ("I1N", "I1P", "range1", "r1b", None, None),
        ("A1N", "A1P", "r0b", "s10", 1.5, 0.5), ("A2N", "A2P", "range1", "s10", None, 1.5),
        ("B1N", "B1P", "r1b", "s40", 1.5, 0.5), ("B2N", "B2P", "range0", "s40", None, 1.5),
        ("C1N", "C1P", "s10", "s20", 1.5, 0.5), ("C2N", "C2P", "s40", "s20", None, 1.5),
        ("D1N", "D1P", "s10", "s10b", None, None), ("D2N", "D2P", "s20", "s20b", None, None),
        ("D4N", "D4P", "s40", "s40b", None, None), ("DAN", "DAP", "s40", "cca", None, None)]
dec = []
for i, (n, p, g, d, sp, dp) in enumerate(COLS):
    x = XD + 2.0 * i
    hp = DEV[p][1]
    dec.append((mos(n, x, YN, sw=0.7), mos(p, x, YD - 0.6 - hp, flip=True, s=sp, d=dp, sw=0.7)))
rect("NWell", XD - 0.4, YD - 0.6 - 2 - 0.31, W - 0.26, YD + 1.24)

# ---- the Rf array: dummy, 10 kohm (2), 20 kohm (4), 40 kohm (8), dummy ----
ORDER = ["d"] + ["10"] * 2 + ["20"] * 4 + ["40"] * 8 + ["d"]
seg = []
for i, k in enumerate(ORDER):
    l = RF["20" if k == "d" else k][1]                                 # a dummy is a 20 kohm segment
    cell = pcell("rppd", w="1u", l=f"{l:g}u", b="0")
    assert abs(cell.dbbox_per_layer(ly.layer(128, 0)).height() - l) < 1e-6
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(XA + PITCH * i, YA))))
    seg.append((k, XA + PITCH * i, YA + l))                            # range, left edge, body's top

# ---- the caps: Cf10 over the switch band, Cf20 and Cf40 over the array ----
CAPX = {"10": 0.6, "20": 27.1, "40": W - 0.6 - CF["40"][0]}
CAPY = {"10": YO["o10"] + 2.3, "20": YO["o20"] + 2.3, "40": YO["o40"] + 2.3}
for k, (w, l) in CF.items():
    cell = pcell("cmim", w=f"{w}u", l=f"{l}u")
    assert cell.dbbox_per_layer(ly.layer(36, 0)) == db.DBox(0, 0, w, l)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(CAPX[k], CAPY[k]))))
assert CAPX["10"] + CF["10"][0] + 0.6 < CAPX["20"] - 0.6 and CAPX["20"] + CF["20"][0] + 1.2 < CAPX["40"] - 0.6

# =====================================================================================================================
# Wires
# ---- the switch rows: the bars of q, o and out, the gates ----
for k, y in ROWS.items():
    row = sw[k]
    wire(2, (0.75, y + QBAR), (row["qp"]["d"].right, y + QBAR), w=0.8)          # q
    wire(2, (row["qn"]["s"].left, y + OBAR), (RISE[f"o{k}"], y + OBAR), w=0.8)   # o
    wire(2, (row["op"]["d"].left, y + QBAR), (RISE["out"], y + QBAR), w=0.4)    # out
    via(0.75, y + QBAR, 2, 3, 2, 2)
    via(RISE[f"o{k}"], y + OBAR, 2, 3, 1, 2)
    via(RISE["out"], y + QBAR, 2, 3)
    # s_kb: the two PMOS gate straps joined, then on Metal2 to its select line
    g = row["qp"]["g"]
    rect(1, g.right - 0.1, g.bottom, row["op"]["g"].left + 0.1, g.top)
    via(row["op"]["g"].center().x, yc(g), 1, 2)
    wire(2, (row["op"]["g"].center().x, yc(g)), (CORR[f"s{k}b"], yc(g)))
    via(CORR[f"s{k}b"], yc(g), 2, 3)
    # s_k: the two NMOS gate straps by Metal1 over the PMOS straps, then on Metal2 to its select line
    xa, xb, ys = row["qn"]["g"].left + 0.3, row["on"]["g"].right - 0.3, y + 11.2
    wire(1, (xa, yc(g)), (xa, ys), (xb, ys), (xb, yc(g)))
    via(xb, ys, 1, 2)
    wire(2, (xb, ys), (CORR[f"s{k}"], ys))
    via(CORR[f"s{k}"], ys, 2, 3)
    # the well's tie
    via(WELLTIE + 0.5, y + 5, 1, 3)
wire(3, (0.75, ROWS["40"] + QBAR), (0.75, ROWS["10"] + QBAR), w=1.2)                # q's line
wire(3, (WELLTIE + 0.5, ROWS["40"] + 5), (WELLTIE + 0.5, ROWS["10"] + 5), w=0.4)      # vdd for the well
via(WELLTIE + 0.5, YVDD, 3, 4)
wire(4, (WELLTIE + 0.5, YVDD), (XHOP, YVDD), w=0.4)
via(XHOP, YVDD, 1, 4)

# ---- the decoder: gate lines (Metal1), drain lines (Metal3), the tracks (Metal2) ----
TAPS = {net: [XHOP] if net in CORR or net == "cca" else [] for net in CH}
for (n, p, g, d, sp, dp), (pn, pp) in zip(COLS, dec):
    xg = pn["g"].center().x
    wire(1, (xg, yc(pn["g"])), (xg, yc(pp["g"])), w=0.2)
    via(xg, CH[g], 1, 2)
    TAPS[g].append(xg)
    xd = pn["d"].center().x
    ends = [yc(pn["d"])] + ([yc(pp["d"])] if dp is None or sp is not None else [])
    for y0 in ends:
        via(xd, y0, 2, 3, tight=True)
    wire(3, (xd, min(ends + [CH[d]])), (xd, max(ends + [CH[d]])), w=0.2)
    via(xd, CH[d], 2, 3)
    TAPS[d].append(xd)
for a, b in ((2, 3), (4, 5), (6, 7)):                                          # a1, b1, c1: the series PMOS
    rect(2, dec[a][1]["s"].left, dec[a][1]["s"].bottom, dec[b][1]["d"].right, dec[a][1]["s"].top)
for net, x0 in (("range0", XD + 1.4), ("range1", XD + 3.4)):                   # the inputs from the bottom edge
    wire(3, (x0, 0.3), (x0, CH[net]), w=0.3)
    via(x0, CH[net], 2, 3)
    TAPS[net].append(x0)
for net, xs in TAPS.items():
    wire(2, (min(xs) - 0.2, CH[net]), (max(xs) + 0.2, CH[net]), w=0.3)
# the select lines: each track by Metal4 to its line in the corridor, the line up to its row
for net, x0 in CORR.items():
    via(XHOP, CH[net], 2, 4)
    wire(4, (x0, CH[net]), (XHOP, CH[net]), w=0.3)
    via(x0, CH[net], 3, 4)
    k = net[1:3]
    y_top = ROWS[k] + 11.2 if not net.endswith("b") else yc(sw[k]["qp"]["g"])
    wire(3, (x0, CH[net]), (x0, y_top), w=0.2)
# cca to the left edge
via(XHOP, CH["cca"], 2, 4)
wire(4, (0.15, CH["cca"]), (XHOP, CH["cca"]), w=0.3)
# out down its riser and on Metal4 to the right edge
wire(3, (RISE["out"], YOUT), (RISE["out"], ROWS["10"] + QBAR), w=0.4)
via(RISE["out"], YOUT, 3, 4)
wire(4, (RISE["out"], YOUT), (W - 0.3, YOUT), w=0.6)

# ---- the Rf array: the chains joined at their heads, the dummies shorted to vss ----
HB, HT = -0.28, 0.28          # the heads' Metal1 centres below the body and over its top


def head(i, top_end):
    k, x0, yt = seg[i]
    return x0 + 0.5, (yt + HT if top_end else YA + HB)


start = 1
for k, (n, _) in RF.items():
    idx = list(range(start, start + n))
    for j, (a, b) in enumerate(zip(idx, idx[1:])):
        (xa, ya), (xb, _) = head(a, j % 2 == 1), head(b, j % 2 == 1)
        rect(1, xa - 0.48, ya - 0.15, xb + 0.48, ya + 0.15)
    for i, net in ((idx[0], f"o{k}"), (idx[-1], "iin")):
        x0, y0 = head(i, True)
        via(x0, y0, 1, 3)
        wire(3, (x0, y0), (x0, YO[net]), w=0.2)
        via(x0, YO[net], 3, 4)
    start += n
for i, xs in ((0, seg[0][1] - 0.45), (len(seg) - 1, seg[-1][1] + 1.35)):       # dummies: heads to one strap
    (x0, yb), (_, yt) = head(i, False), head(i, True)
    rect(1, xs - 0.15, 15.45, xs + 0.15, yt + 0.15)
    for y0 in (yb, yt):
        rect(1, min(xs, x0), y0 - 0.15, max(xs, x0), y0 + 0.15)
via(XVS, 0.5, 1, 3)                                                            # vss up to the left dummy
wire(3, (XVS, 0.5), (XVS, 15.6), w=0.3)
via(XVS, 15.6, 2, 3)
wire(2, (XVS, 15.6), (seg[-1][1] + 1.35, 15.6), w=0.3)                         # and on to the right one
via(seg[0][1] - 0.45, 15.6, 1, 2)
via(seg[-1][1] + 1.35, 15.6, 1, 2)

# ---- the o lines and iin over the array; the risers up to them ----
for k in ("10", "20", "40"):
    wire(3, (RISE[f"o{k}"], ROWS[k] + OBAR), (RISE[f"o{k}"], YO[f"o{k}"]), w=0.4)
    via(RISE[f"o{k}"], YO[f"o{k}"], 3, 4)
TABX = {"10": 20.0, "20": CAPX["20"] + 14.1, "40": CAPX["40"] + 1.9}    # each top plate's tab (Metal5, TopMetal1)
BOTX = {"20": CAPX["20"] + 16.6, "40": CAPX["40"] + 6.9}                  # each bottom plate's tab on the iin line
x_o = {"o10": head(1, True)[0], "o20": head(3, True)[0], "o40": head(7, True)[0]}
x_i = [head(2, True)[0], head(6, True)[0], head(14, True)[0]]
wire(4, (TABX["10"], YO["o10"]), (x_o["o10"], YO["o10"]), w=0.4)
wire(4, (RISE["o20"], YO["o20"]), (TABX["20"], YO["o20"]), w=0.4)
wire(4, (RISE["o40"], YO["o40"]), (TABX["40"], YO["o40"]), w=0.4)
wire(4, (min(x_i), YO["iin"]), (max(x_i), YO["iin"]), w=0.4)

# ---- the plates: each top plate by a TopMetal1 tab to a Metal5 island, each bottom plate by a Metal5 tab ----
stack = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
assert stack.dbbox_per_layer(ly.layer(*LAY[6])) == db.DBox(-1.05, -1.05, 1.05, 1.05)
for k in CF:
    x0, y0 = TABX[k], CAPY[k] - 2.3
    top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(db.DVector(x0, y0))))
    rect(6, x0 - 1.05, y0, x0 + 1.05, CAPY[k] + 1.0)
    rect(5, x0 - 1.05, y0 - 1.05, x0 + 1.05, y0 + 1.05)
    via(x0, y0, 4, 5, 2, 1)
for k, x0 in BOTX.items():
    rect(5, x0 - 1.05, YO["iin"] - 0.4, x0 + 1.05, CAPY[k])
    via(x0, YO["iin"], 4, 5, 2, 1)
# Cf10's bottom plate joined to Cf20's along Cf20's edge: no slot
assert CAPY["10"] <= CAPY["20"] and CAPY["10"] + CF["10"][1] >= CAPY["20"] + CF["20"][1], "Cf10 beside all of Cf20"
rect(5, CAPX["10"] + CF["10"][0] + 0.6, CAPY["20"] - 0.6, CAPX["20"] - 0.6, CAPY["20"] + CF["20"][1] + 0.6)

# =====================================================================================================================
# Labels: the ports on their metal, the plates' nets on theirs
for net, m, x0, y0 in (
        ("vss", 1, 1.0, 0.5), ("vdd", 1, W - 1.0, YD + 0.5), ("q", 3, 0.75, ROWS["20"] + QBAR),
        ("cca", 4, 0.3, CH["cca"]), ("out", 4, W - 0.3, YOUT), ("iin", 5, W - 0.3, CAPY["40"] + 7.0),
        ("range0", 3, XD + 1.4, 0.3), ("range1", 3, XD + 3.4, 0.3),
        ("o10", 6, CAPX["10"] + 12.0, CAPY["10"] + 12.0), ("o20", 6, CAPX["20"] + 9.0, CAPY["20"] + 9.0),
        ("o40", 6, CAPX["40"] + 7.0, CAPY["40"] + 7.0)):
    label(net, m, x0, y0)

# =====================================================================================================================
kit.write()

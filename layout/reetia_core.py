"""reetia_core layout: the drawn core of spice/reetia_core.spice, from the kit's SG13_dev PCells.

Run by `make layout` with $PYTHON_EXE (KLayout's Python); writes build/gds/reetia_core.gds (112.5 x 76 um).
Floorplan, bottom to top (x to the right; um):
  y 0    vdd rail.  The logic band: a PMOS row on that rail (the drivers, with the gate of Cc's segment A among them,
         the delayed enable, the bias chain's sources and switches), a channel of Metal2 tracks, an NMOS row hanging
         from the middle rail; DLC over them.  The control ports (bias_en, cc_en, cca) come in at its left end.
  y 29   vss rail.  The middle band, NMOS on that rail: the mirror (two interdigitated rows), the park switches of X,
         M6 and its cascode M6C, the output stage's replicas and vbs's sink, the switches of Cc and the precharges
         (their PMOS in a well of their own), then segment A's switches and parks (SOPA in that well); Metal4 lines
         over the band carry the nets that cross it.
  top    The input pair in its own well over the mirror (one row, common centroid), the tail M7/ST above it; Rz
         beside M6, and Cc and its segment A beside Rz, over the switches; the M5/S5 array (three rows) at the right.
  y 75   vdd rail.
Each device is a PCell; the gate straps and the joins of sources and drains that the PCells leave out are drawn here
(a gate strap of poly, contacts and Metal1 on one side; sources on a Metal1 strap on the other side, to their rail,
or on a Metal2 bar; drains on a Metal2 bar), then the wires (Metal3 up and down, Metal2 and Metal4 across), then the
labels.
"""
import re

import klayout.db as db

import kit
from kit import LAY, label, ly, pcell, rect, tap, via, wire

# ---- devices: (PCell, W um, L um, fingers), as spice/reetia_core.spice has them ----
DEV = {
    "M7": ("pmos", 100, 0.5, 10), "ST": ("pmos", 12, 0.13, 2),
    "M1": ("pmos", 50, 0.6, 5), "M2": ("pmos", 50, 0.6, 5),
    "M3": ("nmos", 9, 0.75, 2), "M3U": ("nmos", 52, 0.6, 4), "M4": ("nmos", 9, 0.75, 2), "M4U": ("nmos", 52, 0.6, 4),
    "M5": ("pmos", 750, 0.5, 75), "S5": ("pmos", 300, 0.2, 30),
    "M6": ("nmos", 125, 0.2, 10), "M6C": ("nmos", 160, 0.13, 16),
    "MCB": ("pmos", 20, 0.5, 4), "SCB": ("pmos", 2, 0.13, 1), "MCN": ("nmos", 0.3, 0.13, 1),
    "SX": ("nmos", 18, 0.13, 3), "SON": ("nmos", 4, 0.13, 1), "SOP": ("pmos", 8, 0.13, 2),
    "PP1": ("nmos", 0.5, 0.13, 1), "XY": ("nmos", 4, 0.13, 1), "PY1": ("nmos", 2, 0.13, 1),
    "PP2": ("nmos", 1, 0.13, 1), "CLX": ("nmos", 0.5, 0.13, 1),
    "SXA": ("nmos", 6, 0.13, 1), "SONA": ("nmos", 2, 0.13, 1), "SOPA": ("pmos", 4, 0.13, 1),
    "PP1A": ("nmos", 0.5, 0.13, 1), "PY1A": ("nmos", 1, 0.13, 1), "PP2A": ("nmos", 1, 0.13, 1),
    "PO": ("nmos", 20, 0.13, 4), "POP": ("pmos", 40, 0.13, 8),
    "PI": ("nmos", 30, 0.13, 6), "PIP": ("pmos", 30, 0.13, 6),
    "IB1N": ("nmos", 4, 0.13, 1), "IB1P": ("pmos", 8, 0.13, 2),
    "NC1": ("nmos", 2, 0.13, 1), "NC2": ("nmos", 2, 0.13, 1), "PC1": ("pmos", 2, 0.13, 1), "PC2": ("pmos", 2, 0.13, 1),
    "IC1N": ("nmos", 2, 0.13, 1), "IC1P": ("pmos", 4, 0.13, 1),
    "NA1": ("nmos", 2, 0.13, 1), "NA2": ("nmos", 2, 0.13, 1), "PA1": ("pmos", 2, 0.13, 1), "PA2": ("pmos", 2, 0.13, 1),
    "IA1N": ("nmos", 1, 0.13, 1), "IA1P": ("pmos", 2, 0.13, 1),
    "IE1N": ("nmos", 1, 0.13, 1), "IE1P": ("pmos", 2, 0.13, 1),
    "NP1": ("nmos", 2, 0.13, 1), "NP2": ("nmos", 2, 0.13, 1), "PP3": ("pmos", 2, 0.13, 1), "PP4": ("pmos", 2, 0.13, 1),
    "IP1N": ("nmos", 3, 0.13, 1), "IP1P": ("pmos", 6, 0.13, 1),
    "MU": ("pmos", 37.5, 0.5, 4), "SU": ("pmos", 2, 0.13, 1),
    "MRC": ("nmos", 12.5, 0.13, 1), "MR6": ("nmos", 7.75, 0.2, 1),
    "MNS": ("nmos", 15.5, 0.2, 2), "MNSC": ("nmos", 25, 0.13, 2), "SNS": ("nmos", 8, 0.13, 1),
    "MBS": ("pmos", 80, 0.5, 32), "SBS": ("pmos", 20, 0.13, 4),
    "SV": ("pmos", 4, 0.13, 1), "SVB": ("pmos", 4, 0.13, 1),
    "PXA": ("nmos", 0.5, 0.13, 1), "CLN": ("nmos", 1, 0.13, 1),
    "MST": ("pmos", 2.5, 0.5, 1), "SST": ("pmos", 1, 0.13, 1),
    "MU5": ("pmos", 37.5, 0.5, 4), "SU5": ("pmos", 2, 0.13, 1),
    "MRCX": ("nmos", 12.5, 0.13, 1), "MR6X": ("nmos", 7.75, 0.2, 1), "PXR": ("nmos", 0.5, 0.13, 1),
    "DLN": ("nmos", 1, 0.13, 1), "DLP": ("pmos", 0.15, 4, 1),
    "CHN": ("nmos", 1, 0.13, 1), "CHP": ("pmos", 2, 0.13, 1), "CBN": ("nmos", 1, 0.13, 1), "CBP": ("pmos", 2, 0.13, 1),
    "C2N": ("nmos", 1, 0.13, 1), "C2P": ("pmos", 2, 0.13, 1),
}
CC, CCA, DLC = (18.8, 18.8), (13.25, 13.25), (6, 6)   # cap_cmim w, l (um)
RZ = (1, 200, 8)                    # rsil w, l (um), drawn as 8 serial segments of l / 8

# The table is the schematic's: check it against spice/reetia_core.spice, the one source of the sizes.
_spice = kit.check_sizes("spice/reetia_core.spice", DEV, others=4)
assert re.search(rf"^XCC .* cap_cmim w={CC[0]}u l={CC[1]}u", _spice, re.M)
assert re.search(rf"^XCCA .* cap_cmim w={CCA[0]}u l={CCA[1]}u", _spice, re.M)
assert re.search(rf"^XDLC .* cap_cmim w={DLC[0]}u l={DLC[1]}u", _spice, re.M)
assert re.search(rf"^XRZ .* rsil w={RZ[0]}u l={RZ[1]}u b=0", _spice, re.M)

top = kit.start("reetia_core")


def mos(name, *args, **kwargs):
    """Device `name` of the table: kit.mos."""
    return kit.mos(DEV[name], *args, **kwargs)


def column(x, p, n=None, dp=None, sp=None, dn=None, sn=None, low_n=0.0):
    """A column of the logic band: a PMOS on the bottom rail (gate up) and the NMOS above it, hanging from the vss
    rail (gate down; low_n lowers it off the rail, for a source of its own), at the same x: one gate line, one drain
    line.  dp, sp, dn, sn: heights of Metal2 bars for drains and sources (a source with none goes to its rail)."""
    pins = [mos(p, x, PR, d=dp, s=sp, sw=0.7) if p else None]
    if n:
        h = max(DEV[n][1] / DEV[n][3], 0.3)
        pins.append(mos(n, x, YV - 0.6 - h - low_n, flip=True, d=dn, s=sn, sw=0.7 if not low_n else 0.4))
    return pins


# Wiring.  A net that crosses the middle band has a Metal4 line there (BUS); one of the logic band has a
# Metal2 track in its channel (CH).  Pins reach them by Metal3 (drop; a gate in the channel by Metal1), and each line
# or track is drawn at the end from its first tap to its last (TAPS).
TAPS = {"bus": {}, "ch": {}}


def yc(box):
    return box.center().y


def drop(net, x, y, lo, to="bus", w=0.2):
    """Metal3 at x from a pin at height y on metal lo to the net's line (to="bus", Metal4) or track (Metal2)."""
    yb = BUS[net] if to == "bus" else CH[net]
    if lo != 3:
        via(x, y, min(lo, 3), max(lo, 3))
    wire(3, (x, y), (x, yb), w=w)
    via(x, yb, 3, 4) if to == "bus" else via(x, yb, 2, 3)
    TAPS[to].setdefault(net, []).append(x)


def gate_to_track(net, x, y1, y2=None):
    """Metal1 at x from a gate strap at y1 (through to a second strap at y2) across the channel, Via1 on the track."""
    wire(1, (x, y1), (x, CH[net] if y2 is None else y2), w=0.2)
    via(x, CH[net], 1, 2)
    TAPS["ch"].setdefault(net, []).append(x)


def riser(net, x):
    """Metal3 from a net's channel track up to its line over the middle band."""
    via(x, CH[net], 2, 3)
    wire(3, (x, CH[net]), (x, BUS[net]), w=0.2)
    via(x, BUS[net], 3, 4)
    TAPS["ch"].setdefault(net, []).append(x)
    TAPS["bus"].setdefault(net, []).append(x)


# =====================================================================================================================
# Floorplan (um).  Rails: vdd at the bottom (y 0) and at the top (YT), vss across the middle (YV).
W = 112.5                 # width of the rails
AX = W - 31.0             # the M5 / S5 array's left edge
YV = 28.8                 # middle vss rail, Metal1 YV .. YV + 1
YN = YV + 1.8             # NMOS channels over the middle rail start here (their source straps reach down onto it)
YT = 74.7                 # top vdd rail, Metal1 YT - 0.35 .. YT + 1
PR = 1.8                  # PMOS channels of the logic row start here, over the bottom vdd rail
CH = {net: 12.2 + 0.65 * k for k, net in enumerate(   # the logic channel's Metal2 tracks
    "vbp vbs chb chn2 vxa vcn vxr bias_en cc_en be_b cc_on_b cc_on cc_b pre_b pre dl chn vpx cca cca_on cca_on_b"
    .split())}
BUS = {net: YV + 1.6 + 0.75 * k for k, net in enumerate(  # Metal4 lines over the middle band (out 1.2 um wide)
    "vbs vcn vxr vxa vpc pre cc_on cc_on_b be_b chn2 vpx p2 p1".split())}
BUS |= {"out": YV + 11.7, "pre_b": YV + 12.8, "inn": YV + 13.55}
# segment A's nets share levels with lines that end left of them (checked where the lines are drawn)
BUS |= {"rz": BUS["be_b"], "p1a": BUS["cc_on"], "p2a": BUS["chn2"], "cca_on": BUS["vcn"], "cca_on_b": BUS["cc_on_b"]}

# ---- rails and their ties ----
rect(1, 0, 0, W, 1.0)
tap("ntap1", 0.5, 0, W - 1, 1)
rect(1, 0, YV, W, YV + 1.0)
tap("ptap1", 0.5, YV, W - 1, 1)
rect(1, 0, YT - 0.35, W, YT + 1.0)
tap("ntap1", 0.5, YT, W - 1, 1)

# ---- the middle band: NMOS over the vss rail -----------------------------------------------------------------------
# Mirror: two rows on the gate y, fingers interdigitated, dummies at the ends; A = M3 / M3U, B = M4 / M4U.
# Lower parts (9 / 0.75, 2 fingers each): d A B B A d, drains y3 (A) and x4 (B) on Metal2 bars.
low = {i: mos({"A": "M3", "B": "M4", "d": "M3"}[k], 4.5 + 2.0 * i, YN, split=2, sw=0.7, dummy=k == "d",
              d={"A": 1.2, "B": 3.3}.get(k)) for i, k in enumerate("dABBAd")}
# Upper parts (52 / 0.6, 4 fingers each): d A B B A A B B A d, sources y3 / x4 and drains y / x on Metal2 bars.
YU = YV + 7.8
upp = {j: mos({"A": "M3U", "B": "M4U", "d": "M3U"}[k], 2.0 + 2.0 * j, YU, split=4, dummy=k == "d",
              s={"A": 3.0, "B": 5.5}.get(k), d={"A": 8.5, "B": 11.5}.get(k)) for j, k in enumerate("dABBAABBAd")}
xy = mos("XY", 22.2, YN, s=1.0, d=3.0, gx=(0.3, 0))          # X's park switches, beside the mirror's X side
clx = mos("CLX", 23.7, YN, sw=0.7, gx=(0.8, 0))
m6 = mos("M6", 25.5, YN, d=6.0, sw=0.7, dw=0.8)              # M6 and its cascode, the drain d6 on one bar
m6c = mos("M6C", 32.7, YN, s=6.0, d=9.0, dw=0.8)
mr6 = mos("MR6", 42.4, YN, d=3.0, sw=0.7, gx=(0, 0.4))        # the output stage's replicas (vxa and vxr)
mrc = mos("MRC", 43.9, YN, s=3.0, d=6.0)
mr6x = mos("MR6X", 45.6, YN, d=3.0, sw=0.7, gx=(0, 0.4))
mrcx = mos("MRCX", 47.1, YN, s=3.0, d=7.0)
mns = mos("MNS", 48.8, YN, d=3.0, sw=0.7)                    # the sink of vbs's diode: MNS, MNSC, SNS
mnsc = mos("MNSC", 50.8, YN, s=3.0, d=6.0)
sns = mos("SNS", 52.8, YN, s=6.0, d=2.0, gx=(0, 0.6))
sx = mos("SX", 58.1, YN, d=1.5, s=4.5)                       # Cc's switches and the parks, under Cc
son = mos("SON", 61.2, YN, d=3.0, s=1.5)
po = mos("PO", 62.8, YN, d=3.5, s=1.5, gx=(0, 0.3))
pi = mos("PI", 66.2, YN, d=3.5, s=1.5, gx=(0, 0.3))
py1 = mos("PY1", 74.6, YN, d=1.5, s=0.5, gx=(0, 1.0))
pp1 = mos("PP1", 77.2, YN + 0.8, gx=(0, 1.0))
pp2 = mos("PP2", 79.6, YN + 0.3, gx=(0, 0.8))
sop = mos("SOP", 82.6, YN, d=3.0, s=1.5, gx=(0.6, 0))        # the PMOS halves of the output-side switches
pop = mos("POP", 84.6, YN, d=3.5, s=1.5)
pip = mos("PIP", 90.0, YN, d=3.5, s=1.5)
tap("ntap1", 94.4, YN, 1, 5)
sopa = mos("SOPA", 95.7, YN, d=3.0, s=1.5)                   # segment A's switches and parks, SOPA in that well
sona = mos("SONA", 97.2, YN, d=0.5, s=1.5, gx=(0, 1.0))
pp1a = mos("PP1A", 99.9, YN + 0.8, gx=(0, 1.0))
pp2a = mos("PP2A", 102.3, YN + 0.3, gx=(0, 0.8))
py1a = mos("PY1A", 104.7, YN + 0.3, gx=(0, 1.0))
sxa = mos("SXA", 107.0, YN, d=1.5, s=4.5, gx=(0, 1.0))

# ---- the top band: the pair in its well, the tail, Rz, Cc and its segment A, and the M5 / S5 array -----------------
# Input pair: one row, a 1-D common centroid: d A B B A A d B B A B A d (A = M1 on inn, drain y; B = M2 on inp,
# drain x; centroids both at the centre finger), the sources and the dummies on cs, the well tied to cs.
PY = YV + 22.4
pair = {i: mos({"A": "M1", "B": "M2", "d": "M1"}[k], 2.0 + 1.9 * i, PY, split=5, flip=k == "B", dummy=k == "d",
               s=5.0, d={"A": 2.5, "B": 7.5}.get(k)) for i, k in enumerate("dABBAAdBBABAd")}
tap("ntap1", 0.4, PY, 1, 10)
tap("ntap1", pair[12]["box"].right + 0.7, PY, 1, 10)
# Tail: M7 and its drain switch ST, sources on the top rail, gates down.
m7 = mos("M7", 2.0, YT - 10.6, flip=True, d=7.0, sw=0.7, gx=(1.2, 0))
st = mos("ST", 12.0, YT - 6.6, flip=True, s=3.0, d=1.0, gx=(0, 2.0))
# Rz: 8 serial segments of 25 um (the PCell's own joints), both ends at the bottom, facing M6 and SX; it rises
# into the free space under the top rail, so the band keeps its width.
rz_cell = pcell("rsil", w=f"{RZ[0]}u", l=f"{RZ[1] / RZ[2]:g}u", NumberOfSegments=RZ[2])
assert abs(rz_cell.dbbox_per_layer(ly.layer(128, 0)).height() - RZ[1] / RZ[2]) < 1e-6
assert abs(rz_cell.dbbox_per_layer(ly.layer(128, 0)).width() - (2 * RZ[2] - 1) * RZ[0]) < 1e-6
top.insert(db.DCellInstArray(rz_cell.cell_index(), db.DTrans(db.DVector(29.0, YV + 16.4))))
RZX, RZR, RZY = 29.5, 43.5, YV + 16.2                            # its two ends (x of each, y of both)
# Cc: 18.8 x 18.8 um MIM, its top plate (P1, TopMetal1) and bottom plate (P2, Metal5) taken out at its lower edge;
# its segment A (13.25 x 13.25 um, P1A and P2A) beside it, 0.6 um between the bottom plates.
cc_cell = pcell("cmim", w=f"{CC[0]}u", l=f"{CC[1]}u")
assert cc_cell.dbbox_per_layer(ly.layer(36, 0)) == db.DBox(0, 0, *CC)
CCX, CCY = 45.2, YV + 17.2
top.insert(db.DCellInstArray(cc_cell.cell_index(), db.DTrans(db.DVector(CCX, CCY))))
cca_cell = pcell("cmim", w=f"{CCA[0]}u", l=f"{CCA[1]}u")
assert cca_cell.dbbox_per_layer(ly.layer(36, 0)) == db.DBox(0, 0, *CCA)
CCAX = CCX + CC[0] + 1.8
top.insert(db.DCellInstArray(cca_cell.cell_index(), db.DTrans(db.DVector(CCAX, CCY))))
assert CCAX + CCA[0] + 0.6 <= AX - 1.8, "segment A over the M5 / S5 array's out line"
# M5 (3 x 25 fingers) with S5 (3 x 10 fingers) at the left of each row: rows A (gates down), B (up), C (down);
# A and B share a vdd strap over an n-well tie, B and C their gates.  d5 on one Metal2 bar a row, out on another.
ROWS = {"A": (YT - 33.46, True, 2.0), "B": (YT - 21.26, False, 8.0), "C": (YT - 10.6, True, 2.0)}
s5, m5 = {}, {}
for r, (y, flip, out_h) in ROWS.items():
    s5[r] = mos("S5", AX, y, flip=flip, split=3, s=5.0, d=out_h, dw=0.8, gx=(0.8, 0))
    m5[r] = mos("M5", AX + 7.2, y, flip=flip, split=3, d=5.0, sw=0.7, dw=0.8, gx=(0, 0.8))
tap("ntap1", AX + 7.2, ROWS["A"][0] + 10.6, 22.3, 1)

# ---- the logic band: PMOS on the bottom vdd rail, NMOS hanging from the vss rail, Metal2 tracks between ----------
LX = {}   # x of each column
cols = {}
x = 2.0
for name, p, n, kw in [
        ("ib1", "IB1P", "IB1N", {}), ("nc1", "PC1", "NC1", {"sn": 1.5, "dn": 0.5}),
        ("nc2", "PC2", "NC2", {"dn": 1.5}), ("ic1", "IC1P", "IC1N", {}),
        ("na1", "PA1", "NA1", {"sn": 1.5, "dn": 0.5}), ("na2", "PA2", "NA2", {"dn": 1.5}), ("ia1", "IA1P", "IA1N", {}),
        ("ie1", "IE1P", "IE1N", {}),
        ("np1", "PP3", "NP1", {"sn": 1.5, "dn": 0.5}), ("np2", "PP4", "NP2", {"dn": 1.5}), ("ip1", "IP1P", "IP1N", {}),
        ("dl", "DLP", "DLN", {}), ("ch", "CHP", "CHN", {}), ("cb", "CBP", "CBN", {}), ("c2", "C2P", "C2N", {}),
        ("mcn", None, "MCN", {}),
        ("mu", "MU", None, {"dp": 1.5}), ("su", "SU", "PXA", {"sp": 1.5, "dp": 0.5, "low_n": 0.7}),
        ("mu5", "MU5", None, {"dp": 1.5}), ("su5", "SU5", "PXR", {"sp": 1.5, "dp": 0.5, "low_n": 0.7}),
        ("mcb", "MCB", None, {"dp": 1.5}), ("scb", "SCB", "CLN", {"sp": 1.5, "dp": 0.5}),
        ("mst", "MST", None, {"dp": 0.5}), ("sst", "SST", None, {"sp": 0.5, "dp": 0.5}),
        ("svb", "SVB", None, {"sp": 1.0, "dp": 3.0}), ("sv", "SV", None, {"sp": 3.0, "dp": 1.0}),
        ("sbs", "SBS", None, {"dp": 2.0}), ("mbs", "MBS", None, {"sp": 2.0, "dp": 0.5})]:
    LX[name] = x
    cols[name] = column(x, p, n, **kw)
    x = next(pin for pin in cols[name] if pin)["box"].right + (1.4 if name in ("dl", "mbs") else 1.2)
assert x < W
dlc_cell = pcell("cmim", w=f"{DLC[0]}u", l=f"{DLC[1]}u")
assert dlc_cell.dbbox_per_layer(ly.layer(36, 0)) == db.DBox(0, 0, *DLC)
DLCX, DLCY = 2.4, YV - 8.0
top.insert(db.DCellInstArray(dlc_cell.cell_index(), db.DTrans(db.DVector(DLCX, DLCY))))


# =====================================================================================================================
# Wells
rect("NWell", 0.26, -0.24, W - 0.26, PR + 9.375 + 0.31)                    # the logic row and the bottom rail
rect("NWell", 0.16, PY - 0.31, pair[12]["box"].right + 1.94, PY + 10.31)   # the pair's own well, on cs
rect("pSD", 1.82, PY - 0.3, pair[12]["box"].right + 0.18, PY + 10.3)       # one implant over the pair's fingers
rect("pSD", AX - 0.18, ROWS["B"][0] - 0.3, m5["B"]["box"].right + 0.18, ROWS["C"][0] + 10.3)
rect("NWell", 1.69, m7["box"].bottom - 0.31, 13.63, YT + 1.24)             # M7 and ST, with the top rail
rect("NWell", AX - 0.31, ROWS["A"][0] - 0.31, m5["A"]["box"].right + 0.31, YT + 1.24)   # the M5 / S5 array
rect("NWell", sop["box"].left - 0.31, YN - 0.31, sopa["box"].right + 0.31, YN + 6.31)   # the output switches' PMOS

# =====================================================================================================================
# Wires.  Gate straps and the Metal2 bars of sources and drains come with the devices; here: the bars that join the
# fingers of a net, the analog nets point to point, and the drops to the lines (BUS) and tracks (CH).
# ---- mirror: gate straps, the bars of each net across the fingers, the links between the rows (Metal3) ----
for row, first, last in ((low, 1, 4), (upp, 1, 8)):
    rect(1, row[first]["g"].left, row[first]["g"].bottom, row[last]["g"].right, row[first]["g"].top)
GL, GU = yc(low[1]["g"]), yc(upp[1]["g"])
# the two nets of each pair of bars run the same length, over every finger of the row
for y0 in (YN + 1.2, YN + 3.3):                                            # y3 and x4, lower row
    wire(2, (3.5, y0), (17.2, y0), w=0.4)
for y0 in (YU + 3.0, YU + 5.5, YU + 8.5):                                  # y3, x4 and y, upper row
    wire(2, (3.5, y0), (upp[8]["box"].right, y0), w=0.4)
wire(2, (3.5, YU + 11.5), (26.4, YU + 11.5), w=0.4)                        # x, on to XY, CLX and M6
for x0 in (2.07, 20.07):                                                   # upper dummies to the vss rail
    rect(1, x0, YV + 0.5, x0 + 0.43, YU - 0.25)
for x0, y1, y2 in ((3.7, YN + 1.2, YU + 3.0), (17.0, YN + 3.3, YU + 5.5)):  # y3 and x4 between the rows
    via(x0, y1, 2, 3)
    via(x0, y2, 2, 3)
    wire(3, (x0, y1), (x0, y2), w=0.2)
# y: the lower gate strap, the upper drains, the upper gate strap and the pair's y bar on one Metal3 line
via(10.2, GL, 1, 3)
via(10.2, YU + 8.5, 2, 3)
via(10.2, GU, 1, 3)
via(10.2, PY + 2.5, 2, 3)
wire(3, (10.2, GL), (10.2, PY + 2.5), w=0.2)
# x: the pair's x bar to the mirror's; XY and CLX drains, M6's gate
wire(2, (xy["d"].left, YN + 3.0), (24.36, YN + 3.0), w=0.4)               # XY's drain over to CLX's
via(24.36, YN + 3.0, 2, 3)
for x0, y0, lo in ((13.2, PY + 7.5, 2), (24.36, YN + 0.25, 2), (26.2, yc(m6["g"]), 1)):
    via(x0, YU + 11.5, 2, 3)
    via(x0, y0, lo, 3)
    wire(3, (x0, y0), (x0, YU + 11.5), w=0.2)
# X on to Rz (Metal1 from M6's gate strap)
wire(1, (m6["g"].right - 0.1, yc(m6["g"])), (RZX, yc(m6["g"])), (RZX, RZY), w=0.3)
drop("vxr", 22.35, YN + 1.0, 2)                                           # XY's source
drop("pre", 22.35, yc(xy["g"]), 1)                                        # XY's gate
drop("be_b", 23.35, yc(clx["g"]), 1)                                      # CLX's gate

# ---- M6 and M6C ----
wire(2, (m6["d"].left, YN + 6.0), (m6c["s"].right, YN + 6.0), w=0.8)       # d6
wire(2, (m6c["d"].right - 0.2, YN + 9.0), (41.8, YN + 9.0), w=0.8)         # out
drop("out", 41.6, YN + 9.0, 2, w=0.6)
drop("vcn", 33.3, yc(m6c["g"]), 1)

# ---- replicas and the sink of vbs's diode ----
wire(2, (mr6["d"].left, YN + 3.0), (mrc["s"].right, YN + 3.0), w=0.4)     # rd6
wire(2, (mr6x["d"].left, YN + 3.0), (mrcx["s"].right, YN + 3.0), w=0.4)   # rd6x
wire(2, (mns["d"].left, YN + 3.0), (mnsc["s"].right, YN + 3.0), w=0.4)    # nsd
wire(2, (mnsc["d"].left, YN + 6.0), (sns["s"].right, YN + 6.0), w=0.4)    # nsc
# each replica's diode: the lower device's gate to the cascode's drain (Metal2)
for lower, upper, net, h in ((mr6, mrc, "vxa", 6.0), (mr6x, mrcx, "vxr", 7.0)):
    xg, xd = lower["g"].right - 0.2, upper["d"].center().x
    via(xg, yc(lower["g"]), 1, 2)
    wire(2, (xg, yc(lower["g"])), (xd, yc(lower["g"])), (xd, YN + h), w=0.3)
    drop(net, xd, YN + h, 2)
drop("vxa", 49.5, yc(mns["g"]), 1)
rect(1, mrc["g"].left, mrc["g"].bottom, mnsc["g"].right, mrc["g"].top)      # vcn on the three cascodes' gates
drop("vcn", 48.3, yc(mrc["g"]), 1)
drop("vbs", sns["d"].center().x, YN + 2.0, 2)
drop("chn2", sns["g"].right - 0.2, yc(sns["g"]), 1)

# ---- Cc and its segment A, their switches and the parks ----
# rz: Rz's far end over to SX's drains
via(RZR, RZY, 1, 2)
wire(2, (RZR, RZY), (59.6, RZY), w=0.3)
via(59.6, RZY, 2, 3)
via(59.6, YN + 1.5, 2, 3)
wire(3, (59.6, RZY), (59.6, YN + 1.5), w=0.2)
via(59.6, BUS["rz"], 3, 4)                                                # rz on to segment A's SXA
TAPS["bus"]["rz"] = [59.6]
# the plates of Cc and segment A: each top plate (P1, P1A) by a TopMetal1 tab to a Metal5 island, each bottom plate
# (P2, P2A) by a Metal5 tab
P1X, P2X, P1AX, P2AX, PLY = 60.5, 52.0, 69.0, 73.6, CCY - 2.3
stack = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
assert stack.dbbox_per_layer(ly.layer(*LAY[6])) == db.DBox(-1.05, -1.05, 1.05, 1.05)
for x0 in (P1X, P1AX):
    top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(db.DVector(x0, PLY))))
    rect(6, x0 - 1.05, PLY, x0 + 1.05, CCY + 1.0)
    rect(5, x0 - 1.05, PLY - 1.05, x0 + 1.05, PLY + 1.05)
for x0 in (P2X, P2AX):
    rect(5, x0 - 1.05, PLY - 1.05, x0 + 1.05, CCY)
for x0, net in ((P1X, "p1"), (P2X, "p2"), (P1AX, "p1a"), (P2AX, "p2a")):
    via(x0, PLY, 3, 5, 2, 2)
    drop(net, x0, PLY, 3)
drop("p1", 58.3, YN + 4.5, 2)                                             # SX's sources
wire(1, (sx["g"].right - 0.1, yc(sx["g"])), (son["g"].center().x, yc(sx["g"])), (son["g"].center().x, yc(son["g"])),
     w=0.3)                                                               # cc_on: SX and SON gates
drop("cc_on", 60.4, yc(sx["g"]), 1)
drop("out", son["d"].center().x, YN + 3.0, 2)
drop("p2", 61.3, YN + 1.5, 2)
rect(1, po["g"].right - 0.1, po["g"].bottom, pi["g"].left + 0.1, po["g"].top)    # pre: PO and PI gates
drop("pre", 65.6, yc(po["g"]), 1)
drop("out", 63.46, YN + 3.5, 2)
drop("vpc", 64.0, YN + 1.5, 2)
drop("inn", 66.86, YN + 3.5, 2)
drop("vpc", 67.4, YN + 1.5, 2)
drop("p1", 75.26, YN + 1.5, 2)                                            # PY1
wire(2, (73.9, YN + 0.5), (74.75, YN + 0.5), w=0.4)
drop("vxr", 74.0, YN + 0.5, 2)
drop("pre", py1["g"].right - 0.2, yc(py1["g"]), 1)
drop("p1", 77.86, YN + 1.05, 2)                                           # PP1
wire(1, (76.7, YN + 0.35), (77.35, YN + 0.35), w=0.4)
drop("vpx", 76.7, YN + 0.35, 1)
rect(1, pp1["g"].right - 0.1, pp1["g"].bottom, pp2["g"].left + 0.1, pp1["g"].top)  # cc_on_b: PP1 and PP2 gates
drop("cc_on_b", 78.5, yc(pp1["g"]), 1)
drop("p2", 80.26, YN + 0.8, 2)                                            # PP2
wire(1, (79.1, YN - 0.15), (79.75, YN - 0.15), w=0.4)
drop("vpc", 79.1, YN - 0.15, 1)
drop("out", 83.26, YN + 3.0, 2)                                           # SOP
drop("p2", 83.8, YN + 1.5, 2)
drop("cc_on_b", sop["g"].left + 0.2, yc(sop["g"]), 1)
drop("out", 85.26, YN + 3.5, 2)                                           # POP and PIP
drop("vpc", 85.8, YN + 1.5, 2)
rect(1, pop["g"].right - 0.1, pop["g"].bottom, pip["g"].left + 0.1, pop["g"].top)
drop("pre_b", 86.8, yc(pop["g"]), 1)
drop("inn", 90.66, YN + 3.5, 2)
drop("vpc", 91.2, YN + 1.5, 2)
# segment A: SOPA and SONA on one p2a bar and one out line, then the parks PP1A, PP2A, PY1A as PP1, PP2, and SXA
wire(2, (sopa["s"].left, YN + 1.5), (sona["s"].right, YN + 1.5), w=0.4)   # p2a
drop("p2a", 96.9, YN + 1.5, 2)
wire(2, (sopa["d"].left, YN + 3.0), (97.81, YN + 3.0), w=0.4)             # out
via(97.81, YN + 3.0, 2, 3)
drop("out", 97.81, YN + 0.5, 2)
drop("cca_on_b", sopa["g"].center().x, yc(sopa["g"]), 1)
drop("cca_on", sona["g"].right - 0.2, yc(sona["g"]), 1)
drop("p1a", 100.56, YN + 1.05, 2)                                         # PP1A
wire(1, (99.4, YN + 0.35), (100.05, YN + 0.35), w=0.4)
drop("vpx", 99.4, YN + 0.35, 1)
rect(1, pp1a["g"].right - 0.1, pp1a["g"].bottom, pp2a["g"].left + 0.1, pp1a["g"].top)  # cca_on_b: PP1A and PP2A
drop("cca_on_b", 101.2, yc(pp1a["g"]), 1)
drop("p2a", 102.96, YN + 0.8, 2)                                          # PP2A
wire(1, (101.8, YN - 0.15), (102.45, YN - 0.15), w=0.4)
drop("vpc", 101.8, YN - 0.15, 1)
drop("p1a", 105.36, YN + 0.8, 2)                                          # PY1A
wire(1, (104.2, YN - 0.15), (104.85, YN - 0.15), w=0.4)
drop("vxr", 104.2, YN - 0.15, 1)
drop("pre", py1a["g"].right - 0.2, yc(py1a["g"]), 1)
drop("p1a", 107.1, YN + 4.5, 2)                                           # SXA
drop("rz", 107.66, YN + 1.5, 2)
drop("cca_on", sxa["g"].right - 0.2, yc(sxa["g"]), 1)

# ---- the pair: gates to their Metal2 straps, the bars of cs, x and y across the row, cs to the well tie and ST ----
A = [i for i, k in enumerate("dABBAAdBBABAd") if k == "A"]
B = [i for i, k in enumerate("dABBAAdBBABAd") if k == "B"]
for group, y0 in ((A, PY + 10.33), (B, PY - 0.33)):
    for i in group:
        via(pair[i]["g"].center().x, y0, 1, 2)
    wire(2, (pair[group[0]]["g"].left, y0), (pair[group[-1]]["g"].right, y0), w=0.4)
wire(2, (0.9, PY + 5.0), (pair[12]["box"].right + 1.2, PY + 5.0), w=0.4)    # cs, to both well ties
via(0.9, PY + 5.0, 1, 2)
via(pair[12]["box"].right + 1.2, PY + 5.0, 1, 2)
for y0 in (PY + 2.5, PY + 7.5):                                            # y and x, the same length over the row
    wire(2, (pair[A[0]]["d"].left, y0), (pair[A[-1]]["d"].right, y0), w=0.4)
drop("inn", 20.0, PY + 10.33, 2)

# ---- the tail ----
wire(2, (m7["d"].left, YT - 3.6), (st["s"].right, YT - 3.6), w=0.4)        # tsw
via(12.66, YT - 5.6, 2, 3)                                                # cs, ST's drain down to the pair
via(12.66, PY + 5.0, 2, 3)
wire(3, (12.66, YT - 5.6), (12.66, PY + 5.0), w=0.2)
drop("vbs", 1.3, yc(m7["g"]), 1)
drop("be_b", 14.7, yc(st["g"]), 1)
via(14.7, YT - 2.2, 3, 4)                                                 # be_b over the top to S5
wire(3, (14.7, yc(st["g"])), (14.7, YT - 2.2), w=0.2)
wire(4, (14.7, YT - 2.2), (AX + 0.2, YT - 2.2), w=0.3)

# ---- the M5 / S5 array ----
for r, (y0, flip, out_h) in ROWS.items():
    wire(2, (s5[r]["s"].left, y0 + 5.0), (m5[r]["d"].right, y0 + 5.0), w=0.8)   # d5
    wire(2, (AX - 1.8, y0 + out_h), (s5[r]["d"].left + 0.2, y0 + out_h), w=0.8)     # out
    via(AX - 1.5, y0 + out_h, 2, 3, 1, 2)
for r in ROWS:                                                            # d5 of the three rows joined
    via(AX + 18.0, ROWS[r][0] + 5.0, 2, 3, 1, 2)
wire(3, (AX + 18.0, ROWS["A"][0] + 5.0), (AX + 18.0, ROWS["C"][0] + 5.0), w=0.6)
wire(3, (AX - 1.5, BUS["out"]), (AX - 1.5, ROWS["C"][0] + 2.0), w=0.6)
via(AX - 1.5, BUS["out"], 3, 4, 1, 2)
TAPS["bus"]["out"].append(AX - 1.5)
for pins, xg in ((s5, AX + 0.2), (m5, AX + 29.7)):                        # be_b on S5's gates, vbs on M5's
    for r in ("A", "B"):
        via(xg, yc(pins[r]["g"]), 1, 3)
wire(3, (AX + 0.2, yc(s5["A"]["g"])), (AX + 0.2, YT - 2.2), w=0.2)
via(AX + 0.2, YT - 2.2, 3, 4)
drop("vbs", AX + 29.7, yc(m5["B"]["g"]), 3)
for x0 in (AX + 11.0, AX + 22.0):                                         # the A/B vdd strap up to the top rail
    via(x0, ROWS["A"][0] + 11.1, 1, 3, 2, 2)
    via(x0, YT + 0.3, 1, 3, 2, 2)
    wire(3, (x0, ROWS["A"][0] + 11.1), (x0, YT + 0.3), w=0.8)
via(95.0, YN + 2.5, 1, 3)                                                 # the switches' well tie, to that strap
wire(3, (95.0, YN + 2.5), (95.0, ROWS["A"][0] + 11.1), w=0.4)
via(95.0, ROWS["A"][0] + 11.1, 1, 3)
for x0 in (0.45, W - 0.45):                                               # the two vdd rails joined at the sides
    via(x0, 0.5, 1, 3, 2, 2)
    via(x0, YT + 0.5, 1, 3, 2, 2)
    wire(3, (x0, 0.5), (x0, YT + 0.5), w=0.7)

# ---- the logic band: one gate line (Metal1) and one drain line (Metal3) a column ----
GATES = {"ib1": "bias_en", "nc1": "bias_en", "nc2": "cc_en", "ic1": "cc_on_b", "na1": "cc_on", "na2": "cca",
         "ia1": "cca_on_b", "ie1": "cc_en", "np1": "bias_en",
         "np2": "cc_b", "ip1": "pre_b", "dl": "bias_en", "ch": "dl", "cb": "chn", "c2": "chb", "mcn": "vcn",
         "mu": "vbp", "su": "chb", "mu5": "vbs", "su5": "be_b", "mcb": "vbs", "scb": "chb", "mst": "vbp",
         "sst": "chb", "svb": "bias_en", "sv": "chn2", "sbs": "chb"}
DRAINS = {"ib1": "be_b", "nc1": "cc_on_b", "nc2": "cc_on_b", "ic1": "cc_on", "na1": "cca_on_b", "na2": "cca_on_b",
          "ia1": "cca_on", "ie1": "cc_b", "np1": "pre_b",
          "np2": "pre_b", "ip1": "pre", "ch": "chn", "cb": "chb", "c2": "chn2", "mcn": "vcn", "su": "vxa",
          "su5": "vxr", "scb": "vcn", "sst": "vcn", "sv": "vbs"}
for name, net in GATES.items():
    pins = [pin for pin in cols[name] if pin]
    gate_to_track(net, LX[name] + 0.405, yc(pins[0]["g"]), yc(pins[-1]["g"]) if len(pins) > 1 else None)
for name, net in DRAINS.items():
    p, n = cols[name][0], cols[name][1] if len(cols[name]) > 1 else None
    xd = LX[name] + 0.66
    ends = [yc(pin["d"]) for pin in (p, n) if pin and not (pin is n and name in ("nc2", "na2", "np2"))]
    for y0 in ends:
        via(xd, y0, 2, 3, tight=True)
    wire(3, (xd, min(ends + [CH[net]])), (xd, max(ends + [CH[net]])), w=0.2)
    via(xd, CH[net], 2, 3)
    TAPS["ch"].setdefault(net, []).append(xd)
dlp, dln = cols["dl"]
for xd, y0 in ((dlp["d"].center().x, yc(dlp["d"])), (LX["dl"] + 0.66, yc(dln["d"]))):   # dl: DLP and DLN
    via(xd, y0, 2, 3)
    wire(3, (xd, y0), (xd, CH["dl"]), w=0.2)
    via(xd, CH["dl"], 2, 3)
    TAPS["ch"].setdefault("dl", []).append(xd)
for a, b, h, row in (("nc1", "nc2", 1.5, 1), ("na1", "na2", 1.5, 1), ("np1", "np2", 1.5, 1), ("mu", "su", 1.5, 0),
                     ("mu5", "su5", 1.5, 0), ("mcb", "scb", 1.5, 0), ("mst", "sst", 0.5, 0), ("svb", "sv", 3.0, 0),
                     ("sbs", "mbs", 2.0, 0)):
    left, right = cols[a][row], cols[b][row]                    # nc1, nna, np1, mud, mu5d, cbs, mst, sv, bss
    yb = (left["box"].bottom if row else PR) + h
    rect(2, left["box"].left, yb - 0.2, right["box"].right if row else right["s"].right, yb + 0.2)
for name in ("su", "su5"):                                                # PXA and PXR sources on vpx
    n = cols[name][1]
    wire(1, (LX[name] - 0.35, yc(n["s"])), (LX[name] + 0.2, yc(n["s"])), w=0.4)
    drop("vpx", LX[name] - 0.35, yc(n["s"]), 1, to="ch")
drop("vbp", cols["svb"][0]["s"].center().x, PR + 1.0, 2, to="ch")        # SVB's source on vbp
mbs = cols["mbs"][0]
drop("vbs", LX["mbs"] + 14.19, yc(mbs["g"]), 1, to="ch")                  # MBS: a diode on vbs
drop("vbs", LX["mbs"] + 15.31, yc(mbs["d"]), 2, to="ch")
TAPS["ch"]["cca"].append(LX["ib1"] + 0.405)                               # the port cca, in at the edge with bias_en
# DLC: its top plate (dl) down to the channel, its bottom plate (vss) up to the rail
top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(db.DVector(3.93, DLCY - 2.25))))
rect(6, 2.88, DLCY - 3.3, 4.98, DLCY + 1.0)
rect(5, 2.88, DLCY - 3.3, 4.98, DLCY - 1.2)
via(3.93, DLCY - 2.25, 3, 5, 2, 2)
via(3.93, CH["dl"], 2, 3)
wire(3, (3.93, DLCY - 2.25), (3.93, CH["dl"]), w=0.2)
TAPS["ch"]["dl"].append(3.93)
rect(5, 6.9, DLCY + DLC[1], 9.0, YV + 0.9)
via(7.95, YV + 0.5, 1, 5, 2, 1)

# risers from the channel to the middle band's lines, in two corridors free of other Metal3
for net, x0 in (("be_b", 54.5), ("cc_on_b", 55.1), ("cc_on", 55.7), ("pre_b", 56.3), ("pre", 56.9), ("vpx", 57.5),
                ("vbs", 70.1), ("vcn", 70.7), ("vxr", 71.3), ("vxa", 71.9), ("chn2", 72.5)):
    riser(net, x0)
riser("cca_on", 109.2)                                                    # and segment A's two, beside SXA
riser("cca_on_b", 109.8)

# the lines and tracks, each from its first tap to its last; two lines on one level stay apart
for a, b in ((a, b) for a in BUS for b in BUS if a < b and BUS[a] == BUS[b]):
    assert min(TAPS["bus"][b]) - max(TAPS["bus"][a]) > 1.0 or min(TAPS["bus"][a]) - max(TAPS["bus"][b]) > 1.0, (a, b)
for net, xs in TAPS["bus"].items():
    wire(4, (min(xs) - 0.2, BUS[net]), (max(xs) + 0.2, BUS[net]), w=1.2 if net == "out" else 0.3)
for net, xs in TAPS["ch"].items():
    wire(2, (min(xs) - 0.2, CH[net]), (max(xs) + 0.2, CH[net]), w=0.3)

# =====================================================================================================================
# Labels: the ports on their metal, and the inner nets that the extraction should name
for net, m, x0, y0 in (
        ("vdd", 1, 1.0, 0.5), ("vdd", 1, 20.0, YT + 0.5), ("vss", 1, 1.0, YV + 0.5),
        ("out", 3, AX - 1.5, BUS["out"] + 2.0), ("vpc", 4, 88.0, BUS["vpc"]),
        ("inp", 2, pair[B[0]]["g"].center().x, PY - 0.33), ("inn", 2, pair[A[0]]["g"].center().x, PY + 10.33),
        ("vbp", 2, min(TAPS["ch"]["vbp"]), CH["vbp"]), ("vpx", 2, min(TAPS["ch"]["vpx"]), CH["vpx"]),
        ("bias_en", 2, min(TAPS["ch"]["bias_en"]), CH["bias_en"]), ("cc_en", 2, min(TAPS["ch"]["cc_en"]), CH["cc_en"]),
        ("cca", 2, min(TAPS["ch"]["cca"]), CH["cca"]),
        ("x", 2, 24.0, YU + 11.5), ("y", 2, 6.0, YU + 8.5), ("cs", 2, 3.0, PY + 5.0),
        ("d5", 2, AX + 10.0, ROWS["B"][0] + 5.0), ("d6", 2, 32.0, YN + 6.0), ("vbs", 3, 1.3, BUS["vbs"] + 5.0),
        ("vcn", 3, 33.3, BUS["vcn"] + 3.0),        ("p1", 3, P1X, PLY - 2.0), ("p2", 3, P2X, PLY - 2.0),
        ("p1a", 3, P1AX, PLY - 2.0), ("p2a", 3, P2AX, PLY - 2.0)):
    label(net, m, x0, y0)

# =====================================================================================================================
kit.write()

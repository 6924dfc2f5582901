"""reetia_bias layout"""
import re

import klayout.db as db

import kit
from kit import LAY, label, ly, pcell, rect, tap, via, wire

# ---- devices: (PCell, W um, L um, fingers), as spice/reetia_bias.spice has them ----
DEV = {"MB0": ("pmos", 2.5, 0.5, 1)}
RB = (1, 19)              # rppd w, l (um)
CBP = (57.6, 57.6)        # cap_cmim w, l (um)

# The table is the schematic's: check it against spice/reetia_bias.spice, the one source of the sizes.
_spice = kit.check_sizes("spice/reetia_bias.spice", DEV, others=2)
assert re.search(rf"^XRB\s+ibias vbp vss rppd w={RB[0]}u l={RB[1]}u b=0\s*$", _spice, re.M)
assert re.search(rf"^XCBP\s+vbp vdd cap_cmim w={CBP[0]}u l={CBP[1]}u\s*$", _spice, re.M)

top = kit.start("reetia_bias")

# =====================================================================================================================
# Floorplan (um).  The block is CBP, with MB0 and RB under its bottom plate (vdd, a shield over them).  The rails
# continue the park's and the core's: vdd at the bottom (y 0), vss at YV.  MB0 stands on the vdd rail at the left
# edge, where ibias comes in; RB lies across at vbp's height, and vbp runs on from its far end to the right edge,
# where the top plate comes down from a TopMetal1 tab to a Metal5 island beside the bottom plate.
W = 61.6                  # the plate (58.8) and the island beside it
YV = 28.8                 # vss rail, Metal1 YV .. YV + 1
PR = 1.8                  # MB0's channel starts here, over the vdd rail
VBP = 12.2                # vbp's height: the park's and the core's track
IBIAS = 8.0               # ibias's height at the left edge
CX, CY = 0.6, 1.5         # CBP's lower left (MIM); its bottom plate reaches 0.6 past it, and down over the rail
XI = 60.5                 # the island's centre, 0.65 from the bottom plate

# ---- rails and their ties ----
rect(1, 0, 0, W, 1.0)
tap("ntap1", 0.6, 0, 6.0, 1)
rect(1, 0, YV, W, YV + 1.0)
tap("ptap1", 0.6, YV, W - 1.2, 1)

# ---- devices ----
mb0 = kit.mos(DEV["MB0"], 1.0, PR, sw=0.7, gx=(0, 0.5))           # source strap down onto the vdd rail
# RB turned across (the PCell runs up), its ends' contacts at XL and XR
rb_cell = pcell("rppd", w=f"{RB[0]}u", l=f"{RB[1]}u", b="0")
assert rb_cell.dbbox_per_layer(ly.layer(128, 0)) == db.DBox(0, 0, *RB)
XL = mb0["d"].center().x                                            # over MB0's drain
top.insert(db.DCellInstArray(rb_cell.cell_index(), db.DTrans(1, False, db.DVector(XL + 0.215 + RB[1], VBP - 0.5))))
XR = XL + RB[1] + 0.43                                              # the contacts' centres 0.215 past the body
cbp_cell = pcell("cmim", w=f"{CBP[0]}u", l=f"{CBP[1]}u")
assert cbp_cell.dbbox_per_layer(ly.layer(36, 0)) == db.DBox(0, 0, *CBP)
top.insert(db.DCellInstArray(cbp_cell.cell_index(), db.DTrans(db.DVector(CX, CY))))

# ---- well: MB0 and the rail's tie ----
rect("NWell", 0.36, -0.24, 6.84, mb0["box"].top + 0.31)

# =====================================================================================================================
# Wires
# ---- ibias: MB0's drain and gate, RB's near end, the left edge ----
via(XL, mb0["g"].center().y, 1, 2)
via(XL, VBP, 1, 2)
wire(2, (XL, mb0["d"].center().y), (XL, VBP), w=0.3)
wire(2, (0.15, IBIAS), (XL, IBIAS), w=0.3)
# ---- vbp: RB's far end to the island, the island up to the top plate's tab, on to the right edge ----
via(XR, VBP, 1, 2)
wire(2, (XR, VBP), (W - 0.15, VBP), w=0.3)
stack = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
assert stack.dbbox_per_layer(ly.layer(*LAY[6])) == db.DBox(-1.05, -1.05, 1.05, 1.05)
top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(db.DVector(XI, VBP))))
rect(5, XI - 1.05, VBP - 1.05, XI + 1.05, VBP + 1.05)
rect(6, CX + CBP[0] - 2.0, VBP - 1.05, XI + 1.05, VBP + 1.05)
via(XI, VBP, 2, 5, 2, 2)
# ---- vdd: the bottom plate down over the rail, to it at three places ----
rect(5, 0, 0, CX + CBP[0] + 0.6, CY - 0.5)
for x0 in (15.0, 30.0, 45.0):
    via(x0, 0.5, 1, 5, 2, 1)

# =====================================================================================================================
# Labels: the ports on their metal; the top plate on TopMetal1, the bottom plate on Metal5 outside TopMetal1
for net, m, x0, y0 in (("vdd", 1, 0.5, 0.5), ("vss", 1, 0.5, YV + 0.5), ("ibias", 2, 0.3, IBIAS),
                       ("vbp", 2, W - 0.2, VBP), ("vbp", 6, CX + CBP[0] / 2, CY + CBP[1] / 2),
                       ("vdd", 5, 0.3, CY + CBP[1] / 2)):
    label(net, m, x0, y0)

# =====================================================================================================================
kit.write()

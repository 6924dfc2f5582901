"""reetia_park layout"""
import kit
from kit import label, rect, tap, via, wire

# ---- devices: (PCell, W um, L um, fingers), as spice/reetia_park.spice has them ----
DEV = {"MR7": ("pmos", 0.25, 0.5, 1), "MR3": ("nmos", 0.15, 5, 1)}
kit.check_sizes("spice/reetia_park.spice", DEV)

top = kit.start("reetia_park")

# =====================================================================================================================
# Floorplan (um).  A strip that abuts the core's left edge: its rails continue the core's bottom vdd rail (y 0) and
# middle vss rail (YV), and its vbp and vpx tracks (Metal2) run at the heights of the core's channel tracks, from the
# bias block's vbp at the left edge to the right edge.  MR7 stands on the vdd rail (gate up), MR3 hangs from the vss
# rail (gate down); the wells keep 0.36 um from the edges, 0.62 um with the core's at 0.26 um.
W = 7.4                   # width of the rails: MR3's 5 um channel and its contacts
YV = 28.8                 # vss rail, Metal1 YV .. YV + 1
PR = 1.8                  # MR7's channel starts here, over the vdd rail
VBP, VPX = 12.2, 23.25    # the core's channel tracks of vbp and vpx

# ---- rails and their ties ----
rect(1, 0, 0, W, 1.0)
tap("ntap1", 0.6, 0, W - 1.2, 1)
rect(1, 0, YV, W, YV + 1.0)
tap("ptap1", 0.6, YV, W - 1.2, 1)

# ---- devices ----
mr7 = kit.mos(DEV["MR7"], 1.0, PR, sw=0.7)                        # source strap down onto the vdd rail
mr3 = kit.mos(DEV["MR3"], 0.8, YV - 0.9, flip=True, sw=0.7)       # source strap up onto the vss rail

# ---- well: MR7 and the rail's tie ----
rect("NWell", 0.36, -0.24, W - 0.36, mr7["box"].top + 0.31)

# =====================================================================================================================
# Wires
# ---- vbp: the track across the strip, MR7's gate up to it ----
wire(2, (0.15, VBP), (W - 0.15, VBP), w=0.3)         # to both edges
xg = mr7["g"].center().x
wire(1, (xg, mr7["g"].center().y), (xg, VBP), w=0.2)
via(xg, VBP, 1, 2)
# ---- vpx: MR7's drain up and MR3's drain down to the track (Metal3), MR3's gate down to it (Metal1) ----
for pin in (mr7["d"], mr3["d"]):
    xd, yd = pin.center().x, pin.center().y
    via(xd, yd, 2, 3)
    wire(3, (xd, yd), (xd, VPX), w=0.2)
    via(xd, VPX, 2, 3)
xg = mr3["g"].left + 0.3
wire(1, (xg, mr3["g"].center().y), (xg, VPX), w=0.2)
via(xg, VPX, 1, 2)
wire(2, (xg - 0.2, VPX), (W - 0.15, VPX), w=0.3)

# =====================================================================================================================
# Labels: the ports on their metal, vbp and vpx at the right edge
for net, m, x0, y0 in (("vdd", 1, 0.5, 0.5), ("vss", 1, 0.5, YV + 0.5),
                       ("vbp", 2, W - 0.2, VBP), ("vpx", 2, W - 0.2, VPX)):
    label(net, m, x0, y0)

# =====================================================================================================================
kit.write()

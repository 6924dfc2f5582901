"""Wide-line space across a slot

The kit's rules M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR: the least space beside a line wider than w
over a parallel run of more than r. The kit's deck measures them between shapes; this measures them within one shape
too, across a slot between two of its parts. Values from the kit's rule table.

Run with KLayout's Python: wide_line_space.py GDS...  Prints one line per fault (rule, cell, place) and a total;
exits 1 where it finds any, 2 where it can't read its input.
"""
import json
import os
import sys

import klayout.db as db

TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# rule: (layer, the table's key)
RULES = {"M1.e": ((8, 0), "M1_e"), "M1.f": ((8, 0), "M1_f")}
for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    RULES |= {f"M{n}.e": (layer, "Mn_e"), f"M{n}.f": (layer, "Mn_f")}
RULES["TM2.bR"] = ((134, 0), "TM2_bR")


def rules():
    """(name, layer, space, width, run) for each rule, in um"""
    with open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", TABLE)) as f:
        value = json.load(f)["drc_rules"]
    return [(name, layer, value[key], value[f"{key}_w"], value[f"{key}_cr"]) for name, (layer, key) in RULES.items()]


def faults(region, space, width, run, dbu):
    """Edge pairs closer than space over more than run, where one side is a line wider than width"""
    merged = region.merged()
    half = round(width / 2 / dbu)
    wide_edges = merged.sized(-half).sized(half).edges()
    pairs = merged.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                               round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        sides = (db.Edges([pair.first]) & wide_edges, db.Edges([pair.second]) & wide_edges)
        if any(s.length() > 0 for s in sides):
            found.append(pair)
    return found


def main(paths):
    try:
        table = rules()
    except (KeyError, OSError, ValueError) as e:
        print(f"error: the kit's rule table: {e!r}", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
            top = layout.top_cell()
        except RuntimeError as e:
            print(f"error: {path}: {e}", file=sys.stderr)
            return 2
        dbu = layout.dbu
        for name, (layer, datatype), space, width, run in table:
            region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
            for pair in faults(region, space, width, run, dbu):
                box = pair.bbox()
                print(f"{name} {top.name} ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) "
                      f"space {pair.distance() * dbu:.3f} um, least {space} um beside a line wider than {width} um")
                total += 1
    print(f"faults: {total}")
    return 1 if total else 0


if __name__ == "__main__":
    if len(sys.argv) < 2 or not all(os.path.isfile(p) for p in sys.argv[1:]):
        print("usage: wide_line_space.py GDS...  (each file must exist)", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))

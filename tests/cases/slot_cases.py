"""Metal5 cases for the wide-line space check, with known answers

    slot_cases.py FOLDER      (KLayout's Python; writes one GDS a case into FOLDER)

Each case is two 25 um long lines side by side; CASES gives each their width and slot (um), whether a 2 um bridge at
y 4 to 6 joins them into one shape, and the faults it holds: beside the bridge the slot runs 4 um below it and 19 um
above, so between 12 um plates a slot under 0.24 um breaks M5.e on both runs and one under 0.6 um breaks M5.f on the
upper run; between lines 0.3 um wide neither rule applies.
"""
import sys
from pathlib import Path

import klayout.db as db

# name: (width um, slot um, bridged, faults as {rule: count})
CASES = {
    "slot_022_bridged": (12, 0.22, True, {"M5.e": 2, "M5.f": 1}),
    "slot_050_bridged": (12, 0.50, True, {"M5.f": 1}),
    "slot_060_bridged": (12, 0.60, True, {}),
    "slot_022_apart": (12, 0.22, False, {"M5.e": 1, "M5.f": 1}),
    "narrow_022_apart": (0.3, 0.22, False, {}),
}


def write(folder):
    for name, (width, slot, bridged, _) in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        metal5 = layout.layer(67, 0)
        top.shapes(metal5).insert(db.DBox(0, 0, width, 25))
        top.shapes(metal5).insert(db.DBox(width + slot, 0, 2 * width + slot, 25))
        if bridged:
            top.shapes(metal5).insert(db.DBox(width, 4, width + slot, 6))
        layout.write(str(Path(folder) / f"{name}.gds"))


if __name__ == "__main__":
    write(sys.argv[1])

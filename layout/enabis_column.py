"""ENABIS column: 16 bit cells over their bias supplier, with the MIM units laid over the array.

Usage: python3 layout/enabis_column.py build/gds/enabis_column.gds
"""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import enabis_cell8t  # noqa: E402
import enabis_supplier  # noqa: E402
from devices import MET1, MET2, MET3, MET4, box, label, snap, via1, via2, via3  # noqa: E402

# The seam between the supplier and the array's foot holds the WAL jog and the via stack from the
# top plates. Both edges beside it are NMOS rows on VSS, so it only has to clear the met3 and
# capm rules.
SEAM = 2.0
STRAP = 0.5


def vertical(cell, layer, x, y0, y1, width):
    return box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width):
    return box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def draw(path):
    library = gdstk.Library("enabis", unit=1e-6, precision=1e-9)
    array, a = enabis_cell8t.draw_array(library)
    supplier, s = enabis_supplier.draw_supplier(library)
    width = max(a["width"], s["width"])
    capacitors, c = enabis_supplier.draw_capacitors(library, width, a["height"])
    top = library.new_cell("enabis_column")

    # supplier at the foot, array above the seam, capacitors over the array
    base = snap(s["height"] + SEAM)
    top.add(gdstk.Reference(supplier, (0, 0)))
    top.add(gdstk.Reference(array, (0, base)))
    top.add(gdstk.Reference(capacitors, (0, base)))
    track = a["track_width"]

    # VSS: the array's foot rail down to the supplier's top rail
    foot = base + a["VSS"][0]
    supply_top = max(rect[3] for rect in s["VSS"]["rects"])
    for x in (1.0, a["width"] - 1.0):
        vertical(top, MET1, x, supply_top - 0.2, foot, STRAP)

    # VDD: the array's first rail and the supplier's lower rail out to a strap on the right
    strap = snap(width + 0.6)
    rail_y = [(rect[1] + rect[3]) / 2 for rect in s["VDD"]["rects"]][0]
    horizontal(top, MET1, rail_y, width - 0.2, strap + 0.3, s["VDD"]["rect"][3] - s["VDD"]["rect"][1])
    horizontal(top, MET1, base + a["VDD"][0], a["width"] - 0.2, strap + 0.3, a["rail_width"])
    via1(top, strap, rail_y)
    via1(top, strap, base + a["VDD"][0])
    vertical(top, MET2, strap, rail_y - 0.16, base + a["VDD"][0] + 0.16, STRAP)

    # WAL: the supplier's output up to the array's track, with the top plates' stack on the jog
    wal_x, wal_y = s["WAL"]["point"]
    jog = snap(s["height"] + SEAM / 2)
    plate_x = snap(sum(c["WAL"]["x"]) / 2)
    vertical(top, MET2, wal_x, wal_y - 0.1, jog + track / 2, track)
    horizontal(top, MET2, jog, min(wal_x, a["WAL"], plate_x) - track / 2, max(wal_x, a["WAL"], plate_x) + track / 2, 0.4)
    vertical(top, MET2, a["WAL"], jog - track / 2, base + 0.1, track)
    vertical(top, MET4, plate_x, jog - 0.2, base + 0.1, c["WAL"]["x"][1] - c["WAL"]["x"][0])
    via2(top, plate_x, jog)
    box(top, MET3, plate_x - 0.25, jog - 0.25, plate_x + 0.25, jog + 0.25)
    via3(top, plate_x, jog)

    # driven plates: met3 buses straight down onto the supplier's drivers
    for name in ("DRIVE0", "DRIVE1"):
        x0, x1 = c[name]["x"]
        driver_x, driver_y = s[name]["point"]
        if not x0 <= driver_x <= x1:
            raise SystemExit(f"enabis_column: the {name} bus at {x0}..{x1} misses the supplier's driver at {driver_x}")
        box(top, MET3, x0, driver_y - 0.1, x1, base + 0.1)

    # grounded plates: met3 bus down to the supplier's VSS tie
    x0, x1 = c["VSS"]["x"]
    box(top, MET3, x0, supply_top - 0.5, x1, base + 0.1)
    via2(top, (x0 + x1) / 2, supply_top - 0.3)

    # ports
    for name in ("BL", "BLB", "WAL"):
        label(top, MET2, name, a[name], base + a["height"] - 0.3)
    for row, y in enumerate(a["WL"]):
        label(top, MET1, f"WL{row}", a["width"] / 2, base + y)
    label(top, MET1, "VSS", a["width"] / 2, foot)
    label(top, MET2, "VDD", strap, base + a["VDD"][0])
    for name in ("PRE", "BOOST", "RNG"):
        x, y = s[name]["point"]
        label(top, MET2, name, x, y + (0.1 if y == 0 else -0.1))

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: enabis_column.py OUTPUT.gds")
    draw(sys.argv[1])

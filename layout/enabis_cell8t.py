"""ENABIS 8T bit cell and its 16-row column array for SKY130, drawn with gdstk."""

import math
import sys

import gdstk

from devices import (DIFF, LI, LICON, MET1, MET2, NSDM, NWELL, POLY, PSDM, box, label, mcon_row,
                     mos, poly_contact, tap, via1)

ROWS = 16

# x runs across the column and y along it, with the VSS edge of a cell at y = 0
PITCH = 3.87                     # set by the 2.00 um load standing on the shared VDD contact
ACCESS_X = 0.65                  # access and conducting devices (BL side)
INVERTER_X = round(ACCESS_X + 1.47, 3)    # driver and load (BL side)
STRAP_X = round(ACCESS_X + 1.26, 3)       # bitline contact and via, between the two
CENTRE = round(INVERTER_X + 1.18, 3)
WIDTH = round(2 * CENTRE, 3)
NWELL_Y = 1.265
MARGIN = 0.3         # implants and rails of the end rows reach past the outer edges

WL_Y = 0.825
WAL_Y = 1.905
RAIL = 0.28
TRACK = 0.3
SHIELD_X = round((STRAP_X + CENTRE) / 2, 3)
TRACKS = {"VDD": [0.3, round(WIDTH - 0.3, 3)], "BL": STRAP_X, "BLB": round(WIDTH - STRAP_X, 3),
          "WAL": CENTRE, "shields": [SHIELD_X, round(WIDTH - SHIELD_X, 3)]}


def upright_mos(cell, x, y, width, lengths, kind, lvt=False, contacts=None, keep=None):
    """mos() turned so that its diffusion runs up from (x, y) and its gates lie across it."""
    scratch = gdstk.Cell("scratch")
    mos(scratch, y, x, width, lengths, kind, lvt, contacts=contacts, keep=keep)
    for shape in scratch.polygons:
        cell.add(gdstk.Polygon(shape.points[:, ::-1], shape.layer, shape.datatype))


def draw_half():
    half = gdstk.Cell("half")
    xa, xd = ACCESS_X, INVERTER_X

    # devices
    # MN3: BL contact shared at y = 0. The falling bitline couples the floating PN below ground, so
    # the two contacts sit at opposite ends and the PN contact stands back from the gate on a
    # longer drain, which also adds junction capacitance to PN
    upright_mos(half, xa, -0.145, 1.00, [0.15], "n", lvt=True, contacts=[True, False], keep=["high", "all"])
    box(half, DIFF, xa, 0.295, xa + 1.00, 0.90)
    box(half, LICON, xa + 0.075, 0.645, xa + 0.245, 0.815)
    box(half, LI, xa - 0.005, 0.645, xa + 0.325, 0.815)
    upright_mos(half, xa, 1.445, 1.00, [0.35], "p", lvt=True)         # MP3
    upright_mos(half, xd, -0.145, 0.42, [0.50], "n")                  # MN1: VSS contact shared at y = 0
    upright_mos(half, xd, PITCH - 2.425, 0.42, [2.00], "p")           # MP1: VDD contact shared at y = PITCH

    # wordline gate to met1
    poly_contact(half, xa - 0.32, 0.36)
    box(half, POLY, xa - 0.455, 0.14, xa, 0.29)
    box(half, LI, xa - 0.405, 0.36, xa - 0.235, WL_Y + 0.085)
    mcon_row(half, xa - 0.405, xa - 0.235, WL_Y)

    # WAL gate to met1. Magic wants 0.235 from a poly contact to p-diffusion, more than licon.14
    poly_contact(half, xa - 0.32, WAL_Y)
    box(half, POLY, xa - 0.455, 1.73, xa, 2.08)
    mcon_row(half, xa - 0.405, xa - 0.235, WAL_Y)

    # PN
    box(half, LI, xa + 0.075, 0.645, xa + 0.245, 1.59)

    # bitline contact up to its via, between the VSS rail and the wordline. The li strap stays short
    # because it couples into PN across the cell
    box(half, LI, xa + 1.0, -0.085, STRAP_X + 0.085, 0.085)
    box(half, LI, STRAP_X - 0.085, -0.085, STRAP_X + 0.085, 0.51)
    mcon_row(half, STRAP_X - 0.085, STRAP_X + 0.085, 0.425)
    via1(half, STRAP_X, 0.425, vertical=False)

    # storage node: conducting drain, load drain and driver drain
    box(half, LI, STRAP_X - 0.085, 1.505, STRAP_X + 0.085, 2.305)
    box(half, LI, xa + 1.0, 2.135, STRAP_X + 0.085, 2.305)
    box(half, LI, STRAP_X - 0.085, 1.505, xd + 0.2, 1.675)
    box(half, LI, xd + 0.045, 0.78, xd + 0.375, 1.59)

    # gates of driver and load joined in poly
    box(half, POLY, xd + 0.42, 0.14, xd + 0.85, 0.64)
    box(half, POLY, xd + 0.42, 1.73, xd + 0.85, PITCH - 0.14)
    box(half, POLY, xd + 0.58, 0.14, xd + 0.85, PITCH - 0.14)

    # supplies
    tap(half, xa, PITCH - 0.17, xa + 1.0, PITCH + 0.17, "n")
    mcon_row(half, xa + 0.1, xa + 0.9, PITCH)
    mcon_row(half, xd + 0.045, xd + 0.375, PITCH)
    mcon_row(half, xd + 0.045, xd + 0.375, 0)
    via1(half, TRACKS["VDD"][0], PITCH, vertical=False)
    via1(half, TRACKS["shields"][0], 0, vertical=False)

    # implants between the devices
    box(half, NSDM, xa - 0.125, -0.27, CENTRE - 0.33, 1.05)
    box(half, PSDM, xa - 0.125, 1.32, xd + 0.545, PITCH - 0.295)
    return half


def draw_cell():
    cell = gdstk.Cell("cell")
    half = draw_half()
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, (WIDTH, 0), rotation=math.pi, x_reflection=True))
    cell.flatten()
    xd = INVERTER_X

    # cross-couple: DN to the BLB-side gates at 0.78, DNB to the BL-side gates at 1.12
    poly_contact(cell, WIDTH - xd - 0.715, 0.78, vertical=False)
    box(cell, POLY, WIDTH - xd - 0.88, 0.64, WIDTH - xd - 0.55, 0.78)
    box(cell, LI, xd + 0.2, 0.695, WIDTH - xd - 0.55, 0.865)
    poly_contact(cell, xd + 0.715, 1.12, vertical=False)
    box(cell, LI, xd + 0.55, 1.035, WIDTH - xd - 0.2, 1.205)

    # li plate on DN above the conducting device, beside the VDD tap. The extra capacitance makes
    # every cell power up with DN low, away from its metastable point.
    box(cell, LI, ACCESS_X - 0.005, 2.135, ACCESS_X + 1.005, 3.0)

    # substrate tap
    tap(cell, CENTRE - 0.205, -0.17, CENTRE + 0.205, 0.17, "p")
    mcon_row(cell, CENTRE - 0.085, CENTRE + 0.085, 0)

    # met1: rails, wordline, WAL strap
    box(cell, MET1, 0, -RAIL / 2, WIDTH, RAIL / 2)
    box(cell, MET1, 0, PITCH - RAIL / 2, WIDTH, PITCH + RAIL / 2)
    box(cell, MET1, 0, WL_Y - 0.115, WIDTH, WL_Y + 0.115)
    box(cell, MET1, ACCESS_X - 0.465, WAL_Y - 0.115, WIDTH - ACCESS_X + 0.465, WAL_Y + 0.115)
    via1(cell, CENTRE, WAL_Y, vertical=False)

    box(cell, NWELL, 0, NWELL_Y, WIDTH, PITCH)
    return cell


def draw_array(library):
    """The 16-row array: rows mirrored in pairs, WL0 at the foot, met2 tracks and met1 lines end to end."""
    cell = draw_cell()
    array = library.new_cell("enabis_array")
    for row in range(ROWS):
        if row % 2:
            array.add(gdstk.Reference(cell, (0, MARGIN + (row + 1) * PITCH), x_reflection=True))
        else:
            array.add(gdstk.Reference(cell, (0, MARGIN + row * PITCH)))
    array.flatten()

    height = round(ROWS * PITCH + 2 * MARGIN, 3)
    for x in TRACKS["VDD"] + TRACKS["shields"] + [TRACKS["BL"], TRACKS["BLB"], TRACKS["WAL"]]:
        box(array, MET2, x - TRACK / 2, 0, x + TRACK / 2, height)

    def row_y(row, y):
        return round(MARGIN + ((row + 1) * PITCH - y if row % 2 else row * PITCH + y), 3)

    info = {
        "width": WIDTH, "height": height,
        "BL": TRACKS["BL"], "BLB": TRACKS["BLB"], "WAL": TRACKS["WAL"],
        "shields": list(TRACKS["shields"]), "VDD_tracks": list(TRACKS["VDD"]), "track_width": TRACK,
        "WL": [row_y(row, WL_Y) for row in range(ROWS)],
        "VSS": [round(MARGIN + edge * PITCH, 3) for edge in range(0, ROWS + 1, 2)],
        "VDD": [round(MARGIN + edge * PITCH, 3) for edge in range(1, ROWS, 2)],
        "rail_width": RAIL, "pitch": PITCH,
    }
    return array, info


if __name__ == "__main__":
    # labelled array for a stand-alone DRC and LVS run
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    array, info = draw_array(library)
    middle = info["height"] / 2
    for name in ("BL", "BLB", "WAL"):
        label(array, MET2, name, info[name], middle)
    for row, y in enumerate(info["WL"]):
        label(array, MET1, f"WL{row}", CENTRE, y)
    label(array, MET1, "VDD", CENTRE, info["VDD"][0])
    label(array, MET1, "VSS", CENTRE, info["VSS"][0])
    library.write_gds(sys.argv[1])

"""SKY130 shapes for the ENABIS column: transistors, contacts, taps and MIM units, in um."""

import gdstk

# GDS layer, datatype
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# rules used below
CONTACT = 0.17          # licon and mcon
CONTACT_SPACE = 0.17    # licon.2
CONTACT_TO_GATE = 0.055  # licon.11
DIFF_END = 0.06         # licon.5c, diffusion past the last contact
DIFF_SIDE = 0.04        # licon.5a
POLY_PAST_DIFF = 0.13   # poly.8
IMPLANT = 0.125         # nsdm and psdm around diffusion
LVT_AROUND_GATE = 0.18  # lvtn.4b
LI_END = 0.08           # li.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on the grid; corners in any order."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    """A port name: text on the metal's label layer, over a shape of that metal."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def spread(low, high, size, space):
    """Centres of as many cuts of `size` as fit between low and high, centred."""
    count = max(1, int((high - low - size) / (size + space) + 1e-9) + 1)
    span = count * size + (count - 1) * space
    first = (low + high - span) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def diff_contacts(cell, x, y0, y1, keep="all"):
    """One column of licons at centre x over diffusion y0..y1, with its li strip.

    keep = "low" or "high" leaves only the end contact, for a terminal that must stay clear of a
    neighbour's wiring.
    """
    centres = spread(y0 + DIFF_SIDE, y1 - DIFF_SIDE, CONTACT, CONTACT_SPACE)
    centres = {"all": centres, "low": centres[:1], "high": centres[-1:]}[keep]
    for y in centres:
        box(cell, LICON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    low, high = centres[0] - CONTACT / 2 - LI_END, centres[-1] + CONTACT / 2 + LI_END
    return box(cell, LI, x - CONTACT / 2, low, x + CONTACT / 2, high)


def mos(cell, x, y, width, lengths, kind, lvt=False, contacts=None, keep=None):
    """A row of gates over one diffusion from (x, y), `width` tall, gates vertical.

    Every source and drain is contacted unless `contacts` marks it False, over its whole width unless
    `keep` names "low" or "high" for it. Returns the li strips of the sources and drains (None where
    not contacted) and the gate rectangles, left to right.
    """
    contacts = contacts or [True] * (len(lengths) + 1)
    keep = keep or ["all"] * (len(lengths) + 1)
    end = DIFF_END + CONTACT + CONTACT_TO_GATE
    inner = CONTACT_TO_GATE + CONTACT + CONTACT_TO_GATE
    strips, gates, left = [], [], x
    for index, length in enumerate(lengths):
        span = (end if index == 0 else inner) if contacts[index] else (0.25 if index == 0 else 0.21)
        gate_x = left + span
        if contacts[index]:
            centre = gate_x - CONTACT_TO_GATE - CONTACT / 2
            strips.append(diff_contacts(cell, centre, y, y + width, keep[index]))
        else:
            strips.append(None)
        gates.append(box(cell, POLY, gate_x, y - POLY_PAST_DIFF, gate_x + length, y + width + POLY_PAST_DIFF))
        left = gate_x + length
    right = left + (end if contacts[-1] else 0.25)
    if contacts[-1]:
        strips.append(diff_contacts(cell, left + CONTACT_TO_GATE + CONTACT / 2, y, y + width, keep[-1]))
    else:
        strips.append(None)
    box(cell, DIFF, x, y, right, y + width)
    box(cell, NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    if lvt:
        box(cell, LVTN, gates[0][0] - LVT_AROUND_GATE, y - LVT_AROUND_GATE,
            gates[-1][2] + LVT_AROUND_GATE, y + width + LVT_AROUND_GATE)
    return {"strips": strips, "gates": gates, "box": (x, y, snap(right), snap(y + width))}


def poly_contact(cell, x, y, vertical=True):
    """A licon on a poly pad centred at (x, y), with npc and a li pad; the pad's long side follows `vertical`."""
    half = CONTACT / 2
    along, across = half + 0.08, half + 0.05
    if vertical:
        box(cell, POLY, x - across, y - along, x + across, y + along)
        li = box(cell, LI, x - half, y - half - LI_END, x + half, y + half + LI_END)
    else:
        box(cell, POLY, x - along, y - across, x + along, y + across)
        li = box(cell, LI, x - half - LI_END, y - half, x + half + LI_END, y + half)
    box(cell, LICON, x - half, y - half, x + half, y + half)
    box(cell, NPC, x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    return li


def mcon(cell, x, y):
    """li to met1 at (x, y), with a 0.29 um square met1 pad for the area rule."""
    half = CONTACT / 2
    box(cell, MCON, x - half, y - half, x + half, y + half)
    box(cell, LI, x - half, y - half, x + half, y + half)
    pad = half + 0.06
    return box(cell, MET1, x - pad, y - pad, x + pad, y + pad)


def via1(cell, x, y, vertical=True):
    """met1 to met2 at (x, y), pads 0.26 by 0.32."""
    half, long, short = 0.075, 0.16, 0.13
    box(cell, VIA1, x - half, y - half, x + half, y + half)
    pads = (x - (short if vertical else long), y - (long if vertical else short),
            x + (short if vertical else long), y + (long if vertical else short))
    box(cell, MET1, *pads)
    return box(cell, MET2, *pads)


def via2(cell, x, y):
    """met2 to met3 at (x, y)."""
    half = 0.1
    box(cell, VIA2, x - half, y - half, x + half, y + half)
    box(cell, MET2, x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)
    return box(cell, MET3, x - half - 0.065, y - half - 0.065, x + half + 0.065, y + half + 0.065)


def via3(cell, x, y):
    """met3 to met4 at (x, y)."""
    half = 0.1
    box(cell, VIA3, x - half, y - half, x + half, y + half)
    box(cell, MET3, x - half - 0.09, y - half - 0.09, x + half + 0.09, y + half + 0.09)
    return box(cell, MET4, x - half - 0.065, y - half - 0.065, x + half + 0.065, y + half + 0.065)


def tap(cell, x0, y0, x1, y1, kind):
    """A contacted tap strip: kind "p" ties the p-well or substrate, "n" an n-well. Returns its li strip."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        centres = spread(x0 + 0.12, x1 - 0.12, CONTACT, CONTACT_SPACE)
        y = (y0 + y1) / 2
        for x in centres:
            box(cell, LICON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        return box(cell, LI, centres[0] - CONTACT / 2 - LI_END, y - CONTACT / 2, centres[-1] + CONTACT / 2 + LI_END, y + CONTACT / 2)
    centres = spread(y0 + 0.12, y1 - 0.12, CONTACT, CONTACT_SPACE)
    x = (x0 + x1) / 2
    for y in centres:
        box(cell, LICON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    return box(cell, LI, x - CONTACT / 2, centres[0] - CONTACT / 2 - LI_END, x + CONTACT / 2, centres[-1] + CONTACT / 2 + LI_END)


def mcon_row(cell, x0, x1, y):
    """mcons along y between x0 and x1 on a li strip, under one met1 strip."""
    centres = spread(x0, x1, CONTACT, 0.19)
    for x in centres:
        box(cell, MCON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    return box(cell, MET1, centres[0] - CONTACT / 2 - 0.06, y - CONTACT / 2 - 0.03, centres[-1] + CONTACT / 2 + 0.06, y + CONTACT / 2 + 0.03)


def mim(cell, x, y, side):
    """A cap_mim_m3_1 unit of `side` um from (x, y): met3 bottom plate, capm and via3s to the met4 top plate.

    Returns the met3 plate and the met4 pad.
    """
    plate = box(cell, MET3, x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    box(cell, CAPM, x, y, x + side, y + side)
    centres_x = spread(x + 0.2, x + side - 0.2, 0.2, 1.0)
    centres_y = spread(y + 0.2, y + side - 0.2, 0.2, 1.0)
    for cx in centres_x:
        for cy in centres_y:
            box(cell, VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    top = box(cell, MET4, x + 0.035, y + 0.035, x + side - 0.035, y + side - 0.035)
    return plate, top

"""ENABIS negative bias supplier and its MIM capacitor block for one column, in um."""

from devices import (DIFF, DNWELL, LI, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM,
                     box, diff_contacts, mcon, mcon_row, mim, poly_contact, tap, via1, via2, via3)

END = 0.285     # diffusion end with one contact column
INNER = 0.34    # between gates, so that a wider device steps its diffusion 0.085 clear of a narrower gate
WIRE = 0.17
RAIL = 0.48


def chain(cell, x, edge, gates, kind, up=True):
    """Gates (length, width) along one diffusion from x, aligned at `edge` and growing up or down."""
    sign = 1 if up else -1
    lefts, left = [], x + END
    for length, _ in gates:
        lefts.append(left)
        left += length + INNER
    rights = [start + length for start, (length, _) in zip(lefts, gates)]
    right = rights[-1] + END
    widths = [width for _, width in gates]

    for index, ((length, width), gate) in enumerate(zip(gates, lefts)):
        start = x if index == 0 else rights[index - 1] + (0.085 if widths[index - 1] < width else 0)
        stop = right if index == len(gates) - 1 else lefts[index + 1] - (0.085 if widths[index + 1] < width else 0)
        box(cell, DIFF, start, edge, stop, edge + sign * width)
        box(cell, POLY, gate, edge - sign * 0.13, gate + length, edge + sign * (width + 0.13))

    columns = [x + 0.145] + [stop + INNER / 2 for stop in rights[:-1]] + [rights[-1] + 0.14]
    strips = []
    for index, column in enumerate(columns):
        span = min(widths[max(index - 1, 0):index + 1])
        strips.append(diff_contacts(cell, column, *sorted((edge, edge + sign * span))))
    box(cell, NSDM if kind == "n" else PSDM, x - 0.125, edge - sign * 0.125, right + 0.125,
        edge + sign * (max(widths) + 0.125))
    return {"columns": columns, "strips": strips, "gates": list(zip(lefts, rights))}


def hline(cell, layer, x0, x1, y, width=WIRE):
    return box(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width=WIRE):
    return box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def pad(cell, x, y, gate=None):
    """Poly contact at (x, y), bridged to a gate column that it does not sit on."""
    if gate:
        box(cell, POLY, min(x, gate[0]), y - 0.165, max(x, gate[1]), y + 0.165)
    return poly_contact(cell, x, y)


def column(cell, upper_gate, lower_gate, y_upper, y_lower):
    x0 = upper_gate[0]
    width = min(upper_gate[1] - upper_gate[0], lower_gate[1] - lower_gate[0])
    box(cell, POLY, x0, y_lower, x0 + width, y_upper)


def stack(cell, x, y, top):
    """li up to `top` (MET1, MET2 or MET3) at (x, y)."""
    mcon(cell, x, y)
    if top in (MET2, MET3):
        via1(cell, x, y)
    if top == MET3:
        via2(cell, x, y)


def output(cell, upper, lower):
    """li from the last contact of the lower device up to that of the upper one; returns both columns."""
    top, bottom = upper["strips"][-1], lower["strips"][-1]
    box(cell, LI, min(top[0], bottom[0]), bottom[3], max(top[2], bottom[2]), top[1])
    return upper["columns"][-1], lower["columns"][-1]


def rail(cell, y, width, kind):
    """Met1 rail on a contacted tap strip across the cell."""
    tap(cell, 0.3, y - 0.17, width - 0.3, y + 0.17, kind)
    strip = box(cell, LI, 0.2, y - 0.085, width - 0.2, y + 0.085)
    mcon_row(cell, 0.4, width - 0.4, y)
    box(cell, MET1, 0, y - RAIL / 2, width, y + RAIL / 2)
    return strip


def draw_supplier(library):
    cell = library.new_cell("enabis_supplier_core")
    width = 8.44

    # heights
    vss_low = 0.295
    input_n = 1.4
    pre_track = 1.85
    input_p = 2.3
    dnwell_low = 3.5
    vdd_low = 3.77
    hole_low = dnwell_low + 1.03
    body = hole_low + 0.6
    bar = body - 0.4
    body_tap = body + 1.47
    hole_high = body_tap + 0.37
    dnwell_high = hole_high + 1.03
    vdd_high = hole_high + 0.45
    boost_p = dnwell_high + 0.36 + 2.0
    off_track = boost_p + 0.45
    boost_track = off_track + 0.5
    rng_track = boost_track + 0.5
    boost_n = rng_track + 0.45
    vss_high = boost_n + 1.26 + 0.47
    height = vss_high + 0.31

    # rails
    rail(cell, vss_low, width, "p")
    rail(cell, vdd_low, width, "n")
    rail(cell, vdd_high, width, "n")
    rail(cell, vss_high, width, "p")

    # Tie the two VSS rails and the two VDD rails on met2 as well, because the substrate and the n-well
    # are no metal path for LVS.
    for x, low, high in ((0.2, vss_low, vss_high), (width - 0.2, vdd_low, vdd_high)):
        via1(cell, x, low)
        via1(cell, x, high)
        vline(cell, MET2, x, low, high, 0.26)

    # wells: one n-well with a hole over the WAL p-well, deep n-well under the hole and its ring
    # The hole sits 1.43 in from the edges, for n-well 0.4 outside the deep n-well edge and 1.03 inside it.
    hole = (1.43, hole_low, width - 1.43, hole_high)
    well_low, well_high = input_p - 0.3, boost_p + 0.3
    box(cell, NWELL, 0, well_low, width, hole[1])
    box(cell, NWELL, 0, hole[3], width, well_high)
    box(cell, NWELL, 0, hole[1], hole[0], hole[3])
    box(cell, NWELL, hole[2], hole[1], width, hole[3])
    box(cell, DNWELL, hole[0] - 1.03, dnwell_low, hole[2] + 1.03, dnwell_high)

    # boost gate paths, PMOS below the gap and NMOS above, GATE0 path left of GATE1 path
    def boost_pair(x, n_gates, p_gates):
        n = chain(cell, x, boost_n, n_gates, "n", up=True)
        p = chain(cell, x, boost_p, p_gates, "p", up=False)
        for upper, lower in zip(n["gates"], p["gates"]):
            column(cell, upper, lower, boost_n - 0.13, boost_p + 0.13)
        return n, p

    nand2_n, nand2_p = boost_pair(0.25, [(0.15, 0.84)] * 2, [(0.15, 0.42), (0.15, 0.84)])
    inv12_n, inv12_p = boost_pair(1.76, [(0.15, 0.42)], [(0.18, 0.84)])
    inv13_n, inv13_p = boost_pair(2.81, [(0.15, 1.0)], [(0.15, 2.0)])
    nand3_n, nand3_p = boost_pair(3.93, [(0.15, 1.26)] * 3, [(0.15, 0.84)] * 3)
    inv23_n, inv23_p = boost_pair(5.93, [(0.15, 0.42)], [(0.18, 0.84)])
    # XMN24 and XMP24 folded in two, so that the row is no taller than XMP13
    inv24_n, inv24_p = boost_pair(6.98, [(0.15, 1.0)] * 2, [(0.15, 2.0)] * 2)

    # one implant a row, so the 0.3 um gaps between devices need no implant spacing
    box(cell, NSDM, 0.125, boost_n - 0.125, width - 0.125, boost_n + 1.385)
    box(cell, PSDM, 0.125, boost_p - 2.125, width - 0.125, boost_p + 0.125)

    # sources to the rails
    for device, index in ((nand2_n, 0), (inv12_n, 0), (inv13_n, 0), (nand3_n, 0), (inv23_n, 0), (inv24_n, 1)):
        strip = device["strips"][index]
        vline(cell, LI, device["columns"][index], strip[1], vss_high)
    for device, index in ((nand2_p, 1), (inv12_p, 0), (inv13_p, 0), (nand3_p, 0), (nand3_p, 2), (inv23_p, 0),
                          (inv24_p, 1)):
        strip = device["strips"][index]
        vline(cell, LI, device["columns"][index], strip[3], vdd_high)

    # NAND outputs step right past the last gate's contact, which sits on the OFF track
    def nand_output(n, p):
        last = n["columns"][-1]
        link = last + 0.15
        top, bottom = n["strips"][-1], p["strips"][-1]
        box(cell, LI, top[0], top[1], link + WIRE / 2, top[1] + WIRE)
        box(cell, LI, bottom[0], bottom[3] - WIRE, link + WIRE / 2, bottom[3])
        vline(cell, LI, link, bottom[3], top[1] + WIRE)
        return link

    def strap(device, indices, y):
        for index in indices:
            mcon(cell, device["columns"][index], y)
        hline(cell, MET1, device["columns"][indices[0]], device["columns"][indices[-1]], y, 0.23)

    gate0 = nand_output(nand2_n, nand2_p)
    strap(nand2_p, (0, 2), boost_p - 0.21)
    gate1 = nand_output(nand3_n, nand3_p)
    strap(nand3_p, (1, 3), boost_p - 0.42)

    def inverter_input(n, driver, y):
        pad(cell, n["columns"][0], y, n["gates"][0])
        hline(cell, LI, driver, n["columns"][0], y)

    enable0, _ = output(cell, inv12_n, inv12_p)
    drive0, _ = output(cell, inv13_n, inv13_p)
    enable1, _ = output(cell, inv23_n, inv23_p)
    drive1, _ = output(cell, inv24_n, inv24_p)
    inverter_input(inv12_n, gate0, boost_track)
    inverter_input(inv13_n, enable0, boost_track)
    inverter_input(inv23_n, gate1, boost_track)
    middle = inv24_n["columns"][1]
    pad(cell, middle, boost_track, (inv24_n["gates"][0][0], inv24_n["gates"][1][1]))
    hline(cell, LI, enable1, middle, boost_track)
    strap(inv24_n, (0, 2), boost_n + 0.5)
    strap(inv24_p, (0, 2), boost_p - 1.0)

    # NAND inputs on met1 tracks
    def gate_contact(device, index, y):
        x0, x1 = device["gates"][index]
        pad(cell, (x0 + x1) / 2, y)
        mcon(cell, (x0 + x1) / 2, y)
        return (x0 + x1) / 2

    boost_a = gate_contact(nand2_n, 0, boost_track)
    off_a = gate_contact(nand2_n, 1, off_track)
    rng_b = gate_contact(nand3_n, 0, rng_track)
    gate_contact(nand3_n, 1, boost_track)
    off_b = gate_contact(nand3_n, 2, off_track)
    for first, last in ((boost_a, off_a), (rng_b, off_b)):
        box(cell, NPC, first - 0.185, off_track - 0.185, last + 0.185, rng_track + 0.185)

    # capacitor drivers up to met3, at the x of the capacitor block's buses when both are right-aligned
    drive0_bus, drive1_bus = width - 1.02, width - 0.32
    stack(cell, drive0, boost_n + 0.5, MET3)
    stack(cell, drive1, boost_n + 0.5, MET3)
    jog = boost_n + 1.05
    box(cell, MET3, drive0 - 0.2, boost_n + 0.5, drive0 + 0.2, jog + 0.2)
    box(cell, MET3, drive0 - 0.2, jog - 0.2, drive0_bus + 0.2, jog + 0.2)
    box(cell, MET3, drive0_bus - 0.2, jog - 0.2, drive0_bus + 0.2, height)
    box(cell, MET3, drive1 - 0.165, boost_n + 0.3, drive1_bus + 0.2, boost_n + 0.7)
    box(cell, MET3, drive1_bus - 0.2, boost_n + 0.3, drive1_bus + 0.2, height)

    # input row: PRE and PRE_N inverters, the shifter pull-up and the OFF inverter
    def input_pair(x, n_gate, p_gate):
        n = chain(cell, x, input_n, [n_gate], "n", up=False) if n_gate else None
        p = chain(cell, x, input_p, [p_gate], "p", up=True)
        if n:
            column(cell, p["gates"][0], n["gates"][0], input_p - 0.13, input_n + 0.13)
        return n, p

    inv1_n, inv1_p = input_pair(1.905, (0.15, 0.42), (0.15, 0.84))
    inv2_n, inv2_p = input_pair(2.925, (0.15, 0.42), (0.15, 0.84))
    _, mp4 = input_pair(5.895, None, (0.15, 0.42))
    inv6_n, inv6_p = input_pair(6.915, (0.15, 0.42), (0.15, 0.42))

    box(cell, NSDM, 1.78, input_n - 0.545, 7.7, input_n + 0.125)
    box(cell, PSDM, 1.78, input_p - 0.125, 7.91, input_p + 0.965)

    for device in (inv1_n, inv2_n, inv6_n):
        vline(cell, LI, device["columns"][0], device["strips"][0][1], vss_low)
    for device in (inv1_p, inv2_p, mp4, inv6_p):
        vline(cell, LI, device["columns"][0], device["strips"][0][3], vdd_low)

    _, pre_n = output(cell, inv1_p, inv1_n)
    shift, _ = output(cell, inv2_p, inv2_n)
    _, off = output(cell, inv6_p, inv6_n)
    pre_a = inv1_n["columns"][0]
    pad(cell, pre_a, pre_track, inv1_n["gates"][0])
    mcon(cell, pre_a, pre_track)
    pre_b = mp4["columns"][0]
    x0, x1 = mp4["gates"][0]
    box(cell, POLY, x0, pre_track, x1, input_p - 0.13)
    pad(cell, pre_b, pre_track, mp4["gates"][0])
    mcon(cell, pre_b, pre_track)
    inverter_input(inv2_n, pre_n, pre_track)
    shift_n = mp4["columns"][1]
    vline(cell, LI, shift_n, pre_track, mp4["strips"][1][1])
    inverter_input(inv6_n, shift_n, pre_track)

    # WAL p-well: XMN5 as two fingers of 1.0 to keep the well low, then XMN4 on a shared WAL column
    well = chain(cell, 4.065, body, [(0.15, 1.0), (0.15, 1.0), (1.0, 0.42)], "n", up=True)
    wal_a, vss_x, wal_b, shift_n_x = well["columns"]
    (g2, _), (_, g3), (g1_left, g1_right) = well["gates"]
    box(cell, POLY, g2, bar - 0.135, g3, body - 0.13)
    pad(cell, vss_x, bar)
    vline(cell, LI, shift_n_x, bar, well["strips"][3][1])
    hline(cell, LI, vss_x, shift_n_x, bar)
    shift_gate = (g1_left + g1_right) / 2
    box(cell, POLY, shift_gate - 0.135, body + 0.55, shift_gate + 0.135, body_tap)
    pad(cell, shift_gate, body_tap)
    mcon(cell, shift_gate, body_tap)
    tap(cell, wal_a - 0.2, body_tap - 0.17, wal_b + 0.2, body_tap + 0.17, "p")
    for x in (wal_a, wal_b):
        vline(cell, LI, x, well["strips"][0][1], body_tap + 0.085)

    # met2 crossings
    stack(cell, wal_a, body + 0.5, MET2)
    stack(cell, vss_x, body + 0.5, MET2)
    vline(cell, MET2, wal_a, body + 0.5, height, 0.2)
    vline(cell, MET2, vss_x, body + 0.5, vss_high, 0.2)
    via1(cell, vss_x, vss_high)

    stack(cell, shift, input_p + 0.42, MET2)
    vline(cell, MET2, shift, input_p + 0.42, body_tap, 0.2)
    via1(cell, shift, body_tap)
    hline(cell, MET1, shift, shift_gate, body_tap, 0.23)

    stack(cell, shift_n, input_p + 0.21, MET2)
    stack(cell, shift_n_x, bar, MET2)
    vline(cell, MET2, shift_n, input_p + 0.21, bar, 0.2)

    stack(cell, off, input_n - 0.21, MET2)
    vline(cell, MET2, off, input_n - 0.21, off_track, 0.2)
    via1(cell, off, off_track)
    hline(cell, MET1, off_a, off, off_track, 0.32)

    pre = 1.5
    vline(cell, MET2, pre, 0, pre_track, 0.2)
    via1(cell, pre, pre_track)
    hline(cell, MET1, pre, pre_b, pre_track, 0.32)

    boost, rng = 5.13, 5.6
    vline(cell, MET2, boost, boost_track, height, 0.2)
    via1(cell, boost, boost_track)
    hline(cell, MET1, boost_a, boost, boost_track, 0.32)
    vline(cell, MET2, rng, rng_track, height, 0.2)
    via1(cell, rng, rng_track)
    hline(cell, MET1, rng_b, rng, rng_track, 0.32)

    info = {
        "width": width,
        "height": round(height, 3),
        "PRE": {"layer": MET2, "point": (pre, 0)},
        "BOOST": {"layer": MET2, "point": (boost, round(height, 3))},
        "RNG": {"layer": MET2, "point": (rng, round(height, 3))},
        "WAL": {"layer": MET2, "point": (wal_a, round(height, 3))},
        "DRIVE0": {"layer": MET3, "point": (drive0_bus, round(height, 3))},
        "DRIVE1": {"layer": MET3, "point": (drive1_bus, round(height, 3))},
        "VDD": {"layer": MET1, "rect": (0, vdd_low - RAIL / 2, width, vdd_low + RAIL / 2),
                "rects": [(0, y - RAIL / 2, width, y + RAIL / 2) for y in (vdd_low, vdd_high)]},
        "VSS": {"layer": MET1, "rect": (0, vss_low - RAIL / 2, width, vss_low + RAIL / 2),
                "rects": [(0, y - RAIL / 2, width, y + RAIL / 2) for y in (vss_low, vss_high)]},
    }
    return cell, info


# MIM units from the bottom edge up. Cb0 sits with its trims at the centre, the two Cb1 units on
# either side, and the gaps below the first Cb1 unit are stretched so that a linear gradient along
# the array cancels in Cb0/T and (Cb0 + Cb1)/T.
UNITS = [("XCL0", "VSS", 4.0), ("XCL1", "VSS", 4.0), ("XCB1A", "DRIVE1", 4.0), ("XCC1", "DRIVE1", 1.99),
         ("XCB0", "DRIVE0", 4.0), ("XCC", "DRIVE0", 2.13), ("XCL2", "VSS", 4.0), ("XCB1B", "DRIVE1", 4.0),
         ("XCL3", "VSS", 4.0), ("XCL4", "VSS", 4.0)]
GAP = 1.5        # capm to capm, for capm to unrelated met3 of 1.34
BUS = 0.4
STRETCHED = (1, 2)


def unit_centres(gaps):
    centres, top = [], 0.0
    for index, (_, _, side) in enumerate(UNITS):
        top += gaps[index - 1] if index else 0.0
        centres.append(top + side / 2)
        top += side
    return centres


def centroid_errors(gaps):
    """Centroid of the DRIVE0 units and of the DRIVE1 units less that of all, weighted by capacitance."""
    centres = unit_centres(gaps)
    weights = [(side + 0.15) ** 2 for _, _, side in UNITS]
    mean = sum(w * y for w, y in zip(weights, centres)) / sum(weights)
    errors = []
    for net in ("DRIVE0", "DRIVE1"):
        members = [i for i, (_, unit_net, _) in enumerate(UNITS) if unit_net == net]
        errors.append(sum(weights[i] * centres[i] for i in members) / sum(weights[i] for i in members) - mean)
    return errors


def balanced_gaps():
    gaps = [GAP] * (len(UNITS) - 1)
    base = centroid_errors(gaps)
    slopes = []
    for index in STRETCHED:
        trial = list(gaps)
        trial[index] += 1.0
        slopes.append([e - b for e, b in zip(centroid_errors(trial), base)])
    (a, c), (b, d) = slopes
    determinant = a * d - b * c
    first = (-base[0] * d + base[1] * b) / determinant
    second = (-base[1] * a + base[0] * c) / determinant
    if first < 0 or second < 0:
        raise ValueError("unit order cannot be balanced by stretching gaps")
    gaps[STRETCHED[0]] += first
    gaps[STRETCHED[1]] += second
    return gaps


def draw_capacitors(library, width, height):
    cell = library.new_cell("enabis_capacitors")
    needed = BUS + 1.34 + 4.0 + 1.36 + BUS + 0.3 + BUS + 0.12
    if width < needed:
        raise ValueError(f"capacitor block needs {needed:.2f} um of width, got {width}")
    drive1 = (width - 0.12 - BUS, width - 0.12)
    drive0 = (drive1[0] - 0.3 - BUS, drive1[0] - 0.3)
    axis = drive0[0] - 1.36 - 2.0
    drive1_x = sum(drive1) / 2

    # the first unit 1.6 um up leaves the seam free for via stacks to the supplier
    gaps = balanced_gaps()
    centres = [2.2 + y for y in unit_centres(gaps)]
    top = {}
    for (name, net, side), y in zip(UNITS, centres):
        x0, y0 = axis - side / 2, y - side / 2
        mim(cell, x0, y0, side)
        right = x0 + side
        if net == "VSS":
            box(cell, MET3, BUS, y0, x0 - 0.14, y0 + side)
        elif net == "DRIVE0":
            box(cell, MET3, right + 0.14, y0, drive0[0], y0 + side)
        else:
            # via3 0.4 clear of the unit's own top plate, which is wider than 3 um
            via = right + 0.55
            box(cell, MET3, right, y - 0.3, via + 0.19, y + 0.3)
            via3(cell, via, y)
            box(cell, MET4, via - 0.165, y - BUS / 2, drive1_x, y + BUS / 2)
        top[net] = y + side / 2

    box(cell, MET3, 0, 0, BUS, top["VSS"])
    box(cell, MET3, drive0[0], 0, drive0[1], top["DRIVE0"])
    box(cell, MET4, drive1_x - BUS / 2, 0.35, drive1_x + BUS / 2, top["DRIVE1"])
    via3(cell, drive1_x, 0.35)
    box(cell, MET3, drive1[0], 0, drive1[1], 0.6)
    box(cell, MET4, axis - 0.5, 0, axis + 0.5, centres[-1])

    block_height = round(centres[-1] + UNITS[-1][2] / 2 + 0.14, 3)
    if block_height > height:
        raise ValueError(f"capacitor block needs {block_height} um of height, got {height}")
    info = {
        "width": width,
        "height": block_height,
        "VSS": {"layer": MET3, "x": (0, BUS)},
        "DRIVE0": {"layer": MET3, "x": drive0},
        "DRIVE1": {"layer": MET3, "x": drive1},
        "WAL": {"layer": MET4, "x": (axis - 0.5, axis + 0.5)},
        "units": [(name, round(y, 3)) for (name, _, _), y in zip(UNITS, centres)],
    }
    return cell, info

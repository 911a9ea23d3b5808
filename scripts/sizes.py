#!/usr/bin/env python3
"""First-order sizes of the ENABIS blocks from the gm/ID and delay tables, beside the netlists' own."""
import argparse
import csv
import math
import os
import re
import sys

GRID = 0.06          # widths are rounded up to this step, in um
BITLINE_FF = 25.0    # bitline budget
WORDLINE_FF = 16 * 2 * 1.6 + 10.0   # 32 access gates of about 1.6 fF and 50 um of strap


def load_gmid(folder, device):
    path = os.path.join(folder, f"gmid_{device}.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        sys.exit(f"sizes: {path} is missing, run make tables")
    if not rows:
        sys.exit(f"sizes: {path} is empty")
    return rows


def current_per_um(rows, corner, length, vgs):
    """Drain current per um of width at |VDS| = VDD/2, interpolated in |VGS|."""
    points = sorted((float(r["vgs"]), float(r["id_w"])) for r in rows
                    if r["corner"] == corner and abs(float(r["l_um"]) - length) < 1e-6)
    if not points:
        sys.exit(f"sizes: no table rows for {corner}, L = {length}")
    if points[-1][0] < vgs <= points[-1][0] + 0.03:
        return points[-1][1]
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if v0 <= vgs <= v1:
            return i0 + (i1 - i0) * (vgs - v0) / (v1 - v0)
    sys.exit(f"sizes: VGS = {vgs} outside the table for {corner}, L = {length}")


def round_up(width):
    return max(0.42, math.ceil(width / GRID - 1e-9) * GRID)


def netlist_size(cell, device):
    path = os.path.join("cells", cell + ".spice")
    try:
        text = open(path).read()
    except FileNotFoundError:
        sys.exit(f"sizes: {path} is missing")
    match = re.search(rf"^{device}\s.*?\bw=([0-9.]+)\s+l=([0-9.]+)", text, re.M)
    if not match:
        sys.exit(f"sizes: {device} not found in {path}")
    return float(match.group(1)), float(match.group(2))


def report(block, device, derived, cell, instance, basis):
    width, length = netlist_size(cell, instance)
    print(f"{block:<16} {device:<15} first-order W {derived:5.2f} um   netlist {width:.2f}/{length:.2f}   {basis}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="?", default="build/tables")
    args = parser.parse_args()
    nfet = load_gmid(args.tables, "nfet_01v8")
    pfet = load_gmid(args.tables, "pfet_01v8")
    nlvt = load_gmid(args.tables, "nfet_01v8_lvt")
    plvt = load_gmid(args.tables, "pfet_01v8_lvt")

    # precharge: on-resistance VDD/(2 I) charging the bitline to 98 % (3.9 RC) in a third of the N phase
    supply, phase = 1.62, 1.6e-9
    current = current_per_um(pfet, "ss", 0.15, supply)
    width = 3.9 * BITLINE_FF * 1e-15 * supply / (2 * current * phase / 3)
    report("precharge", "pfet_01v8", round_up(width), "enabis_precharge", "XMP3",
           f"{current * 1e6:.0f} uA/um at ss 0 C {supply} V, 25 fF to 98 % in {phase / 3 * 1e9:.2f} ns")

    # write driver: two stacked NMOS pull the bitline to 10 % (2.3 RC) in 0.55 ns at the lowest supply
    supply, target = 1.30, 0.55e-9
    current = current_per_um(nfet, "ssl", 0.15, supply)
    width = 2 * 2.3 * BITLINE_FF * 1e-15 * supply / (2 * current * target)
    report("write driver", "nfet_01v8", round_up(width), "enabis_write_driver", "XMN3",
           f"{current * 1e6:.0f} uA/um at ss 0 C {supply} V, stack to 10 % in {target * 1e9:.2f} ns")

    # read path: the access device sees about 0.7 V of gate drive above its source in the stack, and
    # the stack with body effect delivers about a quarter of the lone device's current
    target = 0.45e-6
    current = current_per_um(nlvt, "ssl", 0.15, 0.7)
    width = target / (current / 4)
    report("cell access", "nfet_01v8_lvt", round_up(width), "enabis_cell8t", "XMN3",
           f"{current * 1e6:.2f} uA/um at VGS 0.7 V ss 0 C, 0.45 uA read at 1.30 V, checked by cell_dc")
    current = current_per_um(plvt, "ssl", 0.35, 1.30)
    report("cell conducting", "pfet_01v8_lvt", round_up(target / (current / 8)), "enabis_cell8t", "XMP3",
           f"{current * 1e6:.1f} uA/um at L 0.35 ss 0 C, shortest legal length, same read current")

    # sense amplifier tail: discharges internal nodes of about 10 fF by VDD/2 in 0.3 ns, with margin 4
    supply = 1.30
    current = current_per_um(nfet, "ssl", 0.15, supply)
    width = 10e-15 * supply / 2 / 0.3e-9 / current * 4
    report("sense amp", "nfet_01v8", round_up(width), "enabis_sense_amp", "XM0",
           f"{current * 1e6:.0f} uA/um at ss 0 C {supply} V, tail shared by both branches")

    # wordline driver: pull-up of the final inverter charges the wordline in a quarter of the N phase
    supply, target = 1.30, 0.4e-9
    current = current_per_um(pfet, "ssl", 0.15, supply)
    width = 2.3 * WORDLINE_FF * 1e-15 * supply / (2 * current * target)
    print(f"{'decoder':<16} {'pfet_01v8':<15} first-order W {round_up(width):5.2f} um   "
          f"for {WORDLINE_FF:.0f} fF of wordline to 90 % in {target * 1e9:.1f} ns at ss 0 C {supply} V")

    # supplier: Cb0 = 0.10 T, Cb1 = 0.20 T, MIM units of 2 fF/um2
    total = 352.0
    unit = 4.0 * 4.0 * 2.0
    print(f"{'supplier':<16} {'cap_mim_m3_1':<15} Cb0 {0.10 * total:.0f} fF, Cb1 {0.20 * total:.0f} fF: "
          f"one and two units of 4 x 4 um ({unit:.0f} fF at 2 fF/um2 before the edge term)")


if __name__ == "__main__":
    main()

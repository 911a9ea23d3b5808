#!/usr/bin/env python3
"""Splits the write energy of an energy testbench run into the parts of the macro."""
import argparse
import os
import re
import shutil
import subprocess
import sys

SUPPLY = "vdd"


class SplitError(Exception):
    pass


def drains(element):
    """Drain and source nets of a MOSFET, or both nets of a two-terminal element."""
    if element.kind == "x":
        return element.nets[0:1] + element.nets[2:3]
    return element.nets[:2]


def touches(element, pattern):
    return any(re.fullmatch(pattern, net) for net in element.nets)


def drives(element, pattern):
    return any(re.fullmatch(pattern, net) for net in drains(element))


def kit_cell(element, name):
    return element.model.startswith("sky130_fd_sc_hd__" + name)


# Parts, by subcircuit: the first rule that matches an element on the supply names its part. The
# column rules read the net names that the extraction keeps (xcell3_dn, xsupply_drive0) as well as
# the schematic's own.
RULES = {
    "enabis_column": [
        ("column cells", lambda e: touches(e, r"xcell\d+_.*")),
        ("capacitor drivers", lambda e: drives(e, r"xsupply_drive\d+")),
        ("supplier logic", lambda e: touches(e, r"xsupply_.*")),
        ("column wiring", lambda e: True),
    ],
    "enabis_cell8t": [("column cells", lambda e: True)],
    "enabis_supplier": [
        ("capacitor drivers", lambda e: drives(e, r"drive\d+")),
        ("supplier logic", lambda e: True),
    ],
    "enabis_precharge": [
        ("precharge bitline devices", lambda e: drives(e, r"blb?")),
        ("precharge buffers and dummy", lambda e: True),
    ],
    "enabis_write_driver": [("write drivers", lambda e: True)],
    "enabis_sense_amp": [("sense amplifiers", lambda e: True)],
    "enabis_decoder": [("decoder", lambda e: True)],
    "enabis_sequencer": [
        ("sequencer clock gates", lambda e: kit_cell(e, "dlclkp")),
        ("sequencer counter flops", lambda e: kit_cell(e, "df") and e.nets[0] == "clk"),
        ("sequencer capture flops", lambda e: kit_cell(e, "df")),
        (lambda e: "line buffer " + e.nets[-1], lambda e: kit_cell(e, "buf")),
        ("sequencer logic", lambda e: True),
    ],
}

# Each line buffer has a meter of its own, which carries its line's wire and gate load too. A 0 V
# source in series with every line slowed the run more than threefold, so the lines are not split
# from their drivers.
ORDER = [part for rules in RULES.values() for part, _ in rules if isinstance(part, str)]


def order(part):
    """Report order: the rules' order, each line buffer after the sequencer's flops."""
    if part in ORDER:
        return (ORDER.index(part), part)
    return (ORDER.index("sequencer logic") - 0.5, part)


class Element:
    def __init__(self, line):
        self.line = line
        fields = line.split()
        self.name = fields[0].lower()
        self.kind = self.name[0]
        plain = [field.lower() for field in fields[1:] if "=" not in field]
        if self.kind == "x":
            if len(plain) < 2:
                raise SplitError(f"instance without nets: {line}")
            self.nets, self.model = plain[:-1], plain[-1]
        elif self.kind in "crld":
            if len(plain) < 2:
                raise SplitError(f"element without two nets: {line}")
            self.nets, self.model = plain[:2], ""
        else:
            self.nets, self.model = [], ""


def logical_lines(text):
    """Lines with continuations joined, comments kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


class Netlist:
    def __init__(self):
        self.top = []           # lines outside any subcircuit
        self.subckts = {}       # name -> [header, body lines..., .ends]

    def read(self, path, folder):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise SplitError(f"cannot read {path}: {error.strerror}")
        current = None
        for line in logical_lines(text):
            fields = line.split()
            word = fields[0].lower() if fields else ""
            if word == ".include" and current is None and len(fields) == 2:
                included = os.path.join(folder, fields[1].strip("'\""))
                if os.path.isfile(included) and os.path.dirname(os.path.abspath(included)) == os.path.abspath(folder):
                    self.top.append(("include", os.path.basename(included)))
                    self.read(included, folder)
                    continue
            if word == ".subckt":
                if current is not None:
                    raise SplitError(f"{path}: .subckt {fields[1]} inside .subckt {current}")
                if len(fields) < 2:
                    raise SplitError(f"{path}: .subckt without a name")
                current = fields[1].lower()
                self.subckts[current] = [line]
                continue
            if word == ".ends":
                if current is None:
                    raise SplitError(f"{path}: .ends without .subckt")
                self.subckts[current].append(line)
                current = None
                continue
            if current is None:
                self.top.append(("line", line))
            else:
                self.subckts[current].append(line)
        if current is not None:
            raise SplitError(f"{path}: .subckt {current} has no .ends")


def slug(part):
    return re.sub(r"[^a-z0-9]+", "_", part.lower()).strip("_")


def meter_subckt(name, lines):
    """Moves each element on the supply onto its part's meter. Returns the new lines and parts."""
    rules = RULES[name]
    parts, body = [], []
    for line in lines[1:-1]:
        stripped = line.strip()
        if not stripped or stripped[0] in "*.":
            body.append(line)
            continue
        element = Element(stripped)
        if element.kind == "x" and element.model in RULES:
            body.append(line)
            continue
        if SUPPLY not in element.nets:
            body.append(line)
            continue
        part = next(part for part, test in rules if test(element))
        if callable(part):
            part = part(element)
        if part not in parts:
            parts.append(part)
        node = f"vdd_meter_{slug(part)}"
        fields = line.split()
        body.append(" ".join(node if field.lower() == SUPPLY else field for field in fields))
    meters = [f"Vmeter_{slug(part)} VDD vdd_meter_{slug(part)} 0" for part in parts]
    return [lines[0]] + body + ["* energy split meters"] + meters + [lines[-1]], parts


def instances(netlist, lines, path):
    """(path, subcircuit) of every instance below these lines, depth first."""
    found = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped[0] in "*." or stripped[0].lower() != "x":
            continue
        element = Element(stripped)
        if element.model in netlist.subckts:
            child = path + [element.name]
            found.append((child, element.model))
            found += instances(netlist, netlist.subckts[element.model][1:-1], child)
    return found


def find_spiceinit(folder):
    """The run's ngspice settings: beside the deck, or in the sign-off tree's spice folder above it."""
    here = os.path.abspath(folder)
    for _ in range(5):
        for candidate in (os.path.join(here, ".spiceinit"), os.path.join(here, "spice", ".spiceinit")):
            if os.path.isfile(candidate):
                return candidate
        here = os.path.dirname(here)
    raise SplitError(f"no .spiceinit beside {folder} or in a spice folder above it")


def rewrite(folder, out):
    deck = os.path.join(folder, "run.sp")
    netlist = Netlist()
    netlist.read(deck, folder)

    control = [line for kind, line in netlist.top if kind == "line"]
    total_line = next((line for line in control
                       if re.match(r"\s*meas\s+tran\s+q_total\s+integ\s+i\(vdd\)", line, re.I)), None)
    if total_line is None:
        raise SplitError(f"{deck} has no energy measure (meas tran q_total integ i(vdd) ...)")
    window = re.search(r"\bfrom=(\S+)\s+to=(\S+)", total_line)
    if not window:
        raise SplitError(f"cannot read the window of: {total_line.strip()}")
    if not any(re.match(r"\s*echo\s+\"write_energy = ", line) for line in control):
        raise SplitError(f"{deck} prints no write_energy")

    parts_of = {}
    for name in list(netlist.subckts):
        if name in RULES:
            netlist.subckts[name], parts_of[name] = meter_subckt(name, netlist.subckts[name])
    if not parts_of:
        raise SplitError(f"{deck} holds none of the macro's blocks")

    tops = [line for kind, line in netlist.top if kind == "line"]
    meters = []
    for path, model in instances(netlist, tops, []):
        for part in parts_of.get(model, []):
            meters.append((part, "v." + ".".join(path + [f"vmeter_{slug(part)}"])))
    if not meters:
        raise SplitError(f"{deck} instantiates none of the metered blocks")

    measures = []
    for index, (_, vector) in enumerate(meters):
        measures.append(f"meas tran energy_meter{index} integ i({vector}) from={window.group(1)} to={window.group(2)}")
        measures.append(f"echo \"meter {index} $&energy_meter{index}\"")
    measures.append("echo \"supply $&supply\"")
    kept = [field for line in control if re.match(r"\s*\.save\b", line, re.I) for field in line.split()[1:]]
    saved = list(dict.fromkeys(kept + ["i(vdd)"] + [f"i({vector})" for _, vector in meters]))
    saves = ".save " + " ".join(saved)

    top, ended = [], False
    for kind, line in netlist.top:
        if kind == "line" and re.match(r"\s*\.save\b", line, re.I):
            continue
        if kind == "line" and re.match(r"\s*\.end\s*$", line, re.I):
            top.append(("line", saves))
            ended = True
        top.append((kind, line))
        if line is total_line:
            top += [("line", measure) for measure in measures]
    if not ended:
        raise SplitError(f"{deck} has no .end line")
    netlist.top = top

    os.makedirs(out, exist_ok=True)
    lines, placed = [], False
    for kind, line in netlist.top:
        if kind == "include":
            if not placed:
                lines.append(".include split_cells.spice")
                placed = True
            continue
        lines.append(line)
    if not placed:
        lines.insert(1, ".include split_cells.spice")
    with open(os.path.join(out, "split.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(out, "split_cells.spice"), "w") as handle:
        handle.write("* subcircuits of the energy split, with 0 V meters\n")
        for body in netlist.subckts.values():
            handle.write("\n".join(body) + "\n\n")
    shutil.copy(find_spiceinit(folder), os.path.join(out, ".spiceinit"))
    return meters


def parse_output(text, meters):
    values = {}
    for match in re.finditer(r"^meter (\d+) (\S+)\s*$", text, re.M):
        try:
            values[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise SplitError(f"unreadable meter value: {match.group(0)}")
    total = re.search(r"^write_energy = (\S+)\s*$", text, re.M)
    supply = re.search(r"^supply (\S+)\s*$", text, re.M)
    if not total or not supply:
        raise SplitError("the run printed no write_energy or supply")
    missing = [f"meter {index}" for index in range(len(meters)) if index not in values]
    if missing:
        raise SplitError(f"the run printed no value for {', '.join(missing[:5])}")
    volts = float(supply.group(1))
    parts = {}
    for index, (part, _) in enumerate(meters):
        parts[part] = parts.get(part, 0.0) + values[index] * volts * 1e12
    return float(total.group(1)), parts


def report(total, parts):
    rows = [f"{'part':32s} {'pJ':>8s}"]
    for part in sorted(parts, key=order):
        rows.append(f"{part:32s} {parts[part]:8.3f}")
    metered = sum(parts.values())
    rows.append(f"{'sum of the meters':32s} {metered:8.3f}")
    rows.append(f"{'outside the meters':32s} {total - metered:8.3f}")
    rows.append(f"{'total (testbench)':32s} {total:8.3f}")
    rows.append("")
    for part in sorted(parts, key=order):
        rows.append(f"energy_{slug(part)} = {parts[part]:.4f}")
    rows.append(f"energy_metered = {metered:.4f}")
    rows.append(f"energy_total = {total:.4f}")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the energy testbench (holds run.sp)")
    parser.add_argument("--out", default="build/energy", help="folder for the metered copy and its log")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args()
    try:
        if not os.path.isfile(os.path.join(args.run, "run.sp")):
            raise SplitError(f"{args.run} holds no run.sp")
        meters = rewrite(args.run, args.out)
        log = os.path.join(args.out, "split.log")
        with open(log, "w") as handle:
            result = subprocess.run([args.ngspice, "-b", "split.sp"], cwd=args.out, stdout=handle,
                                    stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0:
            raise SplitError(f"ngspice exited with {result.returncode}; see {log}")
        errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
        if errors:
            raise SplitError(f"ngspice: {errors[0].strip()}; see {log}")
        total, parts = parse_output(text, meters)
    except SplitError as error:
        print(f"energy_split: {error}", file=sys.stderr)
        return 1
    print(report(total, parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())

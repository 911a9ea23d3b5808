#!/usr/bin/env python3
"""Block runs of the model bench at one corner and range: column, cell, periphery, read SNM, write margin."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COLUMN_DECK = "benches/model/column.sp"
CELL_DECK = "benches/model/cell.sp"
PERIPHERY_DECK = "benches/model/periphery.sp"
SNM_DECK = "benches/snm.sp"
SNM_POST = "scripts/snm.py"
WRITE_MARGIN_DECK = "benches/write_margin.sp"

READS = (5, 10)
COLUMNS = 16

# figures every deck must print; numbered series are checked for their partners below
REQUIRED = {
    "column": ["supply", "c_bitline", "c_column_bl", "c_column_blb", "c_wordline"],
    "cell": ["supply", "writes_unassisted"],
    "periphery": ["supply"] + [f"{name}_r{row}" for row in READS for name in ("t_wl", "t_pch", "t_sae")]
    + [f"{name}_r{row}_c{column}" for row in READS for column in range(COLUMNS) for name in ("split", "resolved")],
    "snm": ["read_snm"],
    "write_margin": ["write_margin"],
}
SERIES = {
    "column": [("wal_supply", "wal_inj"), ("wal_supply", "wal_n"), ("wal_supply", "wal_l")],
    "cell": [("read_supply", "read_current"), ("wal", "floor"), ("wal", "trip")],
}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
# what ngspice prints when a command, a measure, an analysis or the operating point goes wrong
TROUBLE = re.compile(r"^\s*error\b|\bfailed!?\s*$|timestep too small|aborted|singular matrix|stepping failed"
                     r"|no convergence|not available or has zero length|undefined parameter|unknown subckt",
                     re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
WRDATA = re.compile(r"^(\s*wrdata\s+)(\S+)(.*)$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BlockRunError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BlockRunError(f"cannot read {what} {path}: {error.strerror}") from None


def header_params(text):
    """The header's plain .param values, the last one of each name."""
    values = {}
    for line in text.splitlines():
        match = PARAM.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return values


def resolve(text, source, folder, depth=0):
    """Deck text with every .include of a project file inlined and wrdata pointed into folder."""
    if depth > 4:
        raise BlockRunError(f"{source}: includes nest too deep")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        include = INCLUDE.match(line)
        wrdata = WRDATA.match(line)
        if include and not os.path.isabs(include[1]):
            path = os.path.join(ROOT, include[1])
            if not os.path.isfile(path):
                raise BlockRunError(f"{source} line {number}: include {include[1]} is missing")
            lines.append(f"* from {include[1]}")
            lines.append(resolve(read_text(path, "include"), include[1], folder, depth + 1))
            lines.append(f"* end of {include[1]}")
        elif wrdata and not os.path.isabs(wrdata[2]):
            lines.append(wrdata[1] + os.path.join(os.path.abspath(folder), wrdata[2]) + wrdata[3])
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(folder, name, deck, header, netlist, params=None):
    """Write header, netlist, parameters and deck as one file in folder and return its path.

    params are .param lines placed after the header, so they override the corner's own values.
    """
    header_text = read_text(header, "header")
    netlist_text = read_text(netlist, "netlist")
    deck_text = read_text(os.path.join(ROOT, deck), "deck")
    parts = [f"* {name}: composed by scripts/model_blocks.py from {deck}", header_text, netlist_text]
    if params:
        parts.append("\n".join(f".param {key}={value:.9g}" for key, value in params.items()))
    parts.append(resolve(deck_text, deck, folder))
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(parts) + "\n")
    return path


def check_log(text, source):
    """Raise on the first line in which ngspice reports trouble."""
    for number, line in enumerate(text.splitlines(), 1):
        if TROUBLE.search(line):
            raise BlockRunError(f"{source} line {number}: {line.strip()}")


def run(command, log, source, cwd=ROOT):
    """Run a command (from the project root unless told) into a log; return its text and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise BlockRunError(f"{source}: cannot run {command[0]}: {error.strerror}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = read_text(log, "log")
    if result.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise BlockRunError(f"{source} exited with {result.returncode} (log {log}): {tail}")
    return text, seconds


def simulate(folder, name, deck, header, netlist, params=None):
    path = compose(folder, name, deck, header, netlist, params)
    log = os.path.join(folder, name + ".log")
    text, seconds = run(["ngspice", "-b", path], log, f"{name} ({log})")
    check_log(text, f"{name} ({log})")
    return text, seconds


def run_deck(folder, name, deck, header, netlist, params=None):
    """Compose and run one deck in folder and return its log; any trouble raises BlockRunError."""
    os.makedirs(folder, exist_ok=True)
    return simulate(folder, name, deck, header, netlist, params)[0]


def parse_figures(text, source):
    """The `name = number` lines of a log, each name once and every value a finite number."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        try:
            figure = float(value)
        except ValueError:
            raise BlockRunError(f"{source} line {number}: {name} = {value} is not a number") from None
        if not math.isfinite(figure):
            raise BlockRunError(f"{source} line {number}: {name} = {value} is not finite")
        if name in figures:
            raise BlockRunError(f"{source} line {number}: {name} printed twice")
        figures[name] = figure
    return figures


def check_figures(figures, block, source):
    """Every figure the fit takes from a block is there, numbered series complete and paired."""
    missing = [name for name in REQUIRED[block] if name not in figures]
    if missing:
        raise BlockRunError(f"{source}: no figure {', '.join(missing)}")
    for first, second in SERIES.get(block, []):
        indices = sorted(int(name[len(first) + 1:]) for name in figures
                         if re.fullmatch(rf"{first}_\d+", name))
        if not indices or indices != list(range(len(indices))):
            raise BlockRunError(f"{source}: the {first} series is empty or has gaps")
        unpaired = [index for index in indices if f"{second}_{index}" not in figures]
        extra = [name for name in figures if re.fullmatch(rf"{second}_\d+", name)
                 and int(name[len(second) + 1:]) not in indices]
        if unpaired or extra:
            raise BlockRunError(f"{source}: {first} and {second} do not pair up")
    if block == "periphery":
        for row in READS:
            for column in range(COLUMNS):
                resolved = figures[f"resolved_r{row}_c{column}"]
                latch = f"latch_r{row}_c{column}"
                if resolved not in (0.0, 1.0) or (resolved == 1.0) != (latch in figures):
                    raise BlockRunError(f"{source}: column {column} of the read of row {row} is resolved"
                                        f" {resolved:g} with{'' if latch in figures else 'out'} a latch time")
    return figures


def block_figures(text, block, source):
    return check_figures(parse_figures(text, source), block, source)


def run_blocks(folder, header, netlist, rng):
    """Run every block deck of the model at the header's corner and return their figures by block."""
    os.makedirs(folder, exist_ok=True)
    low_range = 1 if rng > 0.5 else 0
    values = header_params(read_text(header, "header"))
    params = {}
    if "rng" not in values:
        params["rng"] = low_range
    elif (values["rng"] > 0.5) != bool(low_range):
        raise BlockRunError(f"header {header} sets rng = {values['rng']:g}, the run asks for {low_range}")
    # snm.sp and write_margin.sp run at {vdd}, which is vddl in the L range
    supply = {}
    if low_range:
        if "vddl" not in values:
            raise BlockRunError(f"header {header} has no .param vddl for the L range")
        supply["vdd"] = values["vddl"]

    figures, seconds = {}, {}

    text, seconds["column"] = simulate(folder, "column", COLUMN_DECK, header, netlist, params)
    figures["column"] = block_figures(text, "column", "column")

    text, seconds["cell"] = simulate(folder, "cell", CELL_DECK, header, netlist, params)
    figures["cell"] = block_figures(text, "cell", "cell")

    loads = dict(params)
    for name in ("c_bitline", "c_column_bl", "c_column_blb", "c_wordline"):
        if not figures["column"][name] > 0:
            raise BlockRunError(f"column: {name} = {figures['column'][name]:g} fF is not positive")
        loads[name] = figures["column"][name] * 1e-15
    text, seconds["periphery"] = simulate(folder, "periphery", PERIPHERY_DECK, header, netlist, loads)
    figures["periphery"] = block_figures(text, "periphery", "periphery")

    for name in ("snm_a.dat", "snm_b.dat"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    text, seconds["snm"] = simulate(folder, "snm", SNM_DECK, header, netlist, dict(params, **supply))
    text, post = run([sys.executable, SNM_POST, os.path.abspath(folder)], os.path.join(folder, "snm_post.log"),
                     "snm post-processing")
    seconds["snm"] += post
    figures["snm"] = block_figures(text, "snm", "snm post-processing")

    text, seconds["write_margin"] = simulate(folder, "write_margin", WRITE_MARGIN_DECK, header, netlist,
                                             dict(params, **supply))
    figures["write_margin"] = block_figures(text, "write_margin", "write_margin")

    figures["cpu_seconds"] = seconds
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True, help="kit models, .temp and the corner's parameters")
    parser.add_argument("--netlist", required=True, help="the blocks' subcircuits")
    parser.add_argument("--rng", type=int, choices=(0, 1), required=True, help="0 for N, 1 for L")
    parser.add_argument("--out", required=True, help="run folder; figures.json is written there")
    args = parser.parse_args()
    try:
        figures = run_blocks(args.out, os.path.abspath(args.header), os.path.abspath(args.netlist), args.rng)
    except BlockRunError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1, sort_keys=True)
    for block, seconds in figures["cpu_seconds"].items():
        print(f"cpu_{block} = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

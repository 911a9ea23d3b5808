#!/usr/bin/env python3
"""Largest voltage across two terminals of any 1.8 V MOSFET of the assist bench."""

import os
import re
import sys

import numpy as np

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
BENCH_CELL = "sky130_fd_sc_"
GROUND = ("0", "gnd")


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, lower case, no comments or control."""
    lines, in_control = [], False
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].split(" $ ")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith(".control"):
                in_control = True
            if in_control:
                in_control = not line.startswith(".endc")
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def read_netlist(path):
    """Subcircuits and top-level instances of a deck and its relative includes."""
    subckts, top, pending = {}, [], [path]
    while pending:
        current = pending.pop(0)
        body = None
        for line in logical_lines(current):
            words = line.split()
            if words[0] in (".include", ".inc"):
                target = words[1].strip("'\"")
                if not os.path.isabs(target):
                    pending.append(os.path.join(os.path.dirname(current), target))
            elif words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                body = subckts.setdefault(words[1], (ports, []))[1]
            elif words[0] == ".ends":
                body = None
            elif words[0][0] == "x":
                (top if body is None else body).append(words)
    return subckts, top


def instance(words):
    """Name, connected nodes and subcircuit of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    return words[0], positional[:-1], positional[-1]


def flatten(subckts, top):
    """Every kit MOSFET outside the bench cells, as (path, [drain, gate, source, body])."""
    devices = []

    def expand(lines, prefix, mapping):
        for words in lines:
            name, nodes, cell = instance(words)
            nodes = [mapping.get(node, node if node in GROUND else prefix + node)
                     for node in nodes]
            if MOSFET.match(cell):
                if len(nodes) != 4:
                    raise ValueError(f"{prefix}{name}: {len(nodes)} terminals")
                devices.append((prefix + name, nodes))
            elif cell.startswith(BENCH_CELL):
                continue
            elif cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(nodes):
                    raise ValueError(f"{prefix}{name}: {len(nodes)} nodes for {cell}")
                expand(body, f"{prefix}{name}.", dict(zip(ports, nodes)))

    expand(top, "", {})
    if not devices:
        raise ValueError("no 1.8 V MOSFET in the netlist")
    return devices


def read_raw(path):
    """Vectors of a real ngspice raw file, binary or ASCII, by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        split = data.find(marker)
        if split >= 0:
            break
    else:
        raise ValueError(f"{path}: no Binary: or Values: section")
    header = data[:split].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip()
              for line in header if ":" in line}
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [header[start + index].split()[1].lower() for index in range(count)]
    body = data[split + len(marker):]
    if binary:
        if len(body) < 8 * count * points:
            raise ValueError(f"{path}: {len(body)} bytes for {points} points")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        numbers = body.split()
        if len(numbers) != points * (count + 1):
            raise ValueError(f"{path}: {len(numbers)} entries for {points} points")
        table = np.array(numbers, dtype=object).reshape(points, count + 1)
        values = table[:, 1:].astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: value not finite")
    return dict(zip(names, values.T))


def read_times(path):
    """Pulse windows and phase-end samples written by the bench."""
    pulses, samples = [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0] == "period":
                continue
            if words[0] == "pulse" and len(words) == 3:
                pulses.append((float(words[1]), float(words[2])))
            elif words[0] == "sample" and len(words) == 2:
                samples.append(float(words[1]))
            else:
                raise ValueError(f"{path}: cannot read '{line.strip()}'")
    if not pulses or any(end <= begin for begin, end in pulses):
        raise ValueError(f"{path}: no pulse window")
    outside = [at for at in samples if not any(begin <= at <= end for begin, end in pulses)]
    if not outside:
        raise ValueError(f"{path}: no sample outside the pulses")
    return pulses, outside


def stress(devices, vectors, pulses, samples):
    """Peak inside the pulses and largest settled value at the samples, with where each was."""
    time = vectors["time"]
    if min(begin for begin, _ in pulses) < time[0] or max(samples) > time[-1]:
        raise ValueError("a pulse or sample lies outside the simulated time")
    inside = np.zeros(time.shape, dtype=bool)
    for begin, end in pulses:
        inside |= (time >= begin) & (time <= end)
    zero = np.zeros(time.shape)
    worst_write, worst_idle = (-1.0, None, None), (-1.0, None, None)
    for name, nodes in devices:
        try:
            waves = np.array([zero if node in GROUND else vectors[f"v({node})"]
                              for node in nodes])
        except KeyError as error:
            raise ValueError(f"{name}: node {error} was not saved") from None
        spread = waves.max(axis=0) - waves.min(axis=0)
        peak = int(np.argmax(np.where(inside, spread, -1.0)))
        if spread[peak] > worst_write[0]:
            worst_write = (float(spread[peak]), name, float(time[peak]))
        settled = np.array([np.interp(samples, time, wave) for wave in waves])
        values = settled.max(axis=0) - settled.min(axis=0)
        index = int(np.argmax(values))
        if values[index] > worst_idle[0]:
            worst_idle = (float(values[index]), name, samples[index])
    return worst_write, worst_idle


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("stress.py: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        devices = flatten(*read_netlist(os.path.join(folder, "run.sp")))
        vectors = read_raw(os.path.join(folder, "stress.raw"))
        pulses, samples = read_times(os.path.join(folder, "stress_times.txt"))
        write, idle = stress(devices, vectors, pulses, samples)
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    print(f"stress.py: write peak on {write[1]} at {write[2] * 1e9:.3f} ns, "
          f"settled worst on {idle[1]} at {idle[2] * 1e9:.3f} ns, {len(devices)} devices",
          file=sys.stderr)
    print(f"stress_write = {write[0]:.4f}")
    print(f"stress_idle = {idle[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

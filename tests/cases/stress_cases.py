#!/usr/bin/env python3
"""Writes the stress cases of tests/test_stress.py into stress_*/ under the folder given."""

import os
import sys
import shutil
import struct

HERE = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))

DECK = """\
* written by tests/cases/stress_cases.py
.include cells.spice
VDD vdd 0 1.8
XPAIR a b vdd 0 enabis_pair
XBUF a 0 0 vdd vdd z sky130_fd_sc_hd__buf_4
.control
tran 1n 10n
.endc
.end
"""

CELLS = """\
* written by tests/cases/stress_cases.py
.subckt enabis_pair IN OUT VDD VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XLOW MID IN
+ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 nf=1
CMID MID VSS 1f
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
XBIG X A VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1
.ends
"""

# time in ns and the node voltages at each point; between points the curves are linear
TIMES = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]


def waves(write_first):
    """Node waveforms with pulses [2, 4] and [6, 8] ns and samples at 1, 5, 9 and 9.5 ns.

    XLOW (gate a, drain mid, source and body at ground) peaks at 2.2 V in one pulse and 2.1 V
    in the other. XN and XP see 1.8 V everywhere. mid reaches 2.6 V at 4.5 ns, between two
    samples, and a settled 1.9 V at 9.5 ns, the largest sampled value. z is at 5 V but belongs
    to a bench cell and must not count.
    """
    first, second = (2.2, 2.1) if write_first else (2.1, 2.2)
    return {
        "a": [1.8] * 11,
        "b": [0.0] * 11,
        "vdd": [1.8] * 11,
        "xpair.mid": [1.0, 1.0, 1.0, 1.8 - first, 1.0, 1.0, 1.0, 1.8 - second, 1.0, 1.0, 1.0],
        "z": [5.0] * 11,
    }


def write_raw(path, columns, binary=False, drop=None):
    names = [name for name in columns if name != drop]
    times = [float(at) * 1e-9 for at in TIMES]
    extra = [4.5e-9, 9.5e-9]
    rows = []
    for at in sorted(times + extra):
        row = [at]
        for name in names:
            values = columns[name]
            if name == "xpair.mid" and abs(at - 4.5e-9) < 1e-15:
                row.append(-0.8)
            elif name == "xpair.mid" and abs(at - 9.5e-9) < 1e-15:
                row.append(-0.1)
            else:
                row.append(interpolate(times, values, at))
        rows.append(row)
    header = ["Title: stress case written by tests/cases/stress_cases.py",
              "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
              "\t0\ttime\ttime"]
    header += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        if binary:
            handle.write(b"Binary:\n")
            for row in rows:
                handle.write(struct.pack(f"<{len(row)}d", *row))
        else:
            handle.write(b"Values:\n")
            for index, row in enumerate(rows):
                lines = [f" {index}\t{row[0]:.9e}"] + [f"\t{value:.9e}" for value in row[1:]]
                handle.write(("\n".join(lines) + "\n\n").encode())


def interpolate(times, values, at):
    for index in range(len(times) - 1):
        if times[index] <= at <= times[index + 1]:
            share = (at - times[index]) / (times[index + 1] - times[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise ValueError(at)


TIMES_FILE = """\
period 1E-09
pulse 2E-09 4E-09
pulse 6E-09 8E-09
sample 1E-09
sample 3E-09
sample 5E-09
sample 9E-09
sample 9.5E-09
"""


def case(name, write_first=True, binary=False, drop=None, times=TIMES_FILE, raw=True):
    folder = os.path.join(HERE, name)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(CELLS)
    with open(os.path.join(folder, "stress_times.txt"), "w") as handle:
        handle.write(times)
    if raw:
        write_raw(os.path.join(folder, "stress.raw"), waves(write_first), binary, drop)
    return folder


case("stress_peak_first")
case("stress_peak_second", write_first=False)
case("stress_binary", binary=True)
case("stress_missing_node", drop="xpair.mid")
case("stress_no_pulse", times="period 1E-09\nsample 1E-09\nsample 9E-09\n")
garbled = case("stress_garbled")
with open(os.path.join(garbled, "stress.raw"), "rb") as handle:
    content = handle.read()
with open(os.path.join(garbled, "stress.raw"), "wb") as handle:
    handle.write(content[:len(content) // 2])

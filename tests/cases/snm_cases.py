#!/usr/bin/env python3
"""Writes the butterfly cases of tests/test_snm.py into snm_*/ under the folder given."""

import os
import sys

import numpy as np

SUPPLY = 1.3
EDGE = 0.005
HERE = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))


def step(inputs, trip):
    """Inverter that falls from SUPPLY to 0 within EDGE of its trip point."""
    return np.interp(inputs, [trip - EDGE, trip + EDGE], [SUPPLY, 0.0])


def sweep(trip):
    grid = np.linspace(0.0, SUPPLY, 66)
    return np.unique(np.concatenate((grid, [trip - EDGE, trip + EDGE])))


def write(name, sweep_values, dnb, dn, rows=None):
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "snm_a.dat" if rows is None else rows)
    with open(path, "w") as handle:
        handle.write("# written by tests/cases/snm_cases.py\n")
        handle.write(" v-sweep dnb dn\n")
        for row in zip(sweep_values, dnb, dn):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def butterfly(name, trip_a, trip_b, stuck=None):
    """Curve a is DN = f(DNB) tripping at trip_a, curve b is DNB = f(DN) at trip_b."""
    forced = sweep(trip_a)
    write(name, forced, forced, step(forced, trip_a))
    forced = sweep(trip_b)
    dnb = step(forced, trip_b) if stuck is None else np.full_like(forced, stuck)
    write(name, forced, dnb, forced, rows="snm_b.dat")


butterfly("snm_upper_lobe", 0.50, 0.70)
butterfly("snm_lower_lobe", 0.75, 0.45)
butterfly("snm_one_state", 0.50, 0.70, stuck=0.1)
butterfly("snm_garbled", 0.50, 0.70)
with open(os.path.join(HERE, "snm_garbled", "snm_b.dat"), "a") as handle:
    handle.write(" 1.3e+00 nan-ish 2.0e-01\n")
butterfly("snm_swapped", 0.50, 0.70)
swapped = os.path.join(HERE, "snm_swapped")
os.replace(os.path.join(swapped, "snm_a.dat"), os.path.join(swapped, "snm_c.dat"))
os.replace(os.path.join(swapped, "snm_b.dat"), os.path.join(swapped, "snm_a.dat"))
os.replace(os.path.join(swapped, "snm_c.dat"), os.path.join(swapped, "snm_b.dat"))
butterfly("snm_short", 0.50, 0.70)
with open(os.path.join(HERE, "snm_short", "snm_b.dat")) as handle:
    head = handle.readlines()[:12]
with open(os.path.join(HERE, "snm_short", "snm_b.dat"), "w") as handle:
    handle.writelines(head)

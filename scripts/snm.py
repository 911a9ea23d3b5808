#!/usr/bin/env python3
"""Read SNM of the 8T cell from the two half-cell curves of benches/snm.sp."""

import math
import os
import sys

import numpy as np

GRID_POINTS = 4001
MIN_ROWS = 20
FORCE_TOLERANCE = 1e-3


def read_curve(path, forced):
    """Return (x, y) from a wrdata file: header, then sweep x y on each row.

    forced is the column, 0 for x and 1 for y, that must follow the sweep,
    which catches a curve taken on the wrong node.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle
                 if line.strip() and not line.startswith("#")]
    if len(lines) < MIN_ROWS + 1:
        raise ValueError(f"{path}: {len(lines)} lines, too few for a curve")
    header, rows = lines[0], lines[1:]
    if len(header) != 3:
        raise ValueError(f"{path}: header {header} is not 'sweep x y'")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError(f"{path}: rows are not three columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    if np.abs(data[:, 1 + forced] - data[:, 0]).max() > FORCE_TOLERANCE:
        raise ValueError(f"{path}: column {header[1 + forced]} does not follow the sweep")
    return data[:, 1], data[:, 2]


def rotate(x, y):
    """Curve in axes turned by 45 degrees, as u(v) with v increasing."""
    u = (x + y) / math.sqrt(2.0)
    v = (y - x) / math.sqrt(2.0)
    order = np.argsort(v)
    v, u = v[order], u[order]
    keep = np.concatenate(([True], np.diff(v) > 0))
    return v[keep], u[keep]


def slope(t, s, at):
    """ds/dt of a sampled curve at t = at."""
    order = np.argsort(t)
    t, s = t[order], s[order]
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, s = t[keep], s[keep]
    return float(np.interp(at, t, np.gradient(s, t)))


def static_noise_margin(curve_a, curve_b):
    """Side of the smaller of the two largest squares, in the curves' unit.

    Both curves are points (x, y) of one plane, x the DNB node and y the DN
    node. Curve a is DN against a forced DNB and curve b is DNB against a
    forced DN. The lobes are taken on either side of the metastable point,
    the crossing with a loop gain above 1. A cell without one holds a single
    state and has no margin, so it returns 0.
    """
    va, ua = rotate(*curve_a)
    vb, ub = rotate(*curve_b)
    low, high = max(va[0], vb[0]), min(va[-1], vb[-1])
    if not high > low:
        raise ValueError("curves do not overlap")
    grid = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(grid, va, ua) - np.interp(grid, vb, ub)

    crossings = np.nonzero((gap[:-1] == 0) | (gap[:-1] * gap[1:] < 0))[0]
    best_gain, middle = 1.0, None
    for index in crossings:
        v = grid[index]
        u = float(np.interp(v, va, ua))
        x, y = (u - v) / math.sqrt(2.0), (u + v) / math.sqrt(2.0)
        gain = slope(curve_a[0], curve_a[1], x) * slope(curve_b[1], curve_b[0], y)
        if gain > best_gain:
            best_gain, middle = gain, index
    if middle is None:
        return 0.0

    side = 1.0 if gap[min(middle + 2, len(gap) - 1)] > 0 else -1.0
    right = (side * gap[middle + 1:]).max(initial=0.0)
    left = (-side * gap[:middle + 1]).max(initial=0.0)
    return min(left, right) / math.sqrt(2.0)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("snm.py: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        curve_a = read_curve(os.path.join(folder, "snm_a.dat"), forced=0)
        curve_b = read_curve(os.path.join(folder, "snm_b.dat"), forced=1)
        margin = static_noise_margin(curve_a, curve_b)
    except (OSError, ValueError) as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"read_snm = {margin * 1000.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

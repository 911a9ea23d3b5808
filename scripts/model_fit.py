#!/usr/bin/env python3
"""Fits of the real-number model's parameters to the block figures of one corner and range."""

import argparse
import json
import math
import sys

PARAMETERS = ["VDD_V", "T_WL_NS", "T_PCH_NS", "T_SAE_NS", "READ_K_UA_V2", "READ_VT_V", "C_BL_FF",
              "LATCH_RISE_A_NS", "LATCH_RISE_B_NS", "LATCH_FALL_A_NS", "LATCH_FALL_B_NS", "SPLIT_RESOLVE_MV",
              "VWAL_INJ0_V", "VWAL_INJ1", "VWAL_K0", "VWAL_K1", "VWAL_WRITE_V", "READ_SNM_MV", "WRITE_MARGIN_MV"]

READS = (5, 10)
COLUMNS = 16

# residual bounds
# The read stack is in moderate inversion at the slow corners in L, where no square law follows
# the current over the whole range closely. The law is held exact at the corner's own supply.
READ_RESIDUAL = 0.10          # largest relative deviation of the read current from its square law
LATCH_RESIDUAL = 0.10         # rms deviation of the latch times, as a share of their mean
WAL_RESIDUAL = 0.005          # rms deviation of the WAL levels, in volts a volt of the highest supply
ROW_SPREAD = 0.10             # rows 5 and 10 may differ by this share of their mean edge delay
SUPPLY_TOLERANCE = 1e-6

# supplies of the two ranges
RANGES = {0: (1.62, 1.98), 1: (1.30, 1.50)}

MIN_READ_POINTS = 7
MIN_LATCH_POINTS = 5
MIN_WAL_POINTS = 3


class FitError(Exception):
    pass


def points(xs, ys, minimum, what):
    """Pairs sorted by x, every value finite, at least minimum of them."""
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys):
        raise FitError(f"{what}: {len(xs)} abscissae against {len(ys)} values")
    if len(xs) < minimum:
        raise FitError(f"{what}: {len(xs)} points, at least {minimum} needed")
    try:
        pairs = sorted((float(x), float(y)) for x, y in zip(xs, ys))
    except (TypeError, ValueError) as error:
        raise FitError(f"{what}: {error}") from None
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in pairs):
        raise FitError(f"{what}: a value is not finite")
    return pairs


def line(xs, ys, max_residual, what="line"):
    """Least-squares y = slope x + intercept; returns slope, intercept and the rms residual."""
    pairs = points(xs, ys, 3, what)
    count = len(pairs)
    mean_x = sum(x for x, _ in pairs) / count
    mean_y = sum(y for _, y in pairs) / count
    spread = sum((x - mean_x) ** 2 for x, _ in pairs)
    if not spread > 0:
        raise FitError(f"{what}: every point at the same abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in pairs) / spread
    intercept = mean_y - slope * mean_x
    residual = math.sqrt(sum((y - slope * x - intercept) ** 2 for x, y in pairs) / count)
    if not residual <= max_residual:
        raise FitError(f"{what}: rms residual {residual:.4g} above {max_residual:.4g}")
    return slope, intercept, residual


def origin_line(xs, ys, max_residual, what="line through the origin"):
    """Least-squares y = slope x; returns slope and the rms residual."""
    pairs = points(xs, ys, 2, what)
    spread = sum(x * x for x, _ in pairs)
    if not spread > 0:
        raise FitError(f"{what}: every point at the origin")
    slope = sum(x * y for x, y in pairs) / spread
    residual = math.sqrt(sum((y - slope * x) ** 2 for x, y in pairs) / len(pairs))
    if not residual <= max_residual:
        raise FitError(f"{what}: rms residual {residual:.4g} above {max_residual:.4g}")
    return slope, residual


def square_law(volts, currents, max_residual, what="square law", through=None):
    """I = k (V - vt)^2 through the square root of I; returns k, vt and the largest relative deviation.

    With through set to one of the voltages, the line in the root of I is held through that point,
    so the law is exact there and least-squares elsewhere.
    """
    pairs = points(volts, currents, 3, what)
    if not all(current > 0 for _, current in pairs):
        raise FitError(f"{what}: a current is not positive")
    roots = [(v, math.sqrt(i)) for v, i in pairs]
    if through is None:
        slope, intercept, _ = line([v for v, _ in roots], [root for _, root in roots], math.inf, what)
    else:
        anchors = [root for v, root in roots if abs(v - through) <= SUPPLY_TOLERANCE]
        if len(anchors) != 1:
            raise FitError(f"{what}: {through:g} V is not one of the points")
        slope, _ = origin_line([v - through for v, _ in roots], [root - anchors[0] for _, root in roots],
                               math.inf, what)
        intercept = anchors[0] - slope * through
    if not slope > 0:
        raise FitError(f"{what}: the root of the current does not rise with the voltage")
    k, vt = slope * slope, -intercept / slope
    if not vt < pairs[0][0]:
        raise FitError(f"{what}: threshold {vt:.4g} V at or above the lowest point")
    residual = max(abs(k * (v - vt) ** 2 - i) / i for v, i in pairs)
    if not residual <= max_residual:
        raise FitError(f"{what}: largest relative deviation {residual:.4g} above {max_residual:.4g}")
    return k, vt, residual


def latch_law(splits_mv, delays_ns, max_residual, what="latch law"):
    """t = a + b ln(1 V / split); returns a and b in ns and the rms residual in ns."""
    pairs = points(splits_mv, delays_ns, MIN_LATCH_POINTS, what)
    if not all(split > 0 for split, _ in pairs):
        raise FitError(f"{what}: a split is not positive")
    slope, intercept, residual = line([math.log(1000.0 / split) for split, _ in pairs],
                                      [delay for _, delay in pairs], max_residual, what)
    if not slope > 0:
        raise FitError(f"{what}: the latch is not slower at smaller splits")
    return intercept, slope, residual


def crossing(levels, floors, trips, what="write floor"):
    """The least negative level at which the floor is below the trip point, interpolated.

    levels run from 0 downwards. A floor under the trip point already at the first level gives
    that level. A floor that never gets under, or that comes back above it, is undecided.
    """
    floor_points = points(levels, floors, 3, what)
    trip_points = points(levels, trips, 3, what)
    steps = [level for level, _ in floor_points]
    if len(set(steps)) != len(steps):
        raise FitError(f"{what}: a level appears twice")
    gaps = [(level, floor - trip) for (level, floor), (_, trip) in zip(reversed(floor_points), reversed(trip_points))]
    if gaps[0][1] <= 0:
        return gaps[0][0]
    for index in range(1, len(gaps)):
        if gaps[index][1] <= 0:
            if any(gap > 0 for _, gap in gaps[index:]):
                raise FitError(f"{what}: the floor crosses the trip point more than once")
            (high, above), (low, below) = gaps[index - 1], gaps[index]
            return high + (low - high) * above / (above - below)
    raise FitError(f"{what}: the floor stays above the trip point down to {gaps[-1][0]:.4g} V")


def series(block, first, second, what):
    """The paired numbered figures first_i and second_i of a block, in index order."""
    pairs = []
    index = 0
    while f"{first}_{index}" in block:
        if f"{second}_{index}" not in block:
            raise FitError(f"{what}: {first}_{index} has no {second}_{index}")
        pairs.append((block[f"{first}_{index}"], block[f"{second}_{index}"]))
        index += 1
    if not pairs:
        raise FitError(f"{what}: no {first} figures")
    return [a for a, _ in pairs], [b for _, b in pairs]


def figure(blocks, block, name):
    try:
        value = blocks[block][name]
    except KeyError:
        raise FitError(f"no figure {block}.{name}") from None
    except TypeError:
        raise FitError(f"block {block} is not a table of figures") from None
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{block}.{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{block}.{name} is not finite")
    return value


def edge_delay(blocks, name):
    """One edge delay from the reads of both rows, which must agree."""
    delays = [figure(blocks, "periphery", f"{name}_r{row}") for row in READS]
    mean = sum(delays) / len(delays)
    if not min(delays) > 0:
        raise FitError(f"{name}: delays {delays} ns are not all positive")
    if max(delays) - min(delays) > ROW_SPREAD * mean:
        raise FitError(f"{name}: rows {READS} give {delays} ns")
    return mean


def latch_data(blocks, row, sign):
    """Splits and latch times of the resolved columns of one read, and the split it resolves from."""
    splits, delays, columns = [], [], []
    for column in range(COLUMNS):
        split = figure(blocks, "periphery", f"split_r{row}_c{column}")
        resolved = figure(blocks, "periphery", f"resolved_r{row}_c{column}")
        if resolved not in (0.0, 1.0):
            raise FitError(f"resolved_r{row}_c{column} = {resolved:g}")
        if not split * sign > 0:
            raise FitError(f"read of row {row}: column {column} split {split:g} mV has the wrong sign")
        columns.append((abs(split), resolved))
        if resolved:
            splits.append(abs(split))
            delays.append(figure(blocks, "periphery", f"latch_r{row}_c{column}"))
    columns.sort()
    if not columns[-1][1]:
        raise FitError(f"read of row {row}: the largest split {columns[-1][0]:g} mV did not resolve")
    resolve = columns[-1][0]
    for split, resolved in reversed(columns):
        if not resolved:
            break
        resolve = split
    return splits, delays, resolve


def fit_model(figures, vdd, rng):
    """The model's parameters from the block figures of one corner and range."""
    low_range = 1 if rng > 0.5 else 0
    vdd = float(vdd)
    for block in ("column", "cell", "periphery"):
        supply = figure(figures, block, "supply")
        if abs(supply - vdd) > SUPPLY_TOLERANCE:
            raise FitError(f"{block} ran at {supply:g} V, the fit is for {vdd:g} V")
    lowest, highest = RANGES[low_range]
    if not lowest - SUPPLY_TOLERANCE <= vdd <= highest + SUPPLY_TOLERANCE:
        raise FitError(f"{vdd:g} V is outside range {'NL'[low_range]} ({lowest:g} to {highest:g} V)")

    params = {"VDD_V": vdd}
    params["T_WL_NS"] = edge_delay(figures, "t_wl")
    params["T_PCH_NS"] = edge_delay(figures, "t_pch")
    params["T_SAE_NS"] = edge_delay(figures, "t_sae")

    # read current over the range's supplies
    cell = figures.get("cell") or {}
    supplies, currents = series(cell, "read_supply", "read_current", "read current")
    if min(supplies) < lowest - SUPPLY_TOLERANCE or max(supplies) > highest + SUPPLY_TOLERANCE:
        raise FitError(f"read supplies {min(supplies):g} to {max(supplies):g} V leave range {'NL'[low_range]}")
    k, vt, _ = square_law(supplies, currents, READ_RESIDUAL, "read current", through=vdd)
    if len(supplies) < MIN_READ_POINTS:
        raise FitError(f"read current: {len(supplies)} supplies, at least {MIN_READ_POINTS} needed")
    params["READ_K_UA_V2"], params["READ_VT_V"] = k, vt

    params["C_BL_FF"] = figure(figures, "column", "c_bitline")
    if not params["C_BL_FF"] > 0:
        raise FitError(f"bitline capacitance {params['C_BL_FF']:g} fF")

    # latch, Q rising in the read of row 5 (BL above BLB) and falling in that of row 10
    resolves = []
    for row, sign, prefix in ((5, 1, "LATCH_RISE"), (10, -1, "LATCH_FALL")):
        splits, delays, resolve = latch_data(figures, row, sign)
        mean = sum(delays) / len(delays) if delays else 0.0
        a, b, _ = latch_law(splits, delays, LATCH_RESIDUAL * mean, f"latch, read of row {row}")
        params[f"{prefix}_A_NS"], params[f"{prefix}_B_NS"] = a, b
        resolves.append(resolve)
    params["SPLIT_RESOLVE_MV"] = max(resolves)

    # WAL after the pre-bias NMOS, and the boost ratios
    column = figures.get("column") or {}
    wal_supplies, injected = series(column, "wal_supply", "wal_inj", "WAL injection")
    _, boosted = series(column, "wal_supply", "wal_n", "WAL boost, RNG low")
    _, boosted_low = series(column, "wal_supply", "wal_l", "WAL boost, RNG high")
    if len(wal_supplies) < MIN_WAL_POINTS:
        raise FitError(f"WAL: {len(wal_supplies)} supplies, at least {MIN_WAL_POINTS} needed")
    bound = WAL_RESIDUAL * max(wal_supplies)
    params["VWAL_INJ1"], params["VWAL_INJ0_V"], _ = line(wal_supplies, injected, bound, "WAL injection")
    params["VWAL_K0"], _ = origin_line(wal_supplies, [i - n for i, n in zip(injected, boosted)], bound,
                                       "boost ratio Cb0/T")
    params["VWAL_K1"], _ = origin_line(wal_supplies, [n - l for n, l in zip(boosted, boosted_low)], bound,
                                       "boost ratio Cb1/T")
    if not params["VWAL_K0"] > 0 or not params["VWAL_K1"] > 0:
        raise FitError(f"boost ratios {params['VWAL_K0']:.4g} and {params['VWAL_K1']:.4g} are not positive")

    # write floor against the trip point
    levels, floors = series(cell, "wal", "floor", "write floor")
    _, trips = series(cell, "wal", "trip", "write trip point")
    if max(levels) != 0 or not min(levels) < 0:
        raise FitError("write floor: the WAL steps do not run down from 0")
    params["VWAL_WRITE_V"] = crossing(levels, floors, trips) + 0.0
    unassisted = figure(figures, "cell", "writes_unassisted")
    if (unassisted == 1.0) != (params["VWAL_WRITE_V"] == 0.0):
        raise FitError(f"cell says writes_unassisted = {unassisted:g}, the fit finds {params['VWAL_WRITE_V']:g} V")

    params["READ_SNM_MV"] = figure(figures, "snm", "read_snm")
    params["WRITE_MARGIN_MV"] = figure(figures, "write_margin", "write_margin")
    return {name: params[name] for name in PARAMETERS}


def literal(value):
    """A real literal for SystemVerilog."""
    text = f"{float(value):.9g}"
    if not any(mark in text for mark in ".en"):
        text += ".0"
    return text


def write_svh(params, path):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise FitError(f"no parameter {', '.join(missing)}")
    if not all(math.isfinite(params[name]) for name in PARAMETERS):
        raise FitError("a parameter is not finite")
    lines = [f".{name}({literal(params[name])})" for name in PARAMETERS]
    with open(path, "w") as handle:
        handle.write("// enabis_fit.svh: typed out by scripts/model_fit.py\n" + ",\n".join(lines) + "\n")


def write_json(params, path):
    with open(path, "w") as handle:
        json.dump({name: params[name] for name in PARAMETERS}, handle, indent=1)
        handle.write("\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="figures.json of a block run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--rng", type=int, choices=(0, 1), required=True)
    parser.add_argument("--svh", help="parameter override list to write")
    parser.add_argument("--json", help="parameters as JSON")
    args = parser.parse_args()
    try:
        with open(args.figures) as handle:
            figures = json.load(handle)
        params = fit_model(figures, args.vdd, args.rng)
        if args.svh:
            write_svh(params, args.svh)
        if args.json:
            write_json(params, args.json)
    except (OSError, ValueError, FitError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

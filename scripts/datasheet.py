#!/usr/bin/env python3
"""ENABIS datasheet from the spec tables, reports and run folders of a sign-off run."""

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

MACRO_CONFIG = "signoff/enabis.toml"
COLUMN_CONFIG = "signoff/enabis_column.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = ("schematic", "configured", "layout")
RANGES = {"N": (1.62, 1.98), "L": (1.30, 1.50)}
SUPPLY_TOLERANCE = 1e-6
REASON_LENGTH = 70

# Which netlist each macro bench holds. signoff labels every row of a configuration of kind models
# "schematic", so the label comes from this table rather than from values.csv.
SOURCES = {
    "pattern": "extracted",
    "read_access": "extracted",
    "read_margin": "extracted",
    "energy": "extracted",
    "leakage": "extracted",
    "assist": "extracted",
    "snm": "schematic",
    "write_margin": "schematic",
    "sense_offset": "schematic",
    "cell_dc": "schematic",
    "model": "model",
    "logic": "RTL and model",
    "flow": "routed flow",
}
OWN_NETLISTS = {"layout": "extracted", "schematic": "schematic"}
# benches that no transistor corner changes, and what stands for their corner
CORNERLESS = {"logic": "typical model fit", "flow": "kit Liberty corners"}
WIDTHS = {"butterfly": "55%", "timing": "100%"}

# macro area estimate
COLUMNS = 16
PER_COLUMN_BLOCKS = ("enabis_precharge", "enabis_write_driver", "enabis_sense_amp")
ONCE_BLOCKS = ("enabis_decoder",)
COLUMN_BLOCKS = {"enabis_cell8t": 16, "enabis_supplier": 1}
DEVICE = re.compile(r"^\s*[xm]\S*\s.*\bsky130_fd_pr__[np]fet_\w+", re.IGNORECASE | re.MULTILINE)
KIT_CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", re.MULTILINE)
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class DatasheetError(Exception):
    pass


# configuration

def load_config(path, seen=()):
    """A configuration with its included files, lists of tables joined."""
    path = os.path.normpath(path)
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(os.path.join(ROOT, name) if not os.path.isabs(name) else name, (*seen, path))
        for key, value in included.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def corners(config):
    found = {}
    for corner in config.get("corner", []):
        try:
            found[corner["name"]] = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                                     **{key: float(value) for key, value in corner.get("params", {}).items()}}
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"corner {corner.get('name')!r} is incomplete: {error}") from None
    return found


# run files

def read_values(path):
    """values.csv as {row: [(value, where, unit, netlist)]}; any odd line fails."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(line)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, netlist = line
        if not re.fullmatch(r"\w[\w.+-]*", row) or not where.strip():
            raise DatasheetError(f"{path} line {number}: no row name or no place")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {text} is not finite")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path} line {number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.setdefault(row, []).append((value, where, unit, netlist))
    return values


def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """table.md as {row words: status}, the row words being its about text or its name."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{path}: no table header of {len(TABLE_HEADER)} columns")
    statuses = {}
    for number, line in enumerate(lines[2:], 3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number}: not a row of {len(TABLE_HEADER)} cells")
        words, status = cells[0], cells[-1]
        if not re.match(r"(met|missed|measured|not measured)\b", status):
            raise DatasheetError(f"{path} line {number}: status {status!r} is not known")
        if words in statuses:
            raise DatasheetError(f"{path} line {number}: row {words!r} appears twice")
        statuses[words] = status
    return statuses


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict, figures or checks")
    return report


class Run:
    """The folders of one configuration's run: a whole run is one folder, a partial one may be several."""

    def __init__(self, folders, partial, name=None):
        if not folders:
            raise DatasheetError("no run folder given")
        if not partial and len(folders) != 1:
            raise DatasheetError("a whole run is one folder")
        self.folders, self.partial = folders, partial
        self.values, self.statuses, self.reports = {}, {}, []
        for folder in folders:
            if not os.path.isdir(folder):
                raise DatasheetError(f"run folder {folder} is missing")
            spec = os.path.join(folder, "spec")
            report = os.path.join(folder, "report.json")
            if os.path.exists(report) or not partial:
                self.reports.append(read_report(report))
                if name and self.reports[-1].get("name") != name:
                    raise DatasheetError(f"{report} is a run of {self.reports[-1].get('name')!r}, not of {name!r}")
            if os.path.isdir(spec) or not partial:
                for row, found in read_values(os.path.join(spec, "values.csv")).items():
                    self.values.setdefault(row, []).extend(found)
                for words, status in read_table(os.path.join(spec, "table.md")).items():
                    self.statuses.setdefault(words, []).append(status)

    def figure(self, name):
        for report in self.reports:
            if name in report["figures"]:
                return report["figures"][name]
        return None

    def item(self, check, name):
        for report in self.reports:
            for item in report["checks"].get(check, {}).get("items", []):
                if item.get("name") == name:
                    return item
        return None

    def verdict(self):
        return self.reports[0]["verdict"] if len(self.reports) == 1 and not self.partial else None

    def bench_folder(self, bench, where):
        """The folder of one run of a bench, named as signoff names it from the place in values.csv."""
        point = where.split(",")[0].strip()
        name = re.sub(r"[^\w.+-]", "_", point)
        for folder in self.folders:
            path = os.path.join(folder, "spec", bench, name)
            if os.path.isdir(path):
                return path
        raise DatasheetError(f"no run folder spec/{bench}/{name} for {point!r} in {', '.join(self.folders)}")


# places and worst values

def parse_where(where):
    """(corner, {name: value}, samples) from a place of values.csv such as 'ss rng=0 temp=85'."""
    point, _, statistic = where.partition(",")
    words = point.split()
    if not words:
        raise DatasheetError(f"place {where!r} names no corner")
    corner, changes, index = words[0], {}, 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            index += 2
            continue
        name, equals, text = word.partition("=")
        try:
            changes[name] = float(text)
        except ValueError:
            if not equals:
                raise DatasheetError(f"place {where!r}: {word!r} is not NAME=VALUE") from None
            changes[name] = text
        index += 1
    samples = re.search(r"of (\d+) samples", statistic)
    return corner, changes, int(samples[1]) if samples else 0


def range_of(changes, supply):
    if "rng" in changes:
        return "L" if float(changes["rng"]) > 0.5 else "N"
    for name, (lowest, highest) in RANGES.items():
        if lowest - SUPPLY_TOLERANCE <= supply <= highest + SUPPLY_TOLERANCE:
            return name
    return ""


def conditions(where, corner_table):
    """Corner, temperature, supply and range of a place."""
    corner, changes, samples = parse_where(where)
    if corner not in corner_table:
        raise DatasheetError(f"place {where!r}: no corner {corner}")
    base = corner_table[corner]
    temp = float(changes.get("temp", base["temp"]))
    low = "rng" in changes and float(changes["rng"]) > 0.5
    if low:
        supply = float(changes.get("vddl", base.get("vddl", math.nan)))
    else:
        supply = float(changes.get("vdd", base["vdd"]))
    if not math.isfinite(supply):
        raise DatasheetError(f"place {where!r}: corner {corner} has no L-range supply")
    return {"corner": corner, "temp": temp, "supply": supply, "range": range_of(changes, supply),
            "samples": samples}


def worst(spec, values):
    """The (value, where) furthest inside or outside the row's limits; the largest for a row without one."""
    if not values:
        raise DatasheetError(f"row {spec['name']} has no values")
    low, high = spec.get("min"), spec.get("max")

    def margin(value):
        margins = [value - low for _ in [low] if low is not None] + [high - value for _ in [high] if high is not None]
        return min(margins) if margins else -value

    value, where, *_ = min(values, key=lambda entry: margin(entry[0]))
    return value, where


def limit_text(spec):
    unit = f" {spec.get('unit', '')}".rstrip()
    parts = [f"{sign} {spec[key]:g}{unit}" for key, sign in (("min", ">="), ("max", "<=")) if key in spec]
    return ", ".join(parts) or "no limit"


def first_clause(reason):
    clause = re.split(r";|:| \(", reason, maxsplit=1)[0].strip()
    return clause if clause and len(clause) <= REASON_LENGTH else ""


def source_label(bench, netlist, own_layout):
    """Where a row's figure comes from. The drawn column's own run says so in values.csv."""
    if own_layout:
        if netlist not in OWN_NETLISTS:
            raise DatasheetError(f"bench {bench}: netlist {netlist!r} of the drawn column's run is not known")
        return OWN_NETLISTS[netlist]
    if bench not in SOURCES:
        raise DatasheetError(f"bench {bench} is not known to the datasheet; add it to SOURCES")
    return SOURCES[bench]


def pending_rows(path):
    rows = {}
    if os.path.exists(path):
        with open(path) as handle:
            for line in handle:
                if line.strip() and not line.startswith("#"):
                    key, _, reason = line.strip().partition(" ")
                    rows[key] = reason.strip()
    return rows


# rows

def spec_rows(config, run, own_layout, pending, corner_table):
    """One entry for each [[spec]] row of the configuration, as the run left it."""
    entries = []
    for spec in config.get("spec", []):
        name, bench = spec["name"], spec["figure"].rpartition(".")[0]
        words = spec.get("about") or name
        entry = {"name": name, "about": words, "limit": limit_text(spec), "unit": spec.get("unit", ""),
                 "stretch": bool(spec.get("stretch")), "bench": bench, "kind": "spec",
                 "bars": [spec[key] for key in ("min", "max") if key in spec]}
        found = run.values.get(name, [])
        statuses = run.statuses.get(words, [])
        if len(statuses) > 1 and not run.partial:
            raise DatasheetError(f"row {name} appears {len(statuses)} times in the run's table")
        if not statuses:
            if not run.partial:
                raise DatasheetError(f"row {name} is missing from the run's table")
            source = "" if own_layout else SOURCES.get(bench, "")
            entries.append(entry | {"state": "not in this run", "source": source})
            continue
        said = [re.match(r"(not measured|measured|met|missed)", status)[1] for status in statuses]
        state = next(word for word in ("not measured", "missed", "met", "measured") if word in said)
        if state in ("met", "missed", "measured") and not found:
            raise DatasheetError(f"row {name} is {state} in the run's table and has no line in values.csv")
        if found:
            units = {unit for _, _, unit, _ in found}
            if units != {spec.get("unit", "")}:
                raise DatasheetError(f"row {name}: unit {', '.join(sorted(units))} in values.csv, "
                                     f"{spec.get('unit', '')!r} in the configuration")
            value, where = worst(spec, found)
            entry |= {"value": value, "where": where, "count": len(found),
                      "conditions": conditions(where, corner_table),
                      "places": [place for _, place, *_ in found],
                      "all": [(figure, conditions(place, corner_table)) for figure, place, *_ in found],
                      "source": source_label(bench, found[0][3], own_layout)}
        else:
            entry["source"] = source_label(bench, "layout" if own_layout else "schematic", own_layout)
        item = None if spec.get("stretch") else run.item("spec", name)
        if item is None and not spec.get("stretch") and not run.partial:
            raise DatasheetError(f"row {name} has no item in the run's report")
        if item is not None and item.get("status") != "pass" and state == "met":
            state = "missed"
        reason = (item or {}).get("pending") or pending.get(f"stretch_{name}" if spec.get("stretch") else "", "")
        entry |= {"state": state, "reason": first_clause(reason) if state in ("missed", "not measured") else ""}
        entries.append(entry)
    return entries


def goal_rows(config, run, spec_entries):
    entries = []
    by_name = {entry["name"]: entry for entry in spec_entries}
    for goal in config.get("goal", []):
        name = goal["figure"]
        uses = re.findall(r"spec\.(\w+)", goal.get("value", ""))
        units = {by_name[use]["unit"] for use in uses if use in by_name}
        unit = units.pop() if len(units) == 1 else ""
        entry = {"name": name, "about": goal.get("value", name), "kind": "goal", "stretch": False,
                 "bars": [goal[key] for key in ("min", "max") if key in goal],
                 "limit": limit_text(goal | {"unit": unit}),
                 "unit": unit, "uses": [by_name[use] for use in uses if use in by_name]}
        value = run.figure(name)
        both = "min" in goal and "max" in goal
        items = [run.item("goals", name + suffix) for suffix in (["/min", "/max"] if both else [""])]
        if value is None or None in items:
            if not run.partial:
                raise DatasheetError(f"goal {name} has no figure or no item in the run's report")
            entries.append(entry | {"state": "not in this run"})
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"goal {name}: figure {value!r} is not a number")
        state = "met" if all(item.get("status") == "pass" for item in items) else "missed"
        reason = next((item.get("pending", "") for item in items if item.get("pending")), "")
        sources = {use.get("source") for use in entry["uses"]} - {None}
        entry |= {"value": float(value), "state": state, "reason": first_clause(reason) if state == "missed" else "",
                  "source": sources.pop() if len(sources) == 1 else ""}
        entries.append(entry)
    return entries


def own_rows(path):
    """Names of the [[spec]] rows that a configuration adds to the ones it includes."""
    try:
        with open(path, "rb") as handle:
            return {spec.get("name") for spec in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def placed(specs, goals):
    """Spec rows with each goal after the last row that it uses."""
    ordered = list(specs)
    for goal in goals:
        names = [use["name"] for use in goal["uses"]]
        last = max([index for index, entry in enumerate(ordered) if entry["name"] in names], default=len(ordered) - 1)
        ordered.insert(last + 1, goal)
    return ordered


# figures from run folders

def log_figure(path, name):
    """One `name = number` line of a log; none, two or a garbled one fails."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {name} is printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is not finite")
    return value


def sample_folders(run, bench, where):
    """The run folders of every sample behind a statistic row's place."""
    point = where.split(",")[0].strip()
    _, _, samples = parse_where(where)
    if not samples:
        raise DatasheetError(f"place {where!r} has no samples")
    return [run.bench_folder(bench, f"{point} sample {sample}") for sample in range(1, samples + 1)]


def model_runs(run, corner_table):
    """Each model run of the row model_access: conditions, fit, model and transistor figures and WAL points."""
    from scripts import model_blocks

    found = []
    for value, where, *_ in run.values.get("model_access", []):
        folder = run.bench_folder("model", where)
        fit_path = os.path.join(folder, "model", "enabis_fit.json")
        try:
            with open(fit_path) as handle:
                fit = json.load(handle)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read {fit_path}: {error}") from None
        log = os.path.join(folder, "command.log")
        column_log = os.path.join(folder, "blocks", "column.log")
        try:
            with open(column_log) as handle:
                column = model_blocks.block_figures(handle.read(), "column", column_log)
        except OSError as error:
            raise DatasheetError(f"cannot read {column_log}: {error.strerror}") from None
        except model_blocks.BlockRunError as error:
            raise DatasheetError(str(error)) from None
        place = conditions(where, corner_table)
        low = place["range"] == "L"
        supplies = sorted(key for key in column if key.startswith("wal_supply_"))
        wal = [(column[key], column[key.replace("wal_supply", "wal_l" if low else "wal_n")]) for key in supplies]
        if abs(fit.get("VDD_V", math.nan) - place["supply"]) > SUPPLY_TOLERANCE:
            raise DatasheetError(f"{fit_path}: fitted at {fit.get('VDD_V')} V, the run is at {place['supply']:g} V")
        found.append({"where": where, "conditions": place, "fit": fit, "error_pct": value, "wal": wal,
                      "access_model": log_figure(log, "access_model"),
                      "access_transistors": log_figure(log, "access_transistors")})
    return found


def model_access_ns(fit, supply, period_ns):
    """Read access of the real-number model at a supply, its delays held at the fitted corner's.

    The equations are those of the model's description: the split grows with the square-law read
    current from the later of the wordline and the precharge release until SAE, and the access is
    one period plus the SAE delay less the wordline delay plus the slower latch edge.
    """
    current = fit["READ_K_UA_V2"] * max(supply - fit["READ_VT_V"], 0.0) ** 2
    window = period_ns + fit["T_SAE_NS"] - max(fit["T_WL_NS"], fit["T_PCH_NS"])
    split_mv = min(1000.0 * current * window / fit["C_BL_FF"], 1000.0 * supply)
    if not split_mv >= fit["SPLIT_RESOLVE_MV"]:
        return math.nan
    latch = max(fit["LATCH_RISE_A_NS"] + fit["LATCH_RISE_B_NS"] * math.log(1000.0 / split_mv),
                fit["LATCH_FALL_A_NS"] + fit["LATCH_FALL_B_NS"] * math.log(1000.0 / split_mv))
    return period_ns + fit["T_SAE_NS"] - fit["T_WL_NS"] + latch


def model_vwal(fit, supply, low):
    injected = fit["VWAL_INJ0_V"] + fit["VWAL_INJ1"] * supply
    return injected - supply * (fit["VWAL_K0"] + (fit["VWAL_K1"] if low else 0.0))


# sequencer run of the timing diagram

TIMING_SIGNALS = ["CLK", "RST_N", "CE", "WE", "RNG", "READY", "PCH_N", "WLE", "PRE", "BOOST", "WDE", "SAE"]


def parse_monitor(text):
    """{signal: [(time, level)]} from the bench's $monitor lines; anything else fails."""
    waves = {name: [] for name in TIMING_SIGNALS}
    lines = [line for line in text.splitlines() if line.strip()]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != len(TIMING_SIGNALS) + 1 or not words[0].isdigit():
            raise DatasheetError(f"sequencer run line {number}: {line!r} is not a time and "
                                 f"{len(TIMING_SIGNALS)} levels")
        time = int(words[0])
        for name, level in zip(TIMING_SIGNALS, words[1:]):
            if level not in ("0", "1"):
                if time == 0:
                    continue
                raise DatasheetError(f"sequencer run at {time}: {name} is {level}")
            waves[name].append((time, int(level)))
    if not all(waves.values()):
        raise DatasheetError("sequencer run: a signal never had a level")
    return waves


# macro area

def device_count(cell):
    path = os.path.join(ROOT, "cells", cell + ".spice")
    try:
        with open(path) as handle:
            count = len(DEVICE.findall(handle.read()))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not count:
        raise DatasheetError(f"{path} holds no transistor")
    return count


def liberty_areas(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    areas = {}
    starts = list(re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.MULTILINE))
    for start, end in zip(starts, starts[1:] + [None]):
        body = text[start.end():end.start() if end else len(text)]
        area = re.search(r"^\s*area\s*:\s*([\d.]+)\s*;", body, re.MULTILINE)
        if area:
            areas[start[1]] = float(area[1])
    return areas


def macro_area(column_um2, sequencer_netlist, liberty):
    """Estimate of the macro: drawn columns, the analog periphery at the column's area a transistor,
    and the sequencer's kit cells at their Liberty area."""
    column_devices = sum(device_count(cell) * count for cell, count in COLUMN_BLOCKS.items())
    density = column_um2 / column_devices
    periphery_devices = COLUMNS * sum(map(device_count, PER_COLUMN_BLOCKS)) + sum(map(device_count, ONCE_BLOCKS))
    try:
        with open(sequencer_netlist) as handle:
            instances = KIT_CELL.findall(handle.read())
    except OSError as error:
        raise DatasheetError(f"cannot read {sequencer_netlist}: {error.strerror}") from None
    if not instances:
        raise DatasheetError(f"{sequencer_netlist} has no kit cell")
    areas = liberty_areas(liberty)
    unknown = sorted({cell for cell in instances if cell not in areas})
    if unknown:
        raise DatasheetError(f"no Liberty area for {', '.join(unknown)}")
    sequencer = sum(areas[cell] for cell in instances)
    return {"column": column_um2, "columns": COLUMNS * column_um2, "density": density,
            "column_devices": column_devices, "periphery_devices": periphery_devices,
            "periphery": periphery_devices * density, "sequencer_cells": len(instances), "sequencer": sequencer,
            "total": COLUMNS * column_um2 + periphery_devices * density + sequencer}


# document

def number(value, bars=()):
    """Four significant digits, more where that would print a value equal to a limit it differs from."""
    for digits in range(4, 8):
        text = f"{value:.{digits}g}"
        if not any(float(text) == bar != value for bar in bars):
            break
    return text


def place_text(entry):
    place = entry.get("conditions")
    if not place:
        return ""
    text = f"{place['corner']}, {place['temp']:g} C, {place['supply']:.2f} V"
    if place["samples"]:
        text += f", {place['samples']} samples"
    return text


def result_text(entry):
    if "value" not in entry:
        return "no value"
    text = f"{number(entry['value'], entry.get('bars', ()))} {entry['unit']}".strip()
    if entry["kind"] == "goal":
        parts = [f"{use['name']} {number(use['value'])} at {use['conditions']['corner']}, "
                 f"{use['conditions']['temp']:g} C" for use in entry["uses"] if "value" in use]
        return text + (f" ({'; '.join(parts)})" if parts else "")
    if entry.get("count", 1) > 1:
        text += f", worst of {entry['count']}"
    return text


def state_text(entry):
    state = entry["state"]
    if state == "measured":
        text = "recorded, no limit"
    elif state == "not measured":
        text = "**missed**, not measured"
    elif state == "missed":
        text = "**missed**"
    else:
        text = state
    if entry.get("reason"):
        text += f" ({entry['reason']})"
    return text + (" (stretch)" if entry.get("stretch") else "")


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = str(cell).strip() or " "
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}")
    return lines


BLOCK_DIAGRAM = r"""
            A[3:0]  D[15:0]  CE WE RNG  CLK RST_N
               |       |      |          |
        +------v-------v------v----------v------+
        |        enabis_sequencer (hd cells)    |--> READY
        +--+------+------+-----+-----+----+-----+
           |A_Q   |WLE   |PCH_N|PRE  |WDE |SAE
           v      v      |     |BOOST|D_Q |
     +-----------------+ |     |RNG_Q|    |
     | enabis_decoder  | |     |     |    |
     +--+--------------+ |     |     |    |
        | WL0..WL15      v     v     v    v
        |   16 x  +------------------------------+
        +-------->| enabis_column: 16 cells, WAL |
                  | enabis_supplier at the foot  |
                  | enabis_precharge             |
                  | enabis_write_driver          |
                  | enabis_sense_amp ------------+--> Q[i]
                  +------------------------------+
"""

PORTS = [
    ("CLK", "in", "Macro clock. An access takes six rising edges (e0 to e5)."),
    ("RST_N", "in", "Asynchronous reset, active low. Precharge is on, WAL is grounded and Q is 0 while it is low."),
    ("CE", "in", "Access request, sampled on a rising edge while READY is high."),
    ("WE", "in", "Write select (1 = write), sampled with CE."),
    ("RNG", "in", "Range select (0 = N, 1 = L), sampled with CE."),
    ("A[3:0]", "in", "Row address, sampled with CE."),
    ("D[15:0]", "in", "Write data, sampled with CE."),
    ("Q[15:0]", "out", "Read data, held until SAE of the next read rises. Timed into one inv_2 and 5 fF."),
    ("READY", "out", "High in idle and in p5, when a new access can start."),
    ("VDD, VSS", "supply", "One supply, 1.30 to 1.98 V."),
]


def write_datasheet(path, context):
    name = context["run_name"]
    entries = context["entries"]
    lines = [
        ".. Generated by scripts/datasheet.py (make datasheet) from the run named below. Do not edit by hand.",
        "",
        "ENABIS datasheet",
        "================",
        "",
        "ENABIS is a 16-word by 16-bit SRAM macro on SKY130 for an always-on register bank. Its bit cell is",
        "a differential 8T cell with a conducting PMOS between each access transistor and its storage node.",
        "The PMOS gates of a column form its write-assist line (WAL), which is grounded for read and standby",
        "and pumped below ground during a write by the column's own capacitive supplier. The range pin RNG",
        "selects the assist level for two supply ranges:",
        "",
    ]
    lines += list_table(["Range", "RNG", "Supply", "VWAL during a write"],
                        [["N", "0", "1.62 to 1.98 V", "-0.10 VDD"], ["L", "1", "1.30 to 1.50 V", "-0.30 VDD"]],
                        [10, 10, 30, 30])
    lines += [""] + textwrap.wrap(f"Every figure of this datasheet comes from the {name}, except the lowest "
                                  "clock under Application notes, whose runs are named there.", 100)
    if context["partial"]:
        lines += [""] + textwrap.wrap(
            "Note that this is a partial run, made of single benches run with ``signoff sim`` at a few corners "
            f"and ranges ({context['partial_benches']}). Rows marked \"not in this run\" were not simulated, and "
            "a worst value is the worst of the corners that were run, not of the whole specification.", 100)
    else:
        lines += ["", f"The run ended SIGNOFF {context['verdicts'][0]} for the macro and SIGNOFF "
                  f"{context['verdicts'][1]} for the drawn column."]

    lines += ["", "Block diagram", "-------------", "", "::", ""]
    lines += ["   " + line if line else "" for line in BLOCK_DIAGRAM.strip("\n").splitlines()]
    lines += ["", "Ports", "-----", ""]
    lines += list_table(["Port", "Direction", "Function"], [list(port) for port in PORTS], [15, 12, 73])

    lines += [
        "", "Access timing", "-------------", "",
        "An access takes six clock cycles, the phases p0 to p5 between the rising edges e0 to e5, and the",
        "next access can start at the edge after e5. The diagram below was drawn from an Icarus run of the",
        "sequencer's RTL (``rtl/enabis_sequencer.sv``, zero delay) with a write and a read in each range.",
        "In the L range the read's wordline and SAE come one edge earlier than in N.",
        "",
        f".. image:: {context['figures']['timing']}",
        "   :width: 100%",
        "",
        "The macro benches below run with a clock of 1.6 ns in N and 5.2 ns in L.",
    ]

    lines += [
        "", "Specification", "-------------", "",
        "Each row is given with its worst value over the corners of the run and the place of that value.",
        "The netlist column says what the bench simulated: \"extracted\" is the drawn column as Magic",
        "extracted it (capacitance only) with the other blocks as schematics, \"schematic\" a bench without",
        "the column, \"model\" the real-number model against the transistors on the extracted column,",
        "\"RTL and model\" the logic bench in Icarus and \"routed flow\" the sequencer after place and route.",
        "The state is the run's own, as signoff reported it.",
        "",
    ]
    rows = []
    for entry in entries:
        place = entry.get("conditions") or {}
        label = entry["name"] + (" (goal)" if entry["kind"] == "goal" else "")
        label += " (project row)" if entry.get("project") else ""
        corner, range_name = place_text(entry), place.get("range", "")
        if entry.get("bench") in CORNERLESS and "value" in entry:
            corner, range_name = CORNERLESS[entry["bench"]], "N and L"
        rows.append([label, entry["limit"], result_text(entry) if entry["state"] != "not in this run" else "",
                     corner, range_name, entry.get("source", ""), state_text(entry)])
    lines += list_table(["Row", "Limit", "Result", "Corner", "Range", "Netlist", "State"], rows,
                        [18, 10, 24, 16, 6, 10, 16])
    missed = [entry["name"] for entry in entries
              if entry["state"] in ("missed", "not measured") and not entry["stretch"]]
    if missed:
        lines += ["", f"Rows missed in this run: {', '.join(missed)}."]

    area = context["area"]
    lines += ["", "Area", "----", ""]
    if area:
        lines += [
            f"The drawn column measures {number(area['column'])} um2 (``enabis_column.area_um2``, from the",
            f"column's run), or {area['column'] / 16:.1f} um2 a bit. Only the column is drawn so far, so the",
            f"macro's area is an estimate, about {round(area['total'], -2):,.0f} um2:",
            "",
        ]
        lines += list_table(["Part", "Area (um2)", "Estimate"], [
            ["16 columns", f"{area['columns']:,.0f}", "drawn, 16 times the column"],
            ["precharge, write driver and sense amplifier of each column, decoder", f"{area['periphery']:,.0f}",
             f"{area['periphery_devices']} transistors at {area['density']:.2f} um2 each, the drawn column's "
             f"area over its {area['column_devices']} transistors"],
            ["sequencer", f"{area['sequencer']:,.0f}",
             f"Liberty area of its {area['sequencer_cells']} sky130_fd_sc_hd cells, before placement"],
            ["macro", f"{area['total']:,.0f}", "sum, without routing between the blocks"],
        ], [30, 15, 55])
    else:
        lines += ["The drawn column's area is not in this run."]

    lines += ["", "Power", "-----", ""]
    power = {entry["name"]: entry for entry in entries}
    energy, leakage = power.get("write_energy", {}), power.get("standby_leakage", {})
    if "value" in energy:
        split = context.get("energy_split")
        lines += [f"A 16-bit write takes {number(energy['value'])} pJ at {place_text(energy)} "
                  f"({energy['source']} column), with precharge, suppliers and sequencer."
                  + (f" Of that, {number(split[0])} pJ is drawn by the array and its periphery and"
                     f" {number(split[1])} pJ by the sequencer." if split else "")]
    else:
        lines += ["The write energy is not in this run."]
    if "value" in leakage:
        lines += ["", f"Standby leakage is {number(leakage['value'])} nA a bit at {place_text(leakage)} "
                  f"({leakage['source']} column), {number(leakage['value'] * 256 / 1000)} uA for the 256 bits."]
    else:
        lines += ["", "The standby leakage is not in this run."]

    lines += [
        "", "Application notes", "-----------------", "",
        "Clock", "~~~~~", "",
        "Every control line changes on a rising edge of CLK. The rows above were simulated with a clock",
        "of 1.6 ns in N and 5.2 ns in L. WAL floats while it is pumped, from e1 to e4, and leaks, so the",
        "clock must not be slower than 2 MHz in N and 10 MHz in L. At 2 MHz VWAL stayed within its row at",
        "every corner in N, but at fs, 85 C in L it leaves its 0.03 VDD band (0.0396 VDD at 1.30 V); at",
        "10 MHz it is 0.0266 VDD there. These figures are from the assist bench at slow clocks on commit",
        "c616419 (extracted column), listed in doc/crossings.rst. CE, WE, RNG, A and D must be",
        "stable around e0 (the benches change them at the falling edge before it and hold them for one",
        "cycle). CE is ignored while READY is low, and back-to-back accesses start every six cycles.",
        "",
        "Reset", "~~~~~", "",
        "RST_N must be released with CE low, at least one rising edge before the first access, and must",
        "not be asserted during an access. A reset in p2 or p3 of a write drops the wordline onto a bitline",
        "near 0 V and leaves the cell's inner node below ground until the row is written again.",
        "",
        "Range changes", "~~~~~~~~~~~~~", "",
        "RNG is sampled at e0, so it can change only while CE is low. An access with RNG = 1 must run at",
        "1.50 V or less. To go from L to N, set RNG to 0 before VDD rises above 1.50 V. To go from N to L,",
        "lower VDD into the L range first and then set RNG to 1.",
        "",
        "Read data", "~~~~~~~~~", "",
        "Q is valid from e5 of the read in N and from e4 in L, and is held until SAE of the next read rises",
        "(after that read's e3 in N or e2 in L). For example, with the 1.6 ns clock in N and a read whose e0",
        "is at 13.6 ns, Q may be sampled from 21.6 ns until 28.0 ns if the next read starts at 23.2 ns.",
        "A write does not change Q. Every macro bench loads each Q with one sky130_fd_sc_hd__inv_2 and",
        "5 fF, and Q's timing holds for that load. No heavier load was simulated; a long wire on Q can",
        "delay it past e5 at ss, 0 C in N, so buffer Q next to the macro.",
    ]

    figures = context["figures"]
    lines += [
        "", "Figures", "-------", "",
        "The plots were drawn by ``scripts/datasheet_plots.py`` from the same run. Each caption says",
        "whether its numbers come from the model, the schematic or the extracted column.",
        "",
    ]
    for key, caption in context["captions"]:
        lines += [f".. figure:: {figures[key]}", f"   :width: {WIDTHS.get(key, '80%')}", ""]
        lines += textwrap.wrap(caption, 100, initial_indent="   ", subsequent_indent="   ") + [""]
    lines += [
        f".. figure:: {figures['layout']}", "   :width: 100%", "",
        "   The drawn column's layout, turned on its side with the supplier at the left and the MIM units",
        "   over the array. It is drawn from the GDS by ``doc/figures/column_layout.py``, not from the run.",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def partial_benches(entries):
    """Which benches a partial run holds, and at which corners and ranges, as words."""
    found = {}
    for entry in entries:
        for _, place in entry.get("all", []):
            found.setdefault(entry["bench"], set()).add(f"{place['corner']} {place['range']}".strip())
    return "; ".join(f"{bench} at {', '.join(sorted(places))}" for bench, places in sorted(found.items()))


def build(args):
    partial = args.partial
    macro_config, column_config = load_config(args.config), load_config(args.column_config)
    macro_run = Run(args.run, partial, macro_config.get("name"))
    column_run = Run(args.column_run, partial, column_config.get("name"))
    pending = pending_rows(args.pending)

    macro_corners = corners(macro_config)
    entries = []
    for config, run, own_layout, path in ((macro_config, macro_run, False, args.config),
                                          (column_config, column_run, True, args.column_config)):
        specs = spec_rows(config, run, own_layout, pending, corners(config))
        for entry in specs:
            entry["project"] = entry["name"] in own_rows(path)
        entries += placed(specs, goal_rows(config, run, specs))
    known = {spec["name"] for config in (macro_config, column_config) for spec in config.get("spec", [])}
    strangers = sorted((set(macro_run.values) | set(column_run.values)) - known)
    if strangers:
        raise DatasheetError(f"values.csv holds rows that no configuration has: {', '.join(strangers)}")

    column_area = column_run.figure("enabis_column.area_um2")
    if column_area is None and not partial:
        raise DatasheetError("the column's report has no figure enabis_column.area_um2")
    if column_area is not None and not (isinstance(column_area, (int, float)) and column_area > 0):
        raise DatasheetError(f"the column's area enabis_column.area_um2 = {column_area!r} is not a positive number")
    area = macro_area(float(column_area), args.sequencer, args.liberty) if column_area is not None else None

    by_name = {entry["name"]: entry for entry in entries}
    split = None
    if "value" in by_name.get("write_energy", {}):
        folder = macro_run.bench_folder("energy", by_name["write_energy"]["where"])
        log = os.path.join(folder, "run.log")
        split = (log_figure(log, "array_energy"), log_figure(log, "sequencer_energy"))

    os.makedirs(args.figures, exist_ok=True)
    from scripts import datasheet_plots

    context = {
        "run_name": args.name, "partial": partial, "entries": entries, "area": area, "energy_split": split,
        "verdicts": [macro_run.verdict(), column_run.verdict()],
        "partial_benches": partial_benches(entries),
        "models": model_runs(macro_run, macro_corners),
        "corners": macro_corners,
    }
    figures, captions = datasheet_plots.draw_all(context, macro_run, args.figures)
    here = os.path.dirname(os.path.abspath(args.out))
    context["figures"] = {key: os.path.relpath(path, here) for key, path in figures.items()}
    context["captions"] = captions
    write_datasheet(args.out, context)
    return context


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", required=True,
                        help="the macro's run folder (build/signoff/enabis); with --partial, one or more sim folders")
    parser.add_argument("--column-run", action="append", required=True,
                        help="the drawn column's run folder (build/signoff/enabis_column)")
    parser.add_argument("--name", required=True, help="the run's name, as the datasheet cites it")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    parser.add_argument("--figures", default=os.path.join(ROOT, "doc", "figures"))
    parser.add_argument("--partial", action="store_true",
                        help="single benches from signoff sim: rows and reports may be missing")
    parser.add_argument("--config", default=os.path.join(ROOT, MACRO_CONFIG))
    parser.add_argument("--column-config", default=os.path.join(ROOT, COLUMN_CONFIG))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    parser.add_argument("--sequencer", default=os.path.join(ROOT, "build", "macro", "enabis_sequencer.v"))
    parser.add_argument("--liberty", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY))
    args = parser.parse_args(argv)
    if not args.name.strip():
        parser.error("--name is empty")
    try:
        context = build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    missing = [entry["name"] for entry in context["entries"] if entry["state"] == "not in this run"]
    print(f"datasheet: {args.out} from the {args.name}, {len(context['entries'])} rows"
          + (f", {len(missing)} not in this run" if missing else ""))
    return 0


if __name__ == "__main__":
    # run as scripts.datasheet, so that the plots raise the same DatasheetError
    from scripts import datasheet
    sys.exit(datasheet.main())

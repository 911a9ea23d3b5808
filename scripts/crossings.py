#!/usr/bin/env python3
"""Shortest bench of each block once at the crossing corners, written to a table."""

import argparse
import concurrent.futures
import json
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib

CONFIG = "scripts/crossings.toml"
ROWS = "signoff/enabis.toml"
OUT = "build/crossings"

SLOW_CLOCK = 500e-9
SLOW_CLOCK_DECK = "build/crossings/assist_slow_clock.sp"
ASSIST_TRAN = ".tran 20p {60*tclk}"
SLOW_CLOCK_TRAN = ".tran {max(20e-12, tclk/400)} {60*tclk+tedge}"

RANGES = {"N": {"rng": "0", "vdd": "1.62"}, "L": {"rng": "1", "vdd": "1.30"}}

CELL_CORNERS = [
    ("slow and cold", "ss", 0),
    ("fast and hot at low supply", "ff_low_supply", 85),
    ("sf cold", "sf", 0),
    ("sf hot", "sf_hot", 85),
    ("fs cold", "fs_cold", 0),
    ("fs hot", "fs", 85),
]
MIM_CORNERS = [
    ("ss with low MIM", "ss_mim_low"),
    ("ff with low MIM", "ff_mim_low"),
]
CELL_BENCHES = ["snm", "write_margin", "cell_dc", "sense_offset", "assist", "read_margin"]
MIM_BENCHES = ["assist", "read_margin"]
MACRO_BENCH = "read_access"
# signoff holds no row to a copied bench, so its figures are held to the rows of the original
ROW_BENCH = {"assist_slow_clock": "assist"}

NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
MORE = re.compile(r",? and \d+ more$")
SHOWN = 8


def bench_settings(bench, range_name, temp=None):
    """The --at settings of a bench in one range: snm and write_margin take the supply itself.

    The read_access rows set their own temperatures, so the corner's is given to hold the macro
    to one run.
    """
    settings = {}
    if bench in ("snm", "write_margin"):
        settings["vdd"] = RANGES[range_name]["vdd"]
    if bench != "snm":
        settings["rng"] = RANGES[range_name]["rng"]
    if bench == MACRO_BENCH:
        settings["temp"] = str(temp)
    return settings


def cases(macro=True):
    """Every run: (case, corner, range, bench, settings)."""
    runs = []
    for case, corner, _ in CELL_CORNERS:
        for range_name in RANGES:
            for bench in CELL_BENCHES:
                runs.append((case, corner, range_name, bench, bench_settings(bench, range_name)))
    for case, corner in MIM_CORNERS:
        for range_name in RANGES:
            for bench in MIM_BENCHES:
                runs.append((case, corner, range_name, bench, bench_settings(bench, range_name)))
    runs.append(("2 MHz clock", "ff", "L", "assist_slow_clock",
                 {"rng": "1", "tclk": f"{SLOW_CLOCK:g}"}))
    if macro:
        for range_name in RANGES:
            for case, corner, temp in CELL_CORNERS:
                runs.append((case, corner, range_name, MACRO_BENCH,
                             bench_settings(MACRO_BENCH, range_name, temp)))
    return runs


def slow_clock_deck(text):
    """The assist deck with its step scaled to the clock and its stop one edge later.

    At a 500 ns period ngspice echoes the phase-end sample times to five digits, so the last
    sample lands on the stop time; the extra edge keeps it inside the run.
    """
    lines = text.splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines) if line.strip() == ASSIST_TRAN]
    if len(matches) != 1:
        raise ValueError(f"assist deck: expected one '{ASSIST_TRAN}' line, found {len(matches)}")
    lines[matches[0]] = SLOW_CLOCK_TRAN + "\n"
    return "".join(lines)


def parse_output(text, bench):
    """Figures and row verdicts that signoff sim printed for one run.

    Returns (figures, rows, error): figures maps name to value, rows maps row to (met, text),
    and error is None or why the run gave no figures.
    """
    figures, rows, error = None, {}, None
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line and figures is None and error is None:
            body = MORE.sub("", line.split(": ", 1)[1].strip())
            pieces = [piece.strip() for piece in body.split(", ")]
            matched = [FIGURE.match(piece) for piece in pieces]
            if body and all(matched):
                figures = {match.group(1): float(match.group(2)) for match in matched}
            else:
                error = body or "empty result line"
            continue
        match = ROW.match(line)
        if match:
            verdict = match.group(2)
            rows[match.group(1)] = (verdict.startswith("met"), f"{verdict}: {match.group(3)}")
    if figures is None and error is None:
        error = f"no result line for bench {bench}"
    return figures, rows, error


def applies(row, settings):
    """A row's at-range, if it sets one, must include the run's range."""
    ranges = row.get("at", {}).get("rng")
    if ranges is None or "rng" not in settings:
        return True
    ranges = ranges if isinstance(ranges, list) else [ranges]
    return float(settings["rng"]) in [float(value) for value in ranges]


def nominal_rows(rows, bench, figures, settings, sampled_only=True):
    """Rows that signoff sim does not judge, held to the nominal figure.

    These are the sampled rows, which signoff sim leaves out at --samples 0, or with
    sampled_only false every row of the bench. A sigma row has no nominal figure, so it is left
    out. Returns row to (met, text).
    """
    verdicts = {}
    for row in rows:
        name, figure = row["name"], row["figure"]
        bench_name, _, figure_name = figure.partition(".")
        if bench_name != bench or row.get("statistic") == "sigma":
            continue
        if sampled_only and "samples" not in row:
            continue
        if "min" not in row and "max" not in row:
            continue
        if figure_name not in figures or not applies(row, settings):
            continue
        value = figures[figure_name]
        met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
        verdict = "met" if met else "missed"
        verdicts[name] = (met, f"{verdict} by the nominal run: {value:g} {row.get('unit', '')} "
                               f"({', '.join(bounds)})")
    return verdicts


def read_rows(path):
    """Every [[spec]] row of a configuration and its includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_rows(include)
    return rows


def command(config, bench, corner, settings, out):
    words = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1"]
    for name, value in settings.items():
        words += ["--at", f"{name}={value}"]
    return words + ["--samples", "0", "--out", out]


def run_one(config, out, case, corner, range_name, bench, settings):
    label = "-".join([bench, corner, range_name])
    folder = os.path.join(out, "runs", label)
    words = command(config, bench, corner, settings, folder)
    log = os.path.join(out, "logs", label + ".log")
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(words, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        text = handle.read()
    result = {"case": case, "corner": corner, "range": range_name, "bench": bench,
              "settings": settings, "command": shlex.join(words), "text": text,
              "status": process.returncode, "cpu": usage.ru_utime + usage.ru_stime,
              "wall": time.time() - start}
    with open(os.path.join(out, "logs", label + ".json"), "w") as handle:
        json.dump(result, handle)
    return result


def judge(result, rows):
    """Adds figures, row verdicts and a one-word result to a finished run."""
    figures, verdicts, error = parse_output(result["text"], result["bench"])
    signoff_missed = [name for name, (met, _) in verdicts.items() if not met]

    # --at rng overrides a row's own range, so a row of the other range is dropped here
    by_name = {row["name"]: row for row in rows}
    verdicts = {name: verdict for name, verdict in verdicts.items()
                if name not in by_name or applies(by_name[name], result["settings"])}
    # signoff sim exits non-zero on a missed row, which is a result and no failed run
    if error is None and result["status"] != 0 and not signoff_missed:
        error = f"signoff sim exited with {result['status']}"
    if error is not None:
        result.update(figures={}, rows={}, result="run failed", error=error)
        return result
    if result["bench"] in ROW_BENCH:
        verdicts.update(nominal_rows(rows, ROW_BENCH[result["bench"]], figures,
                                     result["settings"], sampled_only=False))
    else:
        verdicts.update(nominal_rows(rows, result["bench"], figures, result["settings"]))
    stretch = {row["name"] for row in rows if row.get("stretch")}
    missed = [name for name, (met, _) in verdicts.items() if not met and name not in stretch]
    row_bench = ROW_BENCH.get(result["bench"], result["bench"])
    row_figures = {row["figure"].partition(".")[2] for row in rows
                   if row["figure"].partition(".")[0] == row_bench}
    stretch_missed = [name for name, (met, _) in verdicts.items() if not met and name in stretch]
    summary = "missed " + ", ".join(sorted(missed)) if missed else "met"
    if stretch_missed:
        summary += ", stretch missed " + ", ".join(sorted(stretch_missed))
    result.update(figures=figures, rows=verdicts, error=None, row_figures=row_figures,
                  result=summary)
    return result


def table(results, wall, cpu, wall_text="minutes wall"):
    lines = ["| Case | Corner | Range | Bench | Figures (schematic) | Rows | Result | CPU s |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        shown = result["figures"]
        if len(shown) > SHOWN:
            shown = {name: value for name, value in shown.items() if name in result["row_figures"]}
        figures = ", ".join(f"{name} = {value:g}" for name, value in shown.items())
        if result["error"]:
            figures = result["error"].replace("|", "/")
        rows = "; ".join(f"{name} {text}" for name, (_, text) in sorted(result["rows"].items()))
        lines.append(f"| {result['case']} | {result['corner']} | {result['range']} | "
                     f"{result['bench']} | {figures} | {rows} | {result['result']} | "
                     f"{result['cpu']:.0f} |")
    lines += ["", f"{len(results)} runs, {wall / 60:.1f} {wall_text}, {cpu / 60:.1f} CPU minutes.",
              "", "Commands:", ""]
    lines += [f"    {result['command']}" for result in results]
    return "\n".join(lines) + "\n"


def write_table(out, rows, runs, only):
    """The table of runs already made, in case order; a run that is missing fails."""
    results, wall = [], 0.0
    for case, corner, range_name, bench, settings in runs:
        label = "-".join([bench, corner, range_name])
        if only and only not in label:
            continue
        path = os.path.join(out, "logs", label + ".json")
        if not os.path.exists(path):
            raise FileNotFoundError(f"{path}: no kept run")
        with open(path) as handle:
            results.append(judge(json.load(handle), rows))
        wall += results[-1]["wall"]
    text = table(results, wall, sum(result["cpu"] for result in results),
                 "minutes of run time summed")
    with open(os.path.join(out, "table.md"), "w") as handle:
        handle.write(text)
    print(text)
    return 0 if all(result["result"].startswith("met") for result in results) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--rows", default=ROWS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--no-macro", action="store_true", help="leave read_access out")
    parser.add_argument("--only", help="runs whose bench-corner-range label contains this")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table again from the runs kept under --out")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("at most two simulations at once")

    rows = read_rows(args.rows)
    if args.table_only:
        return write_table(args.out, rows, cases(macro=not args.no_macro), args.only)
    os.makedirs(os.path.join(args.out, "logs"), exist_ok=True)
    with open("benches/assist.sp") as handle:
        deck = slow_clock_deck(handle.read())
    with open(SLOW_CLOCK_DECK, "w") as handle:
        handle.write(deck)

    runs = cases(macro=not args.no_macro)
    if args.only:
        runs = [run for run in runs if args.only in "-".join([run[3], run[1], run[2]])]
    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_one, args.config, args.out, *run) for run in runs]
        results = []
        for future in futures:
            result = judge(future.result(), rows)
            print(f"{result['bench']} {result['corner']} {result['range']}: {result['result']}"
                  f" ({result['cpu']:.0f} CPU s)", flush=True)
            results.append(result)
    wall = time.time() - start
    cpu = sum(result["cpu"] for result in results)

    text = table(results, wall, cpu)
    with open(os.path.join(args.out, "table.md"), "w") as handle:
        handle.write(text)
    print(text)
    return 0 if all(result["result"].startswith("met") for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())

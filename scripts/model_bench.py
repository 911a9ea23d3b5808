#!/usr/bin/env python3
"""Model bench: block runs, fit, the model's read in Icarus, the transistors' read, and their agreement."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import model_blocks, model_fit  # noqa: E402

READ_DECK = "benches/read_access.sp"
MODEL_SOURCES = ["model/read_access_tb.sv", "model/enabis_macro_model.sv", "model/enabis_array_model.sv",
                 "rtl/enabis_sequencer.sv"]
MODEL_FIGURES = ["model_access", "model_split", "model_vwal", "model_reads_right"]
READS = 2


class BenchError(Exception):
    pass


def clock_period_ns(deck_text, rng):
    """The bench clock of a range from the deck's `.param tclk={rng>0.5?L:N}` line, in ns."""
    match = re.search(r"^\.param\s+tclk\s*=\s*\{\s*rng\s*>\s*0\.5\s*\?\s*(\S+?)\s*:\s*(\S+?)\s*\}\s*$",
                      deck_text, re.M)
    if not match:
        raise BenchError(f"{READ_DECK} has no .param tclk line of the form {{rng>0.5?L:N}}")
    try:
        low, normal = float(match[1]), float(match[2])
    except ValueError:
        raise BenchError(f"{READ_DECK}: clock periods {match[1]} and {match[2]} are not numbers") from None
    period = low if rng else normal
    if not 0 < period < 1e-6:
        raise BenchError(f"{READ_DECK}: clock period {period} s is out of range")
    return period * 1e9


def figures(text, names, source):
    """The named figures of a log, each printed once as `name = number`; any missing one fails."""
    values = model_blocks.parse_figures(text, source)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return {name: values[name] for name in names}


def access_error(model_ns, transistor_ns):
    """Model read access against the transistors' as a percentage of the transistors'."""
    if not transistor_ns > 0 or not model_ns > 0:
        raise BenchError(f"read access must be positive: model {model_ns} ns, transistors {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def model_read(folder, rng, period_ns):
    # Icarus looks for an include in its working folder before any -I folder, so it runs in the fit's
    # own folder, where no other enabis_fit.svh can shadow this corner's.
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, "read_access_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    model_blocks.run(["iverilog", "-g2012", "-I", folder, "-o", binary] + sources,
                     os.path.join(folder, "iverilog.log"), "iverilog", cwd=folder)
    text, _ = model_blocks.run(["vvp", "-n", binary, f"+tclk_ns={period_ns:g}", f"+rng={int(rng)}"],
                               os.path.join(folder, "vvp.log"), "model read (vvp)", cwd=folder)
    values = figures(text, MODEL_FIGURES, "model read")
    if values["model_reads_right"] != READS:
        raise BenchError(f"model read: {values['model_reads_right']:g} of {READS} reads right")
    return values


def transistor_read(folder, header, netlist):
    log = model_blocks.run_deck(folder, "read_access", READ_DECK, header, netlist)
    return figures(log, ["access"], f"transistor read ({READ_DECK})")["access"]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rng = float(os.environ["SIGNOFF_RNG"]) > 0.5
        vdd = float(os.environ["SIGNOFF_VDDL" if rng else "SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1

    try:
        with open(os.path.join(ROOT, READ_DECK)) as handle:
            period_ns = clock_period_ns(handle.read(), rng)

        # blocks and fit
        blocks = os.path.join(folder, "blocks")
        os.makedirs(blocks, exist_ok=True)
        block_figures = model_blocks.run_blocks(blocks, header, netlist, rng)
        params = model_fit.fit_model(block_figures, vdd, rng)
        fit = os.path.join(folder, "model")
        os.makedirs(fit, exist_ok=True)
        model_fit.write_svh(params, os.path.join(fit, "enabis_fit.svh"))
        model_fit.write_json(params, os.path.join(fit, "enabis_fit.json"))

        # the model's read, then the transistors'
        model = model_read(fit, rng, period_ns)
        transistors = os.path.join(folder, "transistors")
        os.makedirs(transistors, exist_ok=True)
        access = transistor_read(transistors, header, netlist)
        error = access_error(model["model_access"], access)
    except (BenchError, model_blocks.BlockRunError, model_fit.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"access_error = {error:.4g}")
    print(f"access_model = {model['model_access']:.5g}")
    print(f"access_transistors = {access:.5g}")
    print(f"split = {model['model_split']:.4g}")
    print(f"vwal = {model['model_vwal']:.5g}")
    print(f"vwal_vdd = {model['model_vwal'] / vdd:.4g}")
    for name in ("T_WL_NS", "T_SAE_NS", "C_BL_FF", "SPLIT_RESOLVE_MV", "VWAL_WRITE_V", "READ_SNM_MV",
                 "WRITE_MARGIN_MV"):
        print(f"{name.lower()} = {params[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Types out the ENABIS macro netlist: 16 column slices, the row decoder and the sequencer."""
import argparse
import os
import sys

BITS = 16
ROWS = 16

SEQUENCER = "build/macro/enabis_sequencer.spice"

# wire estimates, met1/met2 at 0.2 fF/um including fringe and coupling
WIRE_FF_PER_UM = 0.2
COLUMN_PITCH_UM = 12.5          # 16 columns across the 200 um control-line run
ACROSS_COLUMNS_UM = BITS * COLUMN_PITCH_UM
DATA_STUB_UM = 20.0             # from the sequencer to the first column
DECODER_RUN_UM = 50.0           # sequencer to the decoder's predecoders

COLUMN_LINES = ["pch_n", "pre", "boost", "rng_q", "wde", "sae"]

# the ports each block must have; a block may add supplies of its own
BLOCK_PORTS = {
    "enabis_column": ["BL", "BLB"] + [f"WL{row}" for row in range(ROWS)] + ["WAL", "PRE", "BOOST", "RNG", "VDD", "VSS"],
    "enabis_precharge": ["PCH_N", "BL", "BLB", "VDD"],
    "enabis_write_driver": ["WDE", "D", "BL", "BLB", "VDD", "VSS"],
    "enabis_sense_amp": ["SAE", "RST_N", "BL", "BLB", "Q", "VDD", "VSS"],
    "enabis_decoder": ["A0", "A1", "A2", "A3", "WLE"] + [f"WL{row}" for row in range(ROWS)] + ["VDD", "VSS"],
}
SUPPLIES = {"VDD", "VSS"}


class BlockError(Exception):
    pass


def read_ports(folder, block):
    """Port order of a block from the .subckt line of its file in cells/."""
    path = os.path.join(folder, block + ".spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}")
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == block:
            ports = [field.upper() for field in fields[2:] if "=" not in field]
            break
    else:
        raise BlockError(f"{path} has no .subckt {block}")
    missing = [port for port in BLOCK_PORTS[block] if port not in ports]
    extra = [port for port in ports if port not in BLOCK_PORTS[block] and port not in SUPPLIES]
    if missing or extra:
        raise BlockError(f"{block} ports {' '.join(ports)}: "
                         + (f"missing {' '.join(missing)} " if missing else "")
                         + (f"unknown {' '.join(extra)}" if extra else ""))
    return ports


def instance(name, block, ports, nets):
    return f"X{name} " + " ".join(nets[port] for port in ports) + f" {block}"


def capacitor(name, node, length):
    farads = WIRE_FF_PER_UM * length
    return f"C{name} {node} VSS {farads:g}f"


def macro(cells, sequencer_meter=False):
    blocks = {block: read_ports(cells, block) for block in BLOCK_PORTS}
    data = [f"D{bit}" for bit in range(BITS)]
    outputs = [f"Q{bit}" for bit in range(BITS)]
    address = [f"A{bit}" for bit in range(4)]
    address_q = [f"a_q{bit}" for bit in range(4)]
    data_q = [f"d_q{bit}" for bit in range(BITS)]
    wordlines = [f"wl{row}" for row in range(ROWS)]
    ports = ["CLK", "RST_N", "CE", "WE", "RNG"] + address + data + outputs + ["READY", "VDD", "VSS"]

    lines = [
        "* enabis_macro: typed out by scripts/make_macro.py",
        f".include {SEQUENCER}",
        "",
        ".subckt enabis_macro " + " ".join(ports),
        "",
        "* sequencer",
    ]
    sequencer_supply = "VDD"
    if sequencer_meter:
        lines.append("* the energy testbench's copy: Vmeter_seq carries the sequencer's supply current alone")
        lines.append("Vmeter_seq VDD vdd_seq 0")
        sequencer_supply = "vdd_seq"
    lines += [
        "Xsequencer CLK RST_N CE WE RNG " + " ".join(address + data) + " READY "
        + " ".join(address_q + data_q) + f" wle pch_n pre boost rng_q wde sae {sequencer_supply} VSS enabis_sequencer",
        "",
        "* row decoder",
        instance("decoder", "enabis_decoder", blocks["enabis_decoder"],
                 dict(zip(address, address_q), WLE="wle", VDD="VDD", VSS="VSS",
                      **{f"WL{row}": wordlines[row] for row in range(ROWS)})),
        "",
        f"* control-line wire estimates: {ACROSS_COLUMNS_UM:g} um across the columns, "
        f"{DECODER_RUN_UM:g} um to the decoder, {WIRE_FF_PER_UM:g} fF/um",
    ]
    for line in COLUMN_LINES:
        lines.append(capacitor(line, line, ACROSS_COLUMNS_UM))
    lines.append(capacitor("rst_n", "RST_N", ACROSS_COLUMNS_UM))
    lines.append(capacitor("wle", "wle", DECODER_RUN_UM))
    for bit in range(4):
        lines.append(capacitor(f"a_q{bit}", f"a_q{bit}", DECODER_RUN_UM))

    lines += ["", f"* data wire estimates: {DATA_STUB_UM:g} um plus {COLUMN_PITCH_UM:g} um a column "
              "out to the middle of each column"]
    for bit in range(BITS):
        lines.append(capacitor(f"d_q{bit}", f"d_q{bit}", DATA_STUB_UM + (bit + 0.5) * COLUMN_PITCH_UM))

    for bit in range(BITS):
        nets = {"BL": f"bl{bit}", "BLB": f"blb{bit}", "WAL": f"wal{bit}", "PRE": "pre", "BOOST": "boost",
                "RNG": "rng_q", "PCH_N": "pch_n", "WDE": "wde", "D": f"d_q{bit}", "SAE": "sae",
                "RST_N": "RST_N", "Q": f"Q{bit}", "VDD": "VDD", "VSS": "VSS"}
        nets.update({f"WL{row}": wordlines[row] for row in range(ROWS)})
        lines += ["", f"* column {bit}"]
        for name, block in (("column", "enabis_column"), ("precharge", "enabis_precharge"),
                            ("write_driver", "enabis_write_driver"), ("sense_amp", "enabis_sense_amp")):
            lines.append(instance(f"{name}{bit}", block, blocks[block], nets))

    lines += ["", ".ends enabis_macro", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="netlist to write, e.g. build/macro/enabis_macro.spice")
    parser.add_argument("--cells", default="cells", help="folder of the block subcircuits, read for port orders")
    parser.add_argument("--sequencer-meter", action="store_true",
                        help="put a 0 V meter on the sequencer's supply (the energy testbench's copy)")
    args = parser.parse_args()
    try:
        text = macro(args.cells, args.sequencer_meter)
    except BlockError as error:
        print(f"make_macro: {error}", file=sys.stderr)
        return 1
    directory = os.path.dirname(args.out)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

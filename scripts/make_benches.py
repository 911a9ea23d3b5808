#!/usr/bin/env python3
"""Types out the macro-level benches (pattern, read_access, energy, leakage) and the model's periphery deck."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import make_macro  # noqa: E402

ROWS = 16
BITS = 16

RESET_EDGES = 6          # rising edges with RST_N low after the supply ramp
FIRST_EDGE = 8           # first edge that samples CE
ACCESS_CYCLES = 6

HEADER = """\
.param tclk={rng>0.5?5.2e-9:1.6e-9}
.param vsup={rng>0.5?vddl:vdd}
.param tedge=100e-12
.param rsrc=1000
.csparam period={tclk}
.csparam supply={vsup}

* supply ramp, then reset held for the first edges
VDD vdd 0 pwl(0 0 1n {rng > 0.5 ? vddl : vdd})
VSS vss 0 0
VCLK clk_src 0 pulse(0 {vsup} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLK clk_src clk 200
"""

MACRO_PORTS = (["clk", "rst_n", "ce", "we", "rng"] + [f"a{i}" for i in range(4)]
               + [f"d{i}" for i in range(BITS)] + [f"q{i}" for i in range(BITS)] + ["ready", "vdd", "vss"])


def edge(n):
    """Time of the 50 % point of rising clock edge n, in periods."""
    return n + 0.5


class Stimulus:
    """Digital input waveforms, each changed a half period before the edge that samples it."""

    def __init__(self):
        self.levels = {name: [(0.0, 0)] for name in ["ce", "we", "rng"] + [f"a{i}" for i in range(4)]
                       + [f"d{i}" for i in range(BITS)]}
        self.accesses = []

    def set(self, name, at, value):
        times = self.levels[name]
        if times[-1][1] != value:
            times.append((at, value))

    def access(self, number, write, row, word=0):
        sample = FIRST_EDGE + ACCESS_CYCLES * number
        change = sample                      # the falling edge before edge n is at n periods
        self.set("ce", change, 1)
        self.set("we", change, 1 if write else 0)
        for bit in range(4):
            self.set(f"a{bit}", change, (row >> bit) & 1)
        if write:
            for bit in range(BITS):
                self.set(f"d{bit}", change, (word >> bit) & 1)
        self.set("ce", change + 1, 0)
        self.accesses.append((sample, write, row, word))

    def sources(self):
        lines = []
        for name, changes in self.levels.items():
            if name == "rng":
                lines.append(f"VRNG rng_src 0 {{rng > 0.5 ? vsup : 0}}")
                lines.append(f"RRNG rng_src rng {{rsrc}}")
                continue
            points = ["0 0"]
            for at, value in changes[1:]:
                before = 1 - value
                points.append(f"{{{at:g}*tclk}} {{{before}*vsup}}")
                points.append(f"{{{at:g}*tclk+tedge}} {{{value}*vsup}}")
            lines.append(f"V{name.upper()} {name}_src 0 pwl({' '.join(points)})")
            lines.append(f"R{name.upper()} {name}_src {name} {{rsrc}}")
        return lines


def reset_and_macro(stop_periods):
    lines = [HEADER]
    release = RESET_EDGES + 0.75
    lines.append(f"VRST rst_src 0 pwl(0 0 {{{release:g}*tclk}} 0 {{{release:g}*tclk+tedge}} {{vsup}})")
    lines.append("RRST rst_src rst_n {rsrc}")
    lines.append("")
    lines.append("* macro, each output loaded by a gate and its wire")
    lines.append("XMACRO " + " ".join(MACRO_PORTS) + " enabis_macro")
    for bit in range(BITS):
        lines.append(f"XLOAD{bit} q{bit} vss vss vdd vdd qb{bit} sky130_fd_sc_hd__inv_2")
        lines.append(f"CQ{bit} q{bit} vss 5f")
    lines.append("XLOADR ready vss vss vdd vdd readyb sky130_fd_sc_hd__inv_2")
    return lines


def deck(title, body, control, stop_periods, macro="build/macro/enabis_macro.spice"):
    text = [title, f".include {macro}", ""]
    text += body
    # KLU: the sparse solver's factor time dominates on 25,000 equations
    # The step ceiling is 250 ps in L, where most of each 5.2 ns phase is quiet, and 100 ps in N.
    text += ["", ".option klu", f".tran 100p {{{stop_periods:g}*tclk}} 0 {{rng > 0.5 ? 2.5e-10 : 1e-10}}",
             ".control"] + control + [".endc", ".end", ""]
    return "\n".join(text)


def checkerboard(row, inverse=False):
    word = 0
    for bit in range(BITS):
        if ((row + bit) % 2 == 1) != inverse:
            word |= 1 << bit
    return word


def at(name, periods):
    """Control lines that put a time, given in clock periods, into a vector."""
    return f"let {name} = {periods:g}*period"


def sample_time(sample):
    # Q is held until the next read's sense enable, so it is sampled one edge into the next access.
    return edge(sample + ACCESS_CYCLES + 1) - 0.25


def pattern():
    stimulus = Stimulus()
    plan = [(True, row, checkerboard(row)) for row in range(ROWS)]
    plan += [(False, row, checkerboard(row)) for row in range(ROWS)]
    plan += [(True, row, checkerboard(row, True)) for row in (0, ROWS - 1)]
    plan += [(False, row, checkerboard(row, True)) for row in (0, ROWS - 1)]
    for number, (write, row, word) in enumerate(plan):
        stimulus.access(number, write, row, word)
    stop = stimulus.accesses[-1][0] + ACCESS_CYCLES + 2
    body = reset_and_macro(stop) + [""] + stimulus.sources()
    body.append(".save " + " ".join(f"v(q{bit})" for bit in range(BITS)))

    control = ["run", "let right = 0", "let reset_high = 0"]
    reset_check = edge(FIRST_EDGE) - 0.25
    for bit in range(BITS):
        control.append(at("t", reset_check))
        control.append(f"meas tran r{bit} find v(q{bit}) at=$&t")
        control.append(f"if r{bit} > supply/2")
        control.append("  let reset_high = reset_high + 1")
        control.append("end")
    reads = [(sample, row, word) for sample, write, row, word in stimulus.accesses if not write]
    for index, (sample, row, word) in enumerate(reads):
        for bit in range(BITS):
            expected = (word >> bit) & 1
            control.append(at("t", sample_time(sample)))
            control.append(f"meas tran s{index}_{bit} find v(q{bit}) at=$&t")
            test = ">" if expected else "<"
            control.append(f"if s{index}_{bit} {test} supply/2")
            control.append("  let right = right + 1")
            control.append("end")
    control += [
        "if reset_high > 0",
        "  echo \"pattern: Q was not 0 after reset on $&reset_high bits, so no read counts\"",
        "  let right = 0",
        "end",
        "echo \"reset_q_high = $&reset_high\"",
        "echo \"bits_right = $&right\"",
    ]
    title = "* ENABIS pattern: checkerboard on 16 rows, inverse on rows 0 and 15 (typed out by scripts/make_benches.py)"
    return deck(title, body, control, stop)


def read_access():
    stimulus = Stimulus()
    plan = [(True, 5, 0xFFFF), (True, 10, 0x0000), (False, 5, 0xFFFF), (False, 10, 0x0000)]
    for number, (write, row, word) in enumerate(plan):
        stimulus.access(number, write, row, word)
    stop = stimulus.accesses[-1][0] + ACCESS_CYCLES + 2
    body = reset_and_macro(stop) + [""] + stimulus.sources()
    body.append(".save v(xmacro.wl5) v(xmacro.wl10) " + " ".join(f"v(q{bit})" for bit in range(BITS)))
    body.append(".csparam lrange={rng>0.5?1:0}")
    body.append(".save v(clk) v(ready) " + " ".join(f"v(xmacro.{line})" for line in SEQUENCER_LINES)
                + f" v(xmacro.d_q0) v(xmacro.d_q{BITS - 1})")
    body.append(".save " + " ".join(f"v(xmacro.bl{bit}) v(xmacro.blb{bit})" for bit in range(BITS)))
    control = ["run", "let access = 0", "let half = supply/2"]
    for (sample, write, row, word), direction in ((stimulus.accesses[2], "rise"), (stimulus.accesses[3], "fall")):
        start = edge(sample) - 0.5
        for bit in range(BITS):
            name = f"t{row}_{bit}"
            control.append(at("t", start))
            control.append(f"meas tran {name} trig v(xmacro.wl{row}) val=$&half rise=1 td=$&t"
                           f" targ v(q{bit}) val=$&half {direction}=1 td=$&t")
            control += [f"if {name} > access", f"  let access = {name}", "end"]
    control += ["let access_ns = access*1e9", "echo \"access = $&access_ns\""]
    control += sequencer_edges(stimulus.accesses)
    control += read_windows(stimulus.accesses[2:])
    title = "* ENABIS read access: write rows 5 and 10, read both, wordline rise to latched Q (typed out by scripts/make_benches.py)"
    return deck(title, body, control, stop)


# The sequencer's control lines as the macro names them, and each line's edges in an access: the
# edge (counted from e0) and the direction, in a write, an N read and an L read (the phase table).
SEQUENCER_LINES = ["wle", "pch_n", "pre", "boost", "wde", "sae"]
PHASE_TABLE = {
    "write": [("ready", 0, "fall"), ("pch_n", 0, "rise"), ("wde", 0, "rise"), ("pre", 1, "rise"),
              ("boost", 1, "rise"), ("wle", 2, "rise"), ("wde", 4, "fall"), ("pch_n", 4, "fall"),
              ("pre", 4, "fall"), ("boost", 4, "fall"), ("wle", 5, "fall"), ("ready", 5, "rise")],
    "read_n": [("ready", 0, "fall"), ("wle", 2, "rise"), ("pch_n", 2, "rise"), ("sae", 3, "rise"),
               ("wle", 4, "fall"), ("sae", 5, "fall"), ("pch_n", 5, "fall"), ("ready", 5, "rise")],
    "read_l": [("ready", 0, "fall"), ("wle", 1, "rise"), ("pch_n", 1, "rise"), ("sae", 2, "rise"),
               ("wle", 3, "fall"), ("sae", 4, "fall"), ("pch_n", 5, "fall"), ("ready", 5, "rise")],
}


def line_node(line):
    return "ready" if line == "ready" else f"xmacro.{line}"


def sequencer_edges(accesses):
    """Control lines that time every edge of the phase table from its CLK edge, both ranges.

    Each line must cross half of VDD after its clock edge and before the next one. Every edge is
    echoed on a line of its own; the figures are the latest edge and its share of the period.
    """
    lines = ["let edge_latest = 0"]
    data = 0
    for sample, write, row, word in accesses:
        for mode in (["write"] if write else ["read_n", "read_l"]):
            guard = "" if write else ("lrange < 0.5" if mode == "read_n" else "lrange > 0.5")
            edges = list(PHASE_TABLE[mode])
            if write:
                # the nearest and the farthest data bit, where the write changes them
                for bit in (0, BITS - 1):
                    if (word >> bit) & 1 != (data >> bit) & 1:
                        edges.append((f"d_q{bit}", 0, "rise" if (word >> bit) & 1 else "fall"))
                data = word
            body = []
            for line, offset, direction in edges:
                before = "edge_before > half" if direction == "rise" else "edge_before < half"
                body += [
                    at("t", edge(sample + offset) - 0.25),
                    "let clk_up = -1", "let line_at = -1", "let edge_before = -100",
                    "meas tran clk_up when v(clk)=$&half rise=1 td=$&t > /dev/null",
                    f"meas tran line_at when v({line_node(line)})=$&half {direction}=1 td=$&t > /dev/null",
                    f"meas tran edge_before find v({line_node(line)}) at=$&clk_up > /dev/null",
                    f"if clk_up < t | line_at < clk_up | {before} | edge_before < -50",
                    f"  echo \"read_access: {line} did not {direction} after e{offset} of the {mode} of row {row}\"",
                    "  quit 1",
                    "end",
                    "let edge_delay = (line_at - clk_up)*1e9",
                    f"echo \"edge {mode} row {row} {line} {direction} e{offset}: $&edge_delay ns\"",
                    "if edge_delay > edge_latest", "  let edge_latest = edge_delay", "end",
                ]
            if guard:
                lines += [f"if {guard}"] + ["  " + line for line in body] + ["end"]
            else:
                lines += body
    lines += ["let edge_share = edge_latest/(period*1e9)",
              "echo \"edge_latest = $&edge_latest\"", "echo \"edge_share = $&edge_share\""]
    return lines


def read_windows(reads):
    """Control lines that time the wordline's lead on SAE and the smallest bitline split at SAE.

    Row 5 holds 1s (BL above BLB), row 10 holds 0s.
    """
    lines = ["let wordline_lead = 1000", "let split_min = 1000"]
    for sample, _, row, word in reads:
        sign = "" if word else "-"
        lines += [
            at("t", edge(sample) - 0.5),
            "let wl_up = -1", "let sae_up = -1",
            f"meas tran wl_up when v(xmacro.wl{row})=$&half rise=1 td=$&t > /dev/null",
            "meas tran sae_up when v(xmacro.sae)=$&half rise=1 td=$&t > /dev/null",
            "if wl_up < t | sae_up < t",
            f"  echo \"read_access: no wordline or SAE edge in the read of row {row}\"",
            "  quit 1",
            "end",
            "let lead = (sae_up - wl_up)*1e9",
            f"echo \"edge read row {row} wordline ahead of SAE: $&lead ns\"",
            "if lead < wordline_lead", "  let wordline_lead = lead", "end",
        ]
        for bit in range(BITS):
            lines += [
                "let bl_level = -1", "let blb_level = -1",
                f"meas tran bl_level find v(xmacro.bl{bit}) at=$&sae_up > /dev/null",
                f"meas tran blb_level find v(xmacro.blb{bit}) at=$&sae_up > /dev/null",
                "if bl_level < -0.5 | blb_level < -0.5",
                f"  echo \"read_access: no bitline level of column {bit} in the read of row {row}\"",
                "  quit 1",
                "end",
                f"let split = {sign}(bl_level - blb_level)*1000",
                "if split < split_min", "  let split_min = split", "end",
            ]
    lines += ["echo \"wordline_lead = $&wordline_lead\"", "echo \"split_min = $&split_min\""]
    return lines


def energy():
    stimulus = Stimulus()
    stimulus.access(2, True, 7, 0xA5C3)
    sample = stimulus.accesses[0][0]
    stop = sample + ACCESS_CYCLES + 3
    body = reset_and_macro(stop) + [""] + stimulus.sources()
    body.append(".save i(vdd) i(v.xmacro.vmeter_seq)")
    start, end = edge(sample) - 0.5, edge(sample + ACCESS_CYCLES + 1) - 0.5
    control = [
        "run",
        at("t1", start), at("t2", end),
        "meas tran q_total integ i(vdd) from=$&t1 to=$&t2",
        "meas tran q_seq integ i(v.xmacro.vmeter_seq) from=$&t1 to=$&t2",
        "let write_energy = -q_total*supply*1e12",
        "let sequencer_energy = q_seq*supply*1e12",
        "let array_energy = write_energy - sequencer_energy",
        "echo \"write_energy = $&write_energy\"",
        "echo \"array_energy = $&array_energy\"",
        "echo \"sequencer_energy = $&sequencer_energy\"",
    ]
    title = "* ENABIS write energy: one 16-bit write and its precharge after idle (typed out by scripts/make_benches.py)"
    # the macro's copy with a meter on the sequencer's supply, so the product netlist carries none
    return deck(title, body, control, stop, macro="build/macro/enabis_macro_metered.spice")


def leakage():
    stimulus = Stimulus()
    stimulus.access(0, True, 0, checkerboard(0))
    stimulus.access(1, True, ROWS - 1, checkerboard(ROWS - 1))
    last = stimulus.accesses[-1][0]
    idle = last + ACCESS_CYCLES + 2
    stop = idle + 40
    body = reset_and_macro(stop)
    points = ["0 0"]
    for n in range(idle):
        points += [f"{{{n + 0.5:g}*tclk}} 0", f"{{{n + 0.5:g}*tclk+tedge}} {{vsup}}",
                   f"{{{n + 1:g}*tclk}} {{vsup}}", f"{{{n + 1:g}*tclk+tedge}} 0"]
    body[0] = body[0].replace(
        "VCLK clk_src 0 pulse(0 {vsup} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})",
        "* the clock stops low after the last write\nVCLK clk_src 0 pwl(" + " ".join(points) + ")")
    body += [""] + stimulus.sources()
    body.append(".save i(vdd)")
    control = [
        "run",
        at("t1", stop - 15), at("t2", stop),
        "meas tran i_idle avg i(vdd) from=$&t1 to=$&t2",
        "let leakage_per_bit = -i_idle/256*1e9",
        "echo \"leakage_per_bit = $&leakage_per_bit\"",
    ]
    title = "* ENABIS standby leakage: idle macro after two writes, clock stopped (typed out by scripts/make_benches.py)"
    return deck(title, body, control, stop)


SPLIT_LOW_MV = 3.0
SPLIT_HIGH_MV = 300.0
SEQUENCER = "build/macro/enabis_sequencer.spice"


def target_splits():
    """Bitline splits at SAE, one a column, spread geometrically over the latch's range."""
    ratio = (SPLIT_HIGH_MV / SPLIT_LOW_MV) ** (1.0 / (BITS - 1))
    return [SPLIT_LOW_MV * ratio ** bit for bit in range(BITS)]


def current_pulse(name, node, start, stop, split_mv):
    """A cell stand-in pulling node from clock edge start to clock edge stop (in periods, L one edge earlier)."""
    amps = f"{split_mv / 1000:.6g}*c_bitline/tclk"
    on, off = f"({edge(start):g}-early)*tclk", f"({edge(stop):g}-early)*tclk"
    return (f"{name} {node} vss pwl(0 0 {{{on}}} 0 {{{on}+tedge}} {{{amps}}} {{{off}}} {{{amps}}}"
            f" {{{off}+tedge}} 0)")


def periphery():
    """Sequencer, decoder and 16 column slices without the array, reading rows 5 and 10."""
    cells = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")
    blocks = {block: make_macro.read_ports(cells, block) for block in make_macro.BLOCK_PORTS}
    stimulus = Stimulus()
    reads = [(5, "rise"), (10, "fall")]
    for number, (row, direction) in enumerate(reads):
        stimulus.access(number, False, row)
    stop = stimulus.accesses[-1][0] + ACCESS_CYCLES + 1

    address, data = [f"a{bit}" for bit in range(4)], [f"d{bit}" for bit in range(BITS)]
    address_q, data_q = [f"a_q{bit}" for bit in range(4)], [f"d_q{bit}" for bit in range(BITS)]
    # an L read is the N read one edge earlier
    body = [HEADER, ".param early={rng>0.5?1:0}", ".csparam lrange={early}", ""]
    release = RESET_EDGES + 0.75
    body += [f"VRST rst_src 0 pwl(0 0 {{{release:g}*tclk}} 0 {{{release:g}*tclk+tedge}} {{vsup}})",
             "RRST rst_src rst_n {rsrc}", "", "* sequencer and row decoder",
             "Xsequencer clk rst_n ce we rng " + " ".join(address + data) + " ready "
             + " ".join(address_q + data_q) + " wle pch_n pre boost rng_q wde sae vdd vss enabis_sequencer",
             make_macro.instance("decoder", "enabis_decoder", blocks["enabis_decoder"],
                                 dict(zip([name.upper() for name in address], address_q), WLE="wle", VDD="vdd",
                                      VSS="vss", **{f"WL{row}": f"wl{row}" for row in range(ROWS)})),
             "XLOADR ready vss vss vdd vdd readyb sky130_fd_sc_hd__inv_2", "",
             "* control-line and data wire estimates of the macro"]
    for line in make_macro.COLUMN_LINES:
        body.append(make_macro.capacitor(line, line, make_macro.ACROSS_COLUMNS_UM))
    body.append(make_macro.capacitor("rst_n", "rst_n", make_macro.ACROSS_COLUMNS_UM))
    body.append(make_macro.capacitor("wle", "wle", make_macro.DECODER_RUN_UM))
    for bit in range(4):
        body.append(make_macro.capacitor(f"a_q{bit}", f"a_q{bit}", make_macro.DECODER_RUN_UM))
    for bit in range(BITS):
        body.append(make_macro.capacitor(f"d_q{bit}", f"d_q{bit}",
                                         make_macro.DATA_STUB_UM + (bit + 0.5) * make_macro.COLUMN_PITCH_UM))

    # the array as loads: 16 access gates and their wire on each wordline, the column on each bitline
    body += ["", "* each wordline carries 16 columns' share, each bitline one column's"]
    body += [f"CWL{row} wl{row} vss {{16*c_wordline}}" for row in range(ROWS)]

    splits = target_splits()
    for bit in range(BITS):
        nets = {"BL": f"bl{bit}", "BLB": f"blb{bit}", "PCH_N": "pch_n", "WDE": "wde", "D": f"d_q{bit}",
                "SAE": "sae", "RST_N": "rst_n", "Q": f"q{bit}", "VDD": "vdd", "VSS": "vss"}
        body += ["", f"* column {bit}"]
        for name, block in (("precharge", "enabis_precharge"), ("write_driver", "enabis_write_driver"),
                            ("sense_amp", "enabis_sense_amp")):
            body.append(make_macro.instance(f"{name}{bit}", block, blocks[block], nets))
        body.append(f"CBL{bit} bl{bit} vss {{c_column_bl}}")
        body.append(f"CBLB{bit} blb{bit} vss {{c_column_blb}}")
        body.append(f"XLOAD{bit} q{bit} vss vss vdd vdd qb{bit} sky130_fd_sc_hd__inv_2")
        body.append(f"CQ{bit} q{bit} vss 5f")

    # A cell reading 1 pulls BLB (BL above BLB sets Q), one reading 0 pulls BL. Each source runs from
    # the edge that releases the precharge (e2 in N, e1 in L) to the one that drops SAE (e5, e4).
    body += ["", f"* cell stand-ins, splits of {SPLIT_LOW_MV:g} to {SPLIT_HIGH_MV:g} mV at SAE"]
    for (sample, _, row, _), (_, direction) in zip(stimulus.accesses, reads):
        pulled = "blb" if direction == "rise" else "bl"
        for bit in range(BITS):
            body.append(current_pulse(f"ICELL{row}_{bit}", f"{pulled}{bit}", sample + 2, sample + 5, splits[bit]))

    body += [""] + stimulus.sources()
    body.append(".save v(clk) v(wle) v(wl5) v(wl10) v(pch_n) v(sae) "
                + " ".join(f"v(bl{bit}) v(blb{bit}) v(q{bit})" for bit in range(BITS)))

    control = ["run", "let half = supply/2", "echo \"supply = $&supply\""]
    for (sample, _, row, _), (_, direction) in zip(stimulus.accesses, reads):
        control += periphery_edges(row, sample)
        control += periphery_latches(row, sample, direction)
    title = ("* ENABIS model blocks: periphery reads of rows 5 and 10 with current-source cells"
             " (typed out by scripts/make_benches.py)")
    return deck(title, body, control, stop, macro=SEQUENCER)


def periphery_edges(row, sample):
    """Control lines that time WL, PCH_N and SAE from their CLK edges and check each edge's phase.

    The sequencer's own output (WLE for the wordline) must rise in the phase after its edge. The
    wordline follows WLE through the decoder and may cross after the next edge.
    """
    lines = []
    for figure, output, node, offset in (("t_wl", "wle", f"wl{row}", 2), ("t_pch", "pch_n", "pch_n", 2),
                                         ("t_sae", "sae", "sae", 3)):
        name = f"{figure}_r{row}"
        lines += [
            f"let t = ({edge(sample + offset) - 0.25:g}-lrange)*period",
            "let clk_up = -1", "let output_up = -1", "let line_up = -1", "let line_before = -100",
            "meas tran clk_up when v(clk)=$&half rise=1 td=$&t > /dev/null",
            f"meas tran output_up when v({output})=$&half rise=1 td=$&t > /dev/null",
            f"meas tran line_up when v({node})=$&half rise=1 td=$&t > /dev/null",
            f"meas tran line_before find v({node}) at=$&clk_up > /dev/null",
            "if clk_up < t | output_up < clk_up | output_up > clk_up + period | line_up < output_up"
            " | line_up > clk_up + 2*period | line_before > half | line_before < -50",
            f"  echo \"periphery: {node} did not follow the edge of its phase in the read of row {row}\"",
            "  quit 1",
            "end",
            f"let {name} = (line_up - clk_up)*1e9",
            f"echo \"{name} = $&{name}\"",
        ]
        if figure == "t_sae":
            lines.append("let sae_up = line_up")
    return lines


def periphery_latches(row, sample, direction):
    """Control lines that print each column's split at SAE and its latch time, or that it did not resolve."""
    end = (edge(sample + ACCESS_CYCLES) - 0.25)
    rising = direction == "rise"
    lines = [f"let t_end = {end:g}*period"]
    for bit in range(BITS):
        before_wrong = "q_before < half" if rising else "q_before > half"
        after_right = "q_after > half" if rising else "q_after < half"
        lines += [
            "let bl_level = -1", "let blb_level = -1", "let q_before = -1", "let q_after = -1",
            f"meas tran bl_level find v(bl{bit}) at=$&sae_up > /dev/null",
            f"meas tran blb_level find v(blb{bit}) at=$&sae_up > /dev/null",
            f"meas tran q_before find v(q{bit}) at=$&sae_up > /dev/null",
            f"meas tran q_after find v(q{bit}) at=$&t_end > /dev/null",
            "if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5",
            f"  echo \"periphery: no level of column {bit} in the read of row {row}\"",
            "  quit 1",
            "end",
            "let split = (bl_level - blb_level)*1000",
            f"echo \"split_r{row}_c{bit} = $&split\"",
            "let resolved = 0",
            f"if {before_wrong} & {after_right}",
            "  let resolved = 1",
            "end",
            f"echo \"resolved_r{row}_c{bit} = $&resolved\"",
            "if resolved > 0.5",
            "  let q_cross = -1",
            f"  meas tran q_cross when v(q{bit})=$&half {direction}=1 td=$&sae_up > /dev/null",
            "  if q_cross < sae_up",
            f"    echo \"periphery: no Q edge of column {bit} in the read of row {row}\"",
            "    quit 1",
            "  end",
            "  let latch = (q_cross - sae_up)*1e9",
            f"  echo \"latch_r{row}_c{bit} = $&latch\"",
            "end",
        ]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches")
    args = parser.parse_args()
    for name, build in (("pattern", pattern), ("read_access", read_access), ("energy", energy), ("leakage", leakage)):
        with open(os.path.join(args.out, name + ".sp"), "w") as handle:
            handle.write(build())
    os.makedirs(os.path.join(args.out, "model"), exist_ok=True)
    with open(os.path.join(args.out, "model", "periphery.sp"), "w") as handle:
        handle.write(periphery())


if __name__ == "__main__":
    main()

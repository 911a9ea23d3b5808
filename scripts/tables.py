#!/usr/bin/env python3
"""gm/ID and inverter delay tables of the SKY130 core devices, from ngspice sweeps."""
import argparse
import csv
import os
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.30, 0.50, 1.00]),
    "pfet_01v8": ("p", [0.15, 0.30, 0.50, 1.00]),
    "nfet_01v8_lvt": ("n", [0.15, 0.30, 0.50, 1.00]),
    "pfet_01v8_lvt": ("p", [0.35, 0.50, 1.00]),
}

# corner name, process, temperature, supply
CORNERS = [("tt", "tt", 27, 1.80), ("ss", "ss", 0, 1.62), ("ssl", "ss", 0, 1.30),
           ("sf", "sf", 0, 1.62), ("ff", "ff", 85, 1.98)]

WIDTH = 1.0
VGS_STEP = 0.025
LOADS_FF = [5, 10, 20, 50, 100, 200]
DRIVER_WN = [0.42, 0.84, 1.68, 3.36]


def model_header(process, temp):
    rescap = "res_typical__cap_typical" if process == "tt" else "res_high__cap_high"
    fet = process
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{fet}.spice",
        f".include {COMBINED}/continuous/parameters_res_{'nom' if process == 'tt' else 'high'}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{'nom' if process == 'tt' else 'high'}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{fet}.spice",
        f".include {COMBINED}/corners/{fet}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
    ]
    return lines


def junction(w):
    return f"ad={0.29 * w:.4f} as={0.29 * w:.4f} pd={2 * (w + 0.29):.4f} ps={2 * (w + 0.29):.4f}"


def gmid_deck(device, polarity, lengths, process, temp, vdd, out):
    # Each length is a separate device biased at |VDS| = VDD/2, swept in |VGS|.
    lines = ["* gm/ID sweep"] + model_header(process, temp)
    lines.append(f"vg g 0 0")
    lines.append(f"vd d 0 {vdd / 2 if polarity == 'n' else -vdd / 2}")
    for i, length in enumerate(lengths):
        lines.append(f"xm{i} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junction(WIDTH)} nf=1")
    sign = 1 if polarity == "n" else -1
    stop = sign * vdd
    lines += [".control", "set num_threads=1", f"dc vg 0 {stop} {sign * VGS_STEP}"]
    vectors = ["v(g)"]
    for i in range(len(lengths)):
        inner = f"m.xm{i}.msky130_fd_pr__{device}"
        vectors += [f"@{inner}[id]", f"@{inner}[gm]", f"@{inner}[gds]", f"@{inner}[cgg]"]
    lines.insert(-3, ".save " + " ".join(vectors))
    lines += [f"wrdata {out} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(process, temp, vdd, out):
    # Inverters of nfet_01v8 (wn) and pfet_01v8 (2 wn) at minimum length, each with its own load.
    lines = ["* inverter delay table"] + model_header(process, temp)
    lines.append(f"vdd vdd 0 {vdd}")
    lines.append(f"vin in0 0 pulse(0 {vdd} 1n 100p 100p 4n 8n)")
    lines.append("rin in0 in 100")
    measures = []
    index = 0
    for wn in DRIVER_WN:
        for load in LOADS_FF:
            wp = 2 * wn
            lines.append(f"xn{index} y{index} in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junction(wn)} nf=1")
            lines.append(f"xp{index} y{index} in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {junction(wp)} nf=1")
            lines.append(f"cl{index} y{index} 0 {load}f")
            half = vdd / 2
            measures.append(f"meas tran hl{index} trig v(in) val={half} rise=1 targ v(y{index}) val={half} fall=1")
            measures.append(f"meas tran lh{index} trig v(in) val={half} fall=1 targ v(y{index}) val={half} rise=1")
            index += 1
    lines += [".tran 5p 9n", ".control", "set num_threads=1", "run"] + measures
    prints = " ".join(f"hl{i} lh{i}" for i in range(index))
    lines += [f"print {prints} > {out}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "error" in log.lower().replace("errors: 0", ""):
        sys.exit(f"tables: ngspice failed on {path}, see {name}.log")


def read_gmid(path, device, polarity, lengths, corner, vdd):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            values = [float(x) for x in fields]
            # wrdata writes a scale column before every vector
            data = values[1::2]
            vgs = abs(data[0])
            for i, length in enumerate(lengths):
                drain, gm, gds, cgg = data[1 + 4 * i: 5 + 4 * i]
                current = abs(drain)
                if current <= 0:
                    continue
                rows.append({
                    "device": device, "corner": corner, "vdd": vdd, "l_um": length,
                    "w_um": WIDTH, "vgs": round(vgs, 4), "vds": round(vdd / 2, 4),
                    "id_a": current, "gm_s": gm, "gds_s": gds, "cgg_f": cgg,
                    "gm_id": gm / current, "id_w": current / WIDTH,
                    "ft_hz": gm / (2 * 3.141592653589793 * cgg) if cgg > 0 else 0.0,
                })
    if not rows:
        sys.exit(f"tables: no data in {path}")
    return rows


def read_delay(path, corner, vdd):
    values = {}
    with open(path) as handle:
        for line in handle:
            parts = line.replace("=", " ").split()
            if len(parts) == 2 and parts[0][:2] in ("hl", "lh"):
                values[parts[0]] = float(parts[1])
    rows = []
    index = 0
    for wn in DRIVER_WN:
        for load in LOADS_FF:
            try:
                fall, rise = values[f"hl{index}"], values[f"lh{index}"]
            except KeyError:
                sys.exit(f"tables: delay {index} missing in {path}")
            rows.append({"corner": corner, "vdd": vdd, "wn_um": wn, "wp_um": 2 * wn,
                         "load_ff": load, "tphl_ps": fall * 1e12, "tplh_ps": rise * 1e12})
            index += 1
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    work = os.path.join(args.out, "runs")
    os.makedirs(work, exist_ok=True)

    for device, (polarity, lengths) in DEVICES.items():
        rows = []
        for corner, process, temp, vdd in CORNERS:
            name = f"gmid_{device}_{corner}"
            run(gmid_deck(device, polarity, lengths, process, temp, vdd, name + ".txt"), work, name)
            rows += read_gmid(os.path.join(work, name + ".txt"), device, polarity, lengths, corner, vdd)
        write_csv(os.path.join(args.out, f"gmid_{device}.csv"), rows)

    rows = []
    for corner, process, temp, vdd in CORNERS:
        name = f"delay_{corner}"
        run(delay_deck(process, temp, vdd, name + ".txt"), work, name)
        rows += read_delay(os.path.join(work, name + ".txt"), corner, vdd)
    write_csv(os.path.join(args.out, "delay_inverter.csv"), rows)
    print(f"tables written to {args.out}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["input_mirror", "wta_cell", "bias_tree", "replica_stack", "comparator"]

# process: (res and cap corner, logic supply)
CORNERS = {
    "tt": ("typical", 1.8),
    "ss": ("high", 1.6),
    "ff": ("low", 1.95),
}


def fail(message):
    print(f"run_bench: {message}", file=sys.stderr)
    sys.exit(2)


def header(corner, vdd, temp, vccd):
    pdk = os.environ.get("PDK_ROOT", "")
    combined = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    if not pdk or not os.path.isdir(combined):
        fail("PDK_ROOT is not set or has no sky130A kit")
    rescap = CORNERS[corner][0]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{corner}.spice",
        f".include {combined}/continuous/parameters_res_{rescap.replace('typical', 'nom')}.spice",
        f".include {combined}/continuous/parameters_cap_{rescap.replace('typical', 'nom')}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{name}.spice")
    lines += [
        f".include {combined}/corners/{corner}.spice",
        f".include {combined}/corners/{corner}/specialized_cells.spice",
        f".include {combined}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {combined}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ]
    for cell in CELLS:
        path = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
        if not os.path.isfile(path):
            fail(f"{path} is missing; run make netlists")
        lines.append(f".include {path}")
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param vccd={vccd}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--temp", default="27")
    args = parser.parse_args()

    if args.corner not in CORNERS:
        fail(f"unknown corner '{args.corner}' (tt, ss or ff)")
    try:
        vdd, temp = float(args.vdd), float(args.temp)
    except ValueError:
        fail("VDD and TEMP must be numbers")
    if not 1.4 <= vdd <= 1.98:
        fail(f"VDD {vdd} V is outside 1.4 to 1.98 V")
    if not -40 <= temp <= 125:
        fail(f"TEMP {temp} C is outside -40 to 125 C")
    deck = os.path.join(ROOT, "benches", f"{args.bench}.sp")
    if not os.path.isfile(deck):
        fail(f"no testbench {args.bench}")

    folder = os.path.join(ROOT, "build", "sim", f"{args.bench}_{args.corner}_{vdd:g}V_{temp:g}C")
    os.makedirs(folder, exist_ok=True)
    with open(deck) as handle:
        title, *body = handle.read().splitlines()
    body = [line.replace("$ROOT", ROOT) for line in body]
    vccd = CORNERS[args.corner][1]
    text = "\n".join([title] + header(args.corner, vdd, temp, vccd) + body) + "\n"
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)

    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        errors = [line for line in log if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        fail(f"ngspice failed, see {folder}/run.log")
    print(f"{args.bench} at {args.corner}, {vdd:g} V, {temp:g} C, schematic; run in {folder}")
    measure = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), args.bench, folder])
    return measure.returncode


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Offset from a linear gradient across the drawn core (outside CI).

The core is written out unit by unit from layout/core.py's placement, each
MOS unit with its threshold moved in proportion to its drawn position, and
the offset bench runs on the whole circuit at tt. A control case puts the P
groups on one side of the centre and the N groups on the other.
"""
import importlib.util
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/gradient")
THRESHOLD_MV = 1.0        # across the cell's width, or its height for the y case
RESISTOR_PCT = 1.0        # the pieces' sheet resistance across the cell's width
CASES = {                  # threshold slope x, y (mV/um), resistor slope x (1/um), sides apart
    "none": (0, 0, 0, False),
    "threshold_x": (1, 0, 0, False),
    "threshold_y": (0, 1, 0, False),
    "resistor_x": (0, 0, 1, False),
    "threshold_x_sides_apart": (1, 0, 0, True),
    "resistor_x_sides_apart": (0, 0, 1, True),
}


def load_core():
    spec = importlib.util.spec_from_file_location("core", os.path.join(ROOT, "layout/core.py"))
    core = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(core)
    return core


def netlist(core, placement, width, height, case):
    threshold_x, threshold_y, resistor_x, apart = CASES[case]
    lines = [".subckt tanlix_core INP INN SUMP SUMN AP AN UP UN CR SHP SHN RGP RGN LOADP LOADN ERRP ERRN VSSA"]
    seen = {}
    for index, (group, centre) in enumerate(placement):
        x, y = centre.x, centre.y - height / 2
        if apart:
            x = -abs(x) if group.endswith("P") else abs(x)
        name = f"{group}{index}"
        if group in core.FINGERS:
            kind, w, l = core.FINGERS[group]
            drain, gate, source = (core.net_of(track) for track in core.MOS[group])
            body = source if kind == "pfet" else "VSSA"
            shift = (threshold_x * THRESHOLD_MV / width * x + threshold_y * THRESHOLD_MV / height * y) / 1000
            # a higher threshold is a lower nfet gate, or a higher pfet gate
            sign = -1 if kind == "nfet" else 1
            lines.append(f"V{name} G{name} {gate} {sign * shift:.6e}")
            area, perimeter = 0.29 * w, 2 * (0.29 + w)
            lines.append(f"X{name} {drain} G{name} {source} {body} sky130_fd_pr__{kind}_g5v0d10v5 w={2 * w} l={l} "
                         f"ad={area:.4g} as={2 * area:.4g} pd={perimeter:.4g} ps={2 * perimeter:.4g}")
        else:
            high, low = core.HEADS[group][seen.get(group, 0)]
            seen[group] = seen.get(group, 0) + 1
            length = core.PIECE_LENGTH * (1 + resistor_x * RESISTOR_PCT / 100 / width * x)
            lines.append(f"X{name} {core.net_of(high)} {core.net_of(low)} VSSA sky130_fd_pr__res_high_po "
                         f"w=2.85 l={length:.5f}")
    lines.append(".ends tanlix_core")
    return "\n".join(lines) + "\n"


def configuration(folder):
    text = open(os.path.join(ROOT, "signoff/tanlix.toml")).read()
    text = re.sub(r"\[\[cell\]\]\nname = \"tanlix_core\"\nlayout = .*\n", "", text)
    if "layout =" in text:
        sys.exit("signoff/tanlix.toml names a layout that this run cannot take out")
    text = text.replace('schematic = "spice/{cell}.sp"', f'schematic = "{os.path.relpath(folder, ROOT)}/{{cell}}.sp"')
    text = re.sub(r"\n\[\[fault\]\].*", "\n", text, flags=re.S)
    return text


def main():
    core = load_core()
    layout = db.Layout()
    layout.dbu = 0.001
    cell, placement = core.draw_core(layout)
    box = cell.dbbox()
    width, height = box.width(), box.height()
    shift = box.center()
    placement = [(group, centre - shift) for group, centre in placement]
    print(f"cell {width:.1f} um by {height:.1f} um")

    results = {}
    for case in CASES:
        folder = os.path.join(OUT, case)
        os.makedirs(folder, exist_ok=True)
        for name in os.listdir(os.path.join(ROOT, "spice")):
            shutil.copy(os.path.join(ROOT, "spice", name), folder)
        with open(os.path.join(folder, "tanlix_core.sp"), "w") as handle:
            handle.write(netlist(core, placement, width, height, case))
        config = os.path.join(folder, "gradient.toml")
        with open(config, "w") as handle:
            handle.write(configuration(folder))
        result = subprocess.run(["signoff", "sim", os.path.relpath(config, ROOT), "offset", "--corner", "tt",
                                 "--at", "gain=2,16", "--samples", "0", "-j", "2", "--out",
                                 os.path.relpath(os.path.join(folder, "sim"), ROOT)],
                                cwd=ROOT, capture_output=True, text=True, timeout=1800)
        figures = re.findall(r"^offset tt gain=(\S+): .*?vos_mv=(\S+?)(?:,|$)", result.stdout, re.M)
        if result.returncode != 0 or len(figures) != 2:
            sys.exit(f"{case}: the offset bench failed\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
        results[case] = {float(gain): float(value) for gain, value in figures}
        print(f"{case}: " + ", ".join(f"gain {gain:g} vos_mv = {value:.3g}" for gain, value in results[case].items()))

    for case, figures in results.items():
        if case != "none":
            print(f"{case}_vos_change_mv = " + ", ".join(
                f"{figures[gain] - results['none'][gain]:.3g}" for gain in sorted(figures)))


if __name__ == "__main__":
    main()

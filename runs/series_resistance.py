#!/usr/bin/env python3
"""Wiring in series with R in the drawn core, from Magic's resistance extraction.

A differential current enters at the P shunt's source contacts and leaves at
the N shunt's. The voltage between the level shifters' gates on the two sides
is what the local loops hold equal to the input, so its excess over the four
pieces alone is the wiring in series with R.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build/extracted/tanlix_core.spice")
MODELS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
CURRENT = 100e-6
PIECE = "sky130_fd_pr__res_high_po_2p85"


def net(node):
    return node.split("__")[0].lower()


def read_netlist(path):
    wires, pieces, nfets, pfets = [], [], [], []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].startswith("R"):
            wires.append(line.strip())
        elif PIECE in words and {net(node) for node in words[1:3]} != {"vssa"}:
            pieces.append(line.strip())
        elif "sky130_fd_pr__nfet_g5v0d10v5" in words:
            nfets.append(words[1:5])
        elif "sky130_fd_pr__pfet_g5v0d10v5" in words:
            pfets.append(words[1:5])
    return wires, pieces, nfets, pfets


def contacts(nfets, pfets, side):
    gate_net = "errp" if side == "p" else "errn"
    node_net = "sp" if side == "p" else "sn"
    force = sorted({node for drain, gate, source, _ in nfets if net(gate) == gate_net
                    for node in (drain, source) if net(node) == node_net})
    sense = sorted({gate for _, gate, _, _ in pfets if net(gate) == node_net})
    return force, sense


def simulate(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or not figures:
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


def main():
    if not os.path.exists(NETLIST):
        sys.exit(f"missing {NETLIST}: run signoff extract runs/core_rc.toml tanlix_core first")
    wires, pieces, nfets, pfets = read_netlist(NETLIST)
    force_p, sense_p = contacts(nfets, pfets, "p")
    force_n, sense_n = contacts(nfets, pfets, "n")
    if not (force_p and sense_p and force_n and sense_n and len(pieces) == 8):
        sys.exit("could not find the shunt sources, the shifter gates or the eight pieces")

    # the network alone, MOS devices left out; every node needs a DC path to ground
    lines = ["Series wiring of R", f".lib {MODELS} tt", ".option num_threads=1"]
    lines += wires + pieces
    nodes = {word for line in wires + pieces for word in line.split()[1:3]}
    nodes |= {word for line in pieces for word in line.split()[3:4]}
    lines += [f"RG{index} {node} 0 1e12" for index, node in enumerate(sorted(nodes))]
    lines += [f"IP{index} 0 {node} {CURRENT / len(force_p)}" for index, node in enumerate(force_p)]
    lines += [f"IN{index} {node} 0 {CURRENT / len(force_n)}" for index, node in enumerate(force_n)]

    # the same four pieces with nothing between them
    lines += [f"XA1 a0 a1 0 {PIECE} l=25.65", f"XA2 a1 a2 0 {PIECE} l=25.65",
              f"XA3 a2 a3 0 {PIECE} l=25.65", f"XA4 a3 a4 0 {PIECE} l=25.65",
              f"IA 0 a0 {CURRENT}", "RA4 a4 0 1e-3"]
    lines += [".control", "op",
              f"echo sense_v = $&v({sense_p[0]})", f"echo sense_n_v = $&v({sense_n[0]})",
              f"echo force_v = $&v({force_p[0]})", f"echo force_n_v = $&v({force_n[0]})",
              "echo pieces_v = $&v(a0)", ".endc", ".end"]
    figures = simulate("\n".join(lines) + "\n")

    sensed = (figures["sense_v"] - figures["sense_n_v"]) / CURRENT
    forced = (figures["force_v"] - figures["force_n_v"]) / CURRENT
    alone = figures["pieces_v"] / CURRENT
    series = (sensed - alone) / 2
    print(f"pieces_alone_ohm = {alone:.2f}")
    print(f"sensed_ohm = {sensed:.2f}")
    print(f"forced_ohm = {forced:.2f}")
    print(f"series_wiring_per_side_ohm = {series:.3f}")
    print(f"series_wiring_gain_pct = {100 * (sensed - alone) / alone:.4f}")
    print(f"kelvin_kept_out_ohm = {(forced - sensed) / 2:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "tanlix_ctrl.sv"
DEFAULT_MODEL = ROOT / "model" / "tanlix_model.sv"
TOPS = {
    "tanlix_ctrl_tb": ["failures"],
    "tanlix_ctrl_reset_tb": ["failures", "unknown_outputs"],
}
TIMEOUT_S = 600


def read_count(text, name):
    """The one count printed as 'name = N'; anything else is an error."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(.*?)\s*$")
    values = [m.group(1) for m in map(pattern.match, text.splitlines()) if m]
    if not values:
        raise ValueError(f"no '{name} =' line")
    if len(values) > 1:
        raise ValueError(f"{len(values)} '{name} =' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(top, model, out):
    sources = [RTL, model, BENCH / "tap_monitor.sv", BENCH / "trim_monitor.sv", BENCH / f"{top}.sv"]
    image = out / f"{top}.vvp"
    log = out / f"{top}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed on {top}:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=TIMEOUT_S, cwd=out)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed on {top} (exit {run.returncode}), see {log}")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{top}: {line}", file=sys.stderr)
    return run.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, default=Path(os.environ.get("MODEL", DEFAULT_MODEL)))
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()
    if not args.model.is_file():
        print(f"model not found: {args.model}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)

    totals = {"failures": 0, "unknown_outputs": 0}
    try:
        for top, names in TOPS.items():
            text = simulate(top, args.model.resolve(), args.out.resolve())
            for name in names:
                totals[name] += read_count(text, name)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

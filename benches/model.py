#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from records import noise_figures  # noqa: E402
from thd import read_wave  # noqa: E402

GAIN = 16
TAPS = (2, 4, 8, 16, 32)
CIRCUIT_GAINS = (16, 32)       # gains at which the model's gain is held to the circuit's
TRIM_ENDS = (31, -32)          # codes at which the model's offset is held to the circuit's
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
MODEL_SOURCES = ("model/tanlix_model.sv", "model/tanlix_model_tb.sv")
NGSPICE_SECONDS = 600
ICARUS_SECONDS = 300

# The model's noise is read over a band well below the closed-loop poles
# (2.5 MHz or more), where its output density is flat.
NOISE_BAND_HZ = (10e3, 500e3)
NOISE_LEAST_BINS = 400         # 1.024 ms records give 502; fewer means a short record

# deck, gain, the figures that it must print, and the suffix they are kept under
DECKS = tuple(
    [("model_circuit.sp", gain, ("circuit_gain",), f"{gain}") for gain in CIRCUIT_GAINS]
    + [("model_core.sp", GAIN, ("core_transfer", "core_r_ohm", "trim_step_mv"), ""),
       ("model_string.sp", GAIN, tuple(f"string_rl{tap}_ohm" for tap in TAPS)
        + tuple(f"string_pole{tap}_hz" for tap in TAPS), ""),
       ("model_ota.sp", GAIN, ("ota_a0", "ota_fu_hz", "ota_beta16"), "")]
    + [("noise.sp", gain, ("vn_nv",), f"_g{gain}") for gain in TAPS]
    + [("offset.sp", GAIN, ("vos_mv",), "")]
)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*error\b", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


class BenchError(Exception):
    pass


# DECKS
def compose(text, header, netlist, gain=GAIN, root=ROOT, trim=None):
    """The deck with the corner's header and cells after its title, and its own includes resolved.
    A trim code goes last, after the default that the bench fixture sets."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError("deck has no title line")
    body = resolve_includes(lines[1:], root)
    if trim is not None:
        end = max((index for index, line in enumerate(body) if line.strip().lower() == ".end"), default=len(body))
        body = body[:end] + [f".param trim={trim}"] + body[end:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param gain={gain}"] + body) + "\n"


def resolve_includes(lines, root):
    """Bench fixtures are copied in, since ngspice looks for their own includes
    in the run folder; other relative includes are made absolute."""
    resolved = []
    for line in lines:
        match = INCLUDE.match(line.strip())
        if not match or os.path.isabs(match.group(1)):
            resolved.append(line)
        elif match.group(1).startswith("benches/"):
            with open(os.path.join(root, match.group(1))) as handle:
                resolved += resolve_includes(handle.read().splitlines(), root)
        else:
            resolved.append(f".include {os.path.join(root, match.group(1))}")
    return resolved


def read_figures(log, names):
    """The named figures of one log, each printed exactly once as a finite number."""
    found = {}
    for line in log.splitlines():
        if ERROR.match(line):
            raise BenchError(f"simulator error: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def simulate(deck, names, folder, header, netlist, gain=GAIN, suffix="", trim=None):
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        text = compose(handle.read(), header, netlist, gain, trim=trim)
    name = os.path.splitext(deck)[0] + (f"_g{gain}" if suffix else "") + (f"_trim{trim}" if trim is not None else "")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                            timeout=NGSPICE_SECONDS)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}")
    try:
        figures = read_figures(log, names)
    except BenchError as error:
        raise BenchError(f"{deck} at gain {gain}: {error}") from None
    return {name + suffix: value for name, value in figures.items()}


# MODEL PARAMETERS
def parameters(figures):
    """The model's parameters from the block figures, checked for sense."""
    beta = figures["ota_beta16"]
    if not 0 < beta < 1:
        raise BenchError(f"feedback share at gain 16 is {beta}, not between 0 and 1")
    values = {
        "transfer": figures["core_transfer"],
        "r_ohm": figures["core_r_ohm"],
        "rb_ohm": figures["string_rl16_ohm"] * beta / (1 - beta),
        "a0": figures["ota_a0"],
        "fu_hz": figures["ota_fu_hz"],
        "offset_mv": figures["vos_mv"],
        "trim_step_mv": figures["trim_step_mv"],
    }
    for tap in TAPS:
        values[f"rl{tap}_ohm"] = figures[f"string_rl{tap}_ohm"]
        values[f"fs{tap}_hz"] = figures[f"string_pole{tap}_hz"]
        values[f"noise{tap}_nv"] = figures[f"vn_nv_g{tap}"]
    for name, value in values.items():
        if name != "offset_mv" and not value > 0:
            raise BenchError(f"parameter {name} is {value}, not positive")
    return values


def plusargs(values):
    return [f"+tanlix_{name}={value:.9g}" for name, value in sorted(values.items())]


# MODEL NOISE
def input_density(times, values, gain, band=NOISE_BAND_HZ, least_bins=NOISE_LEAST_BINS):
    """Input-referred density in nV/rtHz of a zero-input output record, over a band."""
    if not gain > 0:
        raise BenchError(f"gain {gain} is not positive")
    if len(times) < 2 or not times[-1] > times[0]:
        raise BenchError("record spans no time")
    width = 1 / (times[-1] - times[0])
    bins = math.floor(band[1] / width) - math.ceil(band[0] / width) + 1
    if bins < least_bins:
        raise BenchError(f"record gives {bins} bins in the noise band, fewer than {least_bins}")
    try:
        figures = noise_figures(times, values, band)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return figures["floor_nv"] / gain


def record_density(path, gain):
    """input_density of the record that the model's noise test wrote."""
    try:
        return input_density(*read_wave(path), gain)
    except (OSError, ValueError) as error:
        raise BenchError(f"noise record {os.path.basename(path)}: {error}") from None


def read_gains(log, gains):
    names = tuple(f"model_gain{gain}" for gain in gains)
    figures = read_figures(log, names)
    return {gain: figures[f"model_gain{gain}"] for gain in gains}


# ICARUS
def run_model(folder, arguments):
    binary = os.path.join(folder, "tanlix_model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True,
                            timeout=ICARUS_SECONDS)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + (result.stderr.strip() or result.stdout.strip()))
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder, capture_output=True, text=True,
                            timeout=ICARUS_SECONDS)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "tanlix_model.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL)\b", log, re.M):
        raise BenchError(f"vvp failed with {result.returncode}")
    return log


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")

    figures = {}
    for deck, gain, names, suffix in DECKS:
        figures.update(simulate(deck, names, folder, header, netlist, gain, suffix))
    for code in TRIM_ENDS:
        figures.update(simulate("offset.sp", ("vos_mv",), folder, header, netlist, GAIN, f"_trim{code}", code))

    values = parameters(figures)
    arguments = plusargs(values)
    with open(os.path.join(folder, "tanlix_model.plusargs"), "w") as handle:
        handle.write("\n".join(arguments) + "\n")

    # one run gives the gain at every code and a zero-input record after each
    for tap in TAPS:
        path = os.path.join(folder, f"noise_g{tap}.txt")
        if os.path.exists(path):
            os.remove(path)
    gains = read_gains(run_model(folder, ["+test=noise"] + arguments), TAPS)
    model_offsets = {code: read_figures(run_model(folder, ["+test=offset", f"+gain={GAIN}", f"+trim={code}"]
                                                  + arguments), ("model_offset_mv",))["model_offset_mv"]
                     for code in TRIM_ENDS}

    # every figure is worked out before any is printed, so a failure prints none
    results = []
    for gain in CIRCUIT_GAINS:
        results += [(f"model_gain{gain}", f"{gains[gain]:.6f}"),
                    (f"circuit_gain{gain}", f"{figures[f'circuit_gain{gain}']:.6f}")]
    results += [("gain_error_pct", f"{(gains[GAIN] / figures[f'circuit_gain{GAIN}'] - 1) * 100:.4f}"),
                ("model_gain_error_pct", f"{(gains[GAIN] / GAIN - 1) * 100:.4f}"),
                ("gain_error_pct_g32", f"{(gains[32] / figures['circuit_gain32'] - 1) * 100:.4f}")]
    for gain in TAPS:
        model_noise = record_density(os.path.join(folder, f"noise_g{gain}.txt"), gains[gain])
        circuit_noise = figures[f"vn_nv_g{gain}"]
        results += [(f"circuit_noise_nv_g{gain}", f"{circuit_noise:.3f}"),
                    (f"model_noise_nv_g{gain}", f"{model_noise:.3f}"),
                    (f"noise_error_pct_g{gain}", f"{(model_noise / circuit_noise - 1) * 100:.2f}")]
    for code in TRIM_ENDS:
        circuit_offset = figures[f"vos_mv_trim{code}"]
        results += [(f"circuit_offset_mv_trim{code}", f"{circuit_offset:.4f}"),
                    (f"model_offset_mv_trim{code}", f"{model_offsets[code]:.4f}"),
                    ("trim_offset_error_pct", f"{(model_offsets[code] / circuit_offset - 1) * 100:.3f}")]
    for name, value in results:
        print(f"{name} = {value}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)

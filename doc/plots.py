#!/usr/bin/env python3
# Draws the datasheet's curves from the benches' own runs at tt, and the trim
# curve at four corners. The PNGs it writes are generated from those runs,
# never edited.
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import thd  # noqa: E402
import trim_steps  # noqa: E402
import wrdata  # noqa: E402

CONFIG = "signoff/tanlix.toml"
LIMITS = os.path.join(ROOT, "signoff", "tanlix.limits.toml")
CORNER = "tt"
CORNER_LABEL = "tt (3.3 V, 27 C), drawn core extracted"
OUT = os.path.join("build", "plots")
DOC = os.path.join(ROOT, "doc")
SIZE_IN = (6.4, 4.0)
NOISE_TICKS_NV = [20, 30, 40, 60, 100, 200, 400]
DPI = 100

# RUNS
# out folder: benches, gains, figures each run must print
RUNS = {
    "response": (["ac"], [2, 4, 8, 16, 32], {"ac": ["bw_mhz", "gain_db"]}),
    "loop": (["dm_loop"], [2, 16, 32], {"dm_loop": ["pm_deg", "crossover_mhz"]}),
    "thd": (["thd"], [2], {"thd": ["thd_dbc"]}),
    "noise": (["noise", "noise_spectrum"], [16], {"noise": ["vn_nv"], "noise_spectrum": ["vn_nv"]}),
    "vcm": (["dc", "bias_loop"], [16], {"dc": ["gain_error_pct"], "bias_loop": ["pm_deg"]}),
    "trim": (["trim_steps"], [16], {"trim_steps": ["trim_wrong_way_steps"]}),
}
# runs at corners other than CORNER alone
RUN_CORNERS = {"trim": ["tt", "ss_cold", "ss_hot", "ff_cold"]}
# VCM source resistances of the vcm run, in Ohm; the datasheet states 100 kOhm
RVCM_OHM = [1e3, 3e3, 10e3, 30e3, 100e3, 300e3, 1e6]
RVCM_STATED_OHM = 100e3
# runs that sweep the VCM source resistance as well as the gain
SWEPT_RVCM = {"vcm"}

# "BENCH CORNER gain=G[ rvcm=R]: figures"; figures are keyed (bench, gain)
# or, with rvcm, (bench, gain, rvcm)
FIGURE_LINE = re.compile(r"^(\w+) (\w+) gain=([0-9.]+)(?: rvcm=([0-9.e+]+))?: (.*)$")
RUN_FOLDER = re.compile(r"^(\w+?)_gain_([0-9.]+)$")


class PlotError(Exception):
    pass


# SIMULATION
def simulate(name, signoff, jobs):
    benches, gains, _ = RUNS[name]
    sweeps = ["--at", "gain=" + ",".join(str(gain) for gain in gains)]
    if name in SWEPT_RVCM:
        sweeps += ["--at", "rvcm=" + ",".join(f"{ohm:g}" for ohm in RVCM_OHM)]
    corners = ",".join(RUN_CORNERS.get(name, [CORNER]))
    # curves at the nominal devices: no mismatch samples
    command = [signoff, "sim", CONFIG, *benches, "--corner", corners, *sweeps,
               "--samples", "0", "-j", str(jobs), "--out", os.path.join(OUT, name)]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, OUT, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"signoff sim for {name} exited with {result.returncode}:\n{result.stderr}")
    return result.stdout


def parse_figures(name, text):
    # every corner of the run is checked, and CORNER's figures are returned
    benches, gains, wanted = RUNS[name]
    corners = RUN_CORNERS.get(name, [CORNER])
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(2) not in corners:
            continue
        values = {}
        for pair in match.group(5).split(", "):
            key, _, value = pair.partition("=")
            # a figure printed more than once comes as LOW..HIGH
            low, dots, high = value.partition("..")
            try:
                values[key] = (float(low), float(high)) if dots else float(value)
            except ValueError:
                raise PlotError(f"{name}: unreadable figure {pair!r} in {line!r}")
        key = (match.group(2), match.group(1), float(match.group(3)))
        if match.group(4) is not None:
            key += (float(match.group(4)),)
        figures[key] = values
    settings = [(float(gain), ohm) for gain in gains for ohm in RVCM_OHM] if name in SWEPT_RVCM \
        else [(float(gain),) for gain in gains]
    for corner in corners:
        for bench in benches:
            for setting in settings:
                printed = figures.get((corner, bench, *setting))
                if printed is None:
                    raise PlotError(f"{name}: {bench} printed no figures at {corner}, {setting}")
                for key in wanted[bench]:
                    if not isinstance(printed.get(key), float) or not math.isfinite(printed[key]):
                        raise PlotError(f"{name}: {bench} at {corner}, {setting} printed no {key}")
    return {key[1:]: values for key, values in figures.items() if key[0] == CORNER}


def run_folder(name, bench, gain, corner=CORNER):
    parent = os.path.join(ROOT, OUT, name, "spec", bench)
    if not os.path.isdir(parent):
        raise PlotError(f"no runs of {bench} in {parent}")
    for entry in os.listdir(parent):
        match = RUN_FOLDER.match(entry)
        if match and match.group(1) == corner and float(match.group(2)) == gain:
            return os.path.join(parent, entry)
    raise PlotError(f"no run of {bench} at {corner}, gain {gain} in {parent}")


def read_table(path, columns, least_rows=10):
    try:
        return np.array(wrdata.read_table(path, columns, least_rows))
    except wrdata.TableError as error:
        raise PlotError(str(error))


# PLOTS
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, over 100 kB")
    print(f"wrote {os.path.relpath(path, ROOT)}, {size} bytes")


def plot_response(figures):
    figure, (magnitude, phase) = new_figure(2)
    for gain in RUNS["response"][1]:
        frequency, response_db, response_deg = read_table(
            os.path.join(run_folder("response", "ac", gain), "ac_response.txt"),
            ["frequency", "response_db", "response_deg"])
        bandwidth = figures[("ac", float(gain))]["bw_mhz"]
        label = f"gain {gain}, -3 dB at {bandwidth:.2f} MHz"
        magnitude.semilogx(frequency, response_db, label=label)
        phase.semilogx(frequency, response_deg)
    magnitude.set_ylabel("magnitude (dB)")
    magnitude.set_ylim(-20, 30)
    magnitude.legend(fontsize=7, loc="lower left")
    magnitude.set_title(f"Closed-loop response, OUTP - OUTN over INP - INN, {CORNER_LABEL}", fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, "closed_loop_response.png")


def plot_loop(figures):
    figure, (magnitude, phase) = new_figure(2)
    for gain in RUNS["loop"][1]:
        frequency, loop_db, loop_deg = read_table(
            os.path.join(run_folder("loop", "dm_loop", gain), "dm_loop_gain.txt"),
            ["frequency", "loop_db", "loop_deg"])
        printed = figures[("dm_loop", float(gain))]
        label = f"gain {gain}, {printed['pm_deg']:.1f} deg at {printed['crossover_mhz']:.1f} MHz"
        line, = magnitude.semilogx(frequency, loop_db, label=label)
        phase.semilogx(frequency, loop_deg, color=line.get_color())
        phase.plot(printed["crossover_mhz"] * 1e6, printed["pm_deg"] - 180, "o", color=line.get_color(),
                   markersize=4)
    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7, loc="lower left", title="phase margin", title_fontsize=7)
    magnitude.set_title(f"Differential loop gain by Tian's method, {CORNER_LABEL}", fontsize=8)
    phase.axhline(-180, color="black", linewidth=0.6)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, "loop_gain.png")


def plot_thd(figures):
    path = os.path.join(run_folder("thd", "thd", 2), "thd_wave.txt")
    try:
        times, values = thd.read_wave(path)
    except (OSError, ValueError) as error:
        raise PlotError(str(error))
    distortion = thd.thd_dbc(times, values)
    printed = figures[("thd", 2.0)]["thd_dbc"]
    if abs(distortion - printed) > 0.01:
        raise PlotError(f"THD from {path} is {distortion:.2f} dBc, the run printed {printed:.2f} dBc")

    # The record spans whole periods on a uniform grid, so its last point is
    # the first of the next period and is dropped before the transform.
    samples = np.array(values[:-1])
    step = (times[-1] - times[0]) / len(samples)
    if max(abs(b - a - step) for a, b in zip(times, times[1:])) > 1e-3 * step:
        raise PlotError(f"{path}: the time grid is not uniform")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    frequency = np.fft.rfftfreq(len(samples), step)
    fundamental = int(round(thd.FUNDAMENTAL_HZ / frequency[1]))
    level_dbc = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[fundamental])

    shown = frequency <= (thd.HARMONICS + 2) * thd.FUNDAMENTAL_HZ
    figure, (axes,) = new_figure(1)
    axes.vlines(frequency[shown] / 1e3, -160, np.maximum(level_dbc[shown], -160), linewidth=1.0)
    for order in range(2, thd.HARMONICS + 2):
        axes.annotate(str(order), (order * thd.FUNDAMENTAL_HZ / 1e3, level_dbc[order * fundamental]),
                      textcoords="offset points", xytext=(0, 3), ha="center", fontsize=6)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"Output spectrum at gain 2, 0.8 Vpp differential at 100 kHz, THD {distortion:.1f} dBc,\n"
                   f"{CORNER_LABEL}, four periods after 20 us", fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, "thd_spectrum_g2.png")


def plot_noise(figures):
    frequency, density = read_table(
        os.path.join(run_folder("noise", "noise_spectrum", 16), "noise_spectrum.txt"),
        ["frequency", "inoise_spectrum"])
    swept = figures[("noise_spectrum", 16.0)]["vn_nv"]
    single = figures[("noise", 16.0)]["vn_nv"]
    if abs(swept - single) > 1e-3 * single:
        raise PlotError(f"the sweep gives {swept} nV/rtHz at 100 kHz, the noise bench {single}")
    figure, (axes,) = new_figure(1)
    axes.loglog(frequency, density * 1e9, label="input-referred noise, source resistors excluded")
    axes.plot(100e3, single, "o", markersize=4, label=f"100 kHz, noise bench: {single:.1f} nV/rtHz")
    axes.axhline(60, color="red", linewidth=0.8, linestyle="--", label="limit at 100 kHz, 60 nV/rtHz")
    axes.axhline(40, color="orange", linewidth=0.8, linestyle=":", label="stretch limit at 100 kHz, 40 nV/rtHz")
    axes.set_yticks(NOISE_TICKS_NV)
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_title(f"Input-referred noise density at gain 16, from .noise, {CORNER_LABEL}", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "noise_density_g16.png")


def plot_vcm_source(figures):
    figure, (error, margin) = new_figure(2)
    ohms = np.array(RVCM_OHM)
    gain_error = [figures[("dc", 16.0, ohm)]["gain_error_pct"] for ohm in RVCM_OHM]
    phase_margin = [figures[("bias_loop", 16.0, ohm)]["pm_deg"] for ohm in RVCM_OHM]
    error.semilogx(ohms, gain_error, "o-", markersize=3, label="dc bench, gain 16")
    error.axhline(1, color="red", linewidth=0.8, linestyle="--", label="limit, within 1 %")
    error.set_ylim(-0.1, 1.1)
    error.set_ylabel("gain error (%)")
    error.set_title(f"VCM driven through a source resistance, {CORNER_LABEL}", fontsize=8)
    margin.semilogx(ohms, phase_margin, "o-", markersize=3, label="bias_loop bench, VCM reference loop")
    margin.axhline(55, color="red", linewidth=0.8, linestyle="--", label="limit, at least 55 deg")
    margin.set_ylim(40, 100)
    margin.set_ylabel("phase margin (deg)")
    margin.set_xlabel("VCM source resistance (Ohm)")
    for axes in (error, margin):
        axes.axvline(RVCM_STATED_OHM, color="gray", linewidth=0.8, linestyle=":")
        axes.legend(fontsize=7, loc="lower left")
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, "vcm_source.png")


def corner_labels():
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: f"{corner['name']} ({corner['vdd']:.1f} V, {corner['temp']:g} C)" for corner in corners}


def plot_trim(figures):
    labels = corner_labels()
    figure, (axes,) = new_figure(1)
    for corner in RUN_CORNERS["trim"]:
        path = os.path.join(run_folder("trim", "trim_steps", 16, corner), "trim_steps.txt")
        try:
            offsets = trim_steps.read_offsets(path)
        except trim_steps.StepError as error:
            raise PlotError(str(error))
        steps, _, _ = trim_steps.figures(offsets)
        axes.plot(trim_steps.CODES, offsets, "o-", markersize=2, linewidth=0.8,
                  label=f"{labels[corner]}, {sum(steps) / len(steps):.3f} mV")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlim(-33, 32)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input-referred offset (mV)")
    axes.set_title("Input-referred offset against trim code at gain 16, nominal devices, drawn core extracted",
                   fontsize=8)
    axes.legend(fontsize=7, title="corner, mean step", title_fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure, "trim_offset.png")


PLOTS = {"response": plot_response, "loop": plot_loop, "thd": plot_thd, "noise": plot_noise,
         "vcm": plot_vcm_source, "trim": plot_trim}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", metavar="RUN", help=f"some of {', '.join(RUNS)}; all by default")
    parser.add_argument("--reuse", action="store_true", help="plot from the runs already in build/plots")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    signoff = os.environ.get("SIGNOFF", "signoff")
    if unknown := [name for name in arguments.runs if name not in RUNS]:
        parser.error(f"no run {', '.join(unknown)}; there are {', '.join(RUNS)}")

    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    figures = {}
    for name in arguments.runs or RUNS:
        if arguments.reuse:
            with open(os.path.join(ROOT, OUT, name + ".log")) as handle:
                text = handle.read()
        else:
            text = simulate(name, signoff, arguments.jobs)
        figures.update(parse_figures(name, text))

    for name in arguments.runs or RUNS:
        PLOTS[name](figures)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)

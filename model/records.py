#!/usr/bin/env python3

import cmath
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from thd import read_wave, thd_dbc  # noqa: E402

SOURCES = ("model/tanlix_model.sv", "model/tanlix_model_tb.sv")
GAINS = (2, 4, 8, 16, 32)
FULL_SCALE_V = 0.8             # differential peak to peak at the input, gain 2
FUNDAMENTAL_HZ = 100e3
NOISE_BAND_HZ = (10e3, 500e3)  # well below the poles, so the floor is flat there
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# SPECTRA
def fft(values):
    """Discrete Fourier transform of any length, split at its smallest prime factor."""
    count = len(values)
    if count == 1:
        return [complex(values[0])]
    factor = next((p for p in range(2, int(math.isqrt(count)) + 1) if count % p == 0), count)
    if factor == count:
        return [sum(values[n] * cmath.exp(-2j * math.pi * k * n / count) for n in range(count))
                for k in range(count)]
    part = count // factor
    branches = [fft(values[offset::factor]) for offset in range(factor)]
    result = [0j] * count
    for k in range(count):
        result[k] = sum(branches[offset][k % part] * cmath.exp(-2j * math.pi * offset * k / count)
                        for offset in range(factor))
    return result


def periodic_record(times, values):
    """Samples of one uniform record, its last sample dropped so that the span is exactly periodic."""
    step = (times[-1] - times[0]) / (len(times) - 1)
    for index in range(1, len(times)):
        if abs(times[index] - times[index - 1] - step) > 1e-3 * step:
            raise ValueError(f"sample {index} is off the uniform grid")
    return values[:-1], step


def one_sided_power(values, step):
    """Power density in V2/Hz at each bin up to Nyquist, rectangular window, and the bin width."""
    count = len(values)
    transform = fft(values)
    power = [2 * abs(term) ** 2 * step / count for term in transform[:count // 2 + 1]]
    return power, 1 / (count * step)


def density(power, width, low_hz, high_hz, skip=()):
    bins = [k for k in range(len(power)) if low_hz <= k * width <= high_hz and k not in skip]
    if not bins:
        raise ValueError("no bins in the noise band")
    return math.sqrt(sum(power[k] for k in bins) / len(bins))


def amplitude(power, width, frequency_hz):
    # peak amplitude of a sine that falls exactly on a bin
    return math.sqrt(power[round(frequency_hz / width)] * width * 2)


def sine_figures(times, values, frequency_hz=FUNDAMENTAL_HZ, noise_band=(10e3, 1e6)):
    record, step = periodic_record(times, values)
    power, width = one_sided_power(record, step)
    fundamental = round(frequency_hz / width)
    if abs(fundamental * width - frequency_hz) > 1e-6 * frequency_hz:
        raise ValueError("the fundamental is not on a bin")
    harmonics = {order * fundamental for order in range(1, 11)}
    peak = amplitude(power, width, frequency_hz)
    signal = power[fundamental]
    spur = max(power[k] for k in range(1, len(power)) if k != fundamental)
    rest = sum(power[k] for k in range(1, len(power)) if k != fundamental)
    return {
        "bins": len(record),
        "bin_hz": width,
        "amplitude_v": peak,
        "thd_dbc": thd_dbc(times, values, frequency_hz),
        "largest_spur_dbc": 10 * math.log10(spur / signal),
        "snr_db": 10 * math.log10(signal / rest),
        "floor_nv": density(power, width, *noise_band, skip=harmonics) * 1e9,
    }


def noise_figures(times, values, band=NOISE_BAND_HZ):
    record, step = periodic_record(times, values)
    mean = sum(record) / len(record)
    record = [value - mean for value in record]
    power, width = one_sided_power(record, step)
    return {"floor_nv": density(power, width, *band) * 1e9,
            "rms_mv": math.sqrt(sum(value * value for value in record) / len(record)) * 1e3}


# ICARUS
def run(folder, arguments):
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "tanlix_model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, s) for s in SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder, capture_output=True, text=True,
                            check=True)
    if re.search(r"^(ERROR|FATAL)\b", result.stdout + result.stderr, re.M):
        raise ValueError("vvp reported an error:\n" + result.stdout + result.stderr)
    return result.stdout


def read_gains(log):
    gains = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1).startswith("model_gain"):
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is not finite")
            gains[int(match.group(1)[len("model_gain"):])] = value
    missing = [gain for gain in GAINS if gain not in gains]
    if missing:
        raise ValueError(f"no gain printed for {missing}")
    return gains


def sweep(folder, arguments):
    gains = read_gains(run(folder, ["+test=sweep"] + arguments))
    print("| Gain | Model gain | Error against the code (%) | Output noise (mV rms) | Input noise (nV/rtHz) |")
    print("|---|---|---|---|---|")
    for gain in GAINS:
        times, values = read_wave(os.path.join(folder, f"noise_g{gain}.txt"))
        noise = noise_figures(times, values)
        print(f"| {gain} | {gains[gain]:.5f} | {(gains[gain] / gain - 1) * 100:.4f} | {noise['rms_mv']:.3f} "
              f"| {noise['floor_nv'] / gains[gain]:.2f} |")


def spectrum(folder, arguments):
    run(folder, ["+test=spectrum"] + arguments)
    times, values = read_wave(os.path.join(folder, "spectrum_g2.txt"))
    figures = sine_figures(times, values)
    gain = figures["amplitude_v"] / (FULL_SCALE_V / 2)
    print(f"record: {figures['bins']} samples, {figures['bin_hz']:.1f} Hz bins, rectangular window")
    print(f"gain = {gain:.5f}")
    print(f"thd_dbc = {figures['thd_dbc']:.1f}")
    print(f"largest_spur_dbc = {figures['largest_spur_dbc']:.1f}")
    print(f"snr_db = {figures['snr_db']:.1f}")
    print(f"input_floor_nv = {figures['floor_nv'] / gain:.2f}")


def main(arguments):
    if not arguments or arguments[0] not in ("sweep", "spectrum"):
        raise ValueError("usage: records.py sweep|spectrum [PLUSARGS_FILE]")
    plusargs = []
    if len(arguments) > 1:
        with open(arguments[1]) as handle:
            plusargs = handle.read().split()
    folder = os.path.join(ROOT, "build", "model", arguments[0])
    (sweep if arguments[0] == "sweep" else spectrum)(folder, plusargs)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        sys.exit(1)

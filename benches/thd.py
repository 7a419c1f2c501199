#!/usr/bin/env python3
"""Total harmonic distortion of the waveform that benches/thd.sp writes."""

import math
import os
import sys

FUNDAMENTAL_HZ = 100e3
HARMONICS = 9
LEAST_FUNDAMENTAL_V = 1e-6  # below this the record holds no signal


def read_wave(path):
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            time, value = float(fields[0]), float(fields[1])
            if not (math.isfinite(time) and math.isfinite(value)):
                raise ValueError(f"{path}:{number}: value is not finite")
            if times and time <= times[-1]:
                raise ValueError(f"{path}:{number}: time does not increase")
            times.append(time)
            values.append(value)
    if len(values) < 64:
        raise ValueError(f"{path}: only {len(values)} samples")
    return times, values


def harmonic_amplitude(times, values, frequency):
    # Trapezoid-weighted DFT at one frequency over a whole number of periods.
    real = imag = 0.0
    for index in range(len(values) - 1):
        step = times[index + 1] - times[index]
        for point in (index, index + 1):
            phase = 2 * math.pi * frequency * times[point]
            real += 0.5 * step * values[point] * math.cos(phase)
            imag += 0.5 * step * values[point] * math.sin(phase)
    span = times[-1] - times[0]
    return 2 * math.hypot(real, imag) / span


def thd_dbc(times, values, fundamental=FUNDAMENTAL_HZ):
    periods = (times[-1] - times[0]) * fundamental
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError(f"record spans {periods:.4f} periods, not a whole number")
    first = harmonic_amplitude(times, values, fundamental)
    if first < LEAST_FUNDAMENTAL_V:
        raise ValueError("no fundamental in the record")
    rest = sum(harmonic_amplitude(times, values, order * fundamental) ** 2
               for order in range(2, HARMONICS + 2))
    return 10 * math.log10(rest / first ** 2)


def main(arguments):
    # arguments: pairs of wave file and figure name; thd_wave.txt and thd_dbc by default
    if not arguments:
        arguments = ["thd_wave.txt", "thd_dbc"]
    elif len(arguments) == 1:
        arguments = [arguments[0], "thd_dbc"]
    if len(arguments) % 2:
        raise ValueError("expected pairs of wave file and figure name")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = []
    for wave, figure in zip(arguments[::2], arguments[1::2]):
        times, values = read_wave(os.path.join(folder, wave))
        figures.append(f"{figure} = {thd_dbc(times, values):.2f}")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"thd.py: {error}", file=sys.stderr)
        sys.exit(1)

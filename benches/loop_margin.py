#!/usr/bin/env python3
"""Phase margin of a loop-gain curve that a Tian bench writes with wrdata."""

import math
import os
import sys

import wrdata

COLUMNS = ["frequency", "loop_db", "loop_deg"]
FIRST_HZ = 1.0  # every loop is swept from 1 Hz, so its sign at DC shows
LEAST_ROWS = 20
START_LIMIT_DEG = 90.0  # a loop negative at DC starts near 0 deg, not near +-180


class LoopError(ValueError):
    pass


def read_curve(path):
    try:
        columns = wrdata.read_table(path, COLUMNS, LEAST_ROWS)
    except wrdata.TableError as error:
        raise LoopError(str(error))
    first_hz = columns[0][0]
    if first_hz > FIRST_HZ * (1 + 1e-6) or first_hz <= 0:
        raise LoopError(f"{path}: the sweep starts at {first_hz:g} Hz, not at {FIRST_HZ:g} Hz")
    return columns


def unwrap_deg(phases):
    # the first point in (-180, 180], every later step under 180 deg
    first = phases[0] - 360 * math.floor((phases[0] + 180) / 360)
    if first == -180:
        first = 180.0
    result = [first]
    for previous, present in zip(phases, phases[1:]):
        step = present - previous
        step -= 360 * round(step / 360)
        result.append(result[-1] + step)
    return result


def margin(frequency, loop_db, loop_deg, name="loop"):
    phase = unwrap_deg(loop_deg)
    if loop_db[0] <= 0:
        raise LoopError(f"{name}: gain at {frequency[0]:g} Hz is {loop_db[0]:.2f} dB, no crossover to judge")
    if abs(phase[0]) >= START_LIMIT_DEG:
        raise LoopError(f"{name}: phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, "
                        "so the loop is not negative feedback at DC")
    for index in range(len(frequency) - 1):
        if loop_db[index] >= 0 > loop_db[index + 1]:
            break
    else:
        raise LoopError(f"{name}: the gain never falls through 0 dB")

    # interpolation in log frequency between the two points around 0 dB
    fraction = loop_db[index] / (loop_db[index] - loop_db[index + 1])
    low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
    crossover_hz = 10 ** (low + fraction * (high - low))
    crossover_deg = phase[index] + fraction * (phase[index + 1] - phase[index])
    return {"pm_deg": 180 + crossover_deg, "crossover_mhz": crossover_hz / 1e6, "dc_gain_db": loop_db[0]}


def curve_margin(path):
    return margin(*read_curve(path), name=path)


def format_figures(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def main(arguments):
    # one curve, or SIDE=CURVE pairs whose worse side gives the loop's figures
    if not arguments:
        raise LoopError("no curve given")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(arguments) == 1 and "=" not in arguments[0]:
        return format_figures(curve_margin(os.path.join(folder, arguments[0])))

    sides = {}
    for argument in arguments:
        side, separator, path = argument.partition("=")
        if not separator or not side.isidentifier() or not path or side in sides:
            raise LoopError(f"expected distinct SIDE=CURVE pairs, got {argument!r}")
        sides[side] = curve_margin(os.path.join(folder, path))
    worse = min(sides.values(), key=lambda figures: figures["pm_deg"])
    figures = dict(worse)
    for side, side_figures in sides.items():
        figures[f"pm_{side}_deg"] = side_figures["pm_deg"]
    return format_figures(figures)


if __name__ == "__main__":
    try:
        print(main(sys.argv[1:]))
    except LoopError as error:
        print(f"loop_margin.py: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Steps, reach and monotonicity of the trim DAC from the offset at every code."""

import os
import sys

import wrdata

COLUMNS = ["v-sweep", "v(vos)"]
CODES = list(range(-32, 32))


class StepError(ValueError):
    pass


def read_offsets(path):
    try:
        codes, offsets = wrdata.read_table(path, COLUMNS, len(CODES))
    except wrdata.TableError as error:
        raise StepError(str(error))
    if len(codes) != len(CODES) or any(abs(code - want) > 1e-6 for code, want in zip(codes, CODES)):
        raise StepError(f"{path}: the codes are not -32 to 31 in steps of one")
    return offsets


def figures(offsets):
    # positive codes lower the offset, so a step in the right direction is positive
    steps = [low - high for low, high in zip(offsets, offsets[1:])]
    zero = offsets[CODES.index(0)]
    reach = [offsets[0] - zero, zero - offsets[-1]]
    wrong_way = sum(1 for step in steps if step <= 0)
    return steps, reach, wrong_way


def main(argv):
    if len(argv) != 2:
        print("usage: trim_steps.py TABLE", file=sys.stderr)
        return 2
    # signoff starts the post in the project's root, so the table is found
    # in the run's own folder
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        steps, reach, wrong_way = figures(read_offsets(path))
    except StepError as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        return 1
    for step in steps:
        print(f"trim_step_mv = {step:.6g}")
    for value in reach:
        print(f"trim_range_mv = {value:.6g}")
    print(f"trim_wrong_way_steps = {wrong_way}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

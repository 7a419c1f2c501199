#!/usr/bin/env python3
"""Results table of the datasheet, in Markdown, from one run's spec/values.csv."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NOT_RUN = "not run yet"

# Benches that judge no transistor netlist, by the figure's bench name
BENCH_VIEWS = {"model": "model", "logic": "RTL", "flow": "routed logic"}


class TableError(Exception):
    pass


# CONFIGURATION
def read_config(path, root):
    # Rows and drawn cells of a configuration and the files it includes, in order.
    rows, drawn = [], []

    def load(name, seen):
        full = os.path.join(root, name)
        if full in seen:
            raise TableError(f"{name} includes itself")
        try:
            with open(full, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{name}: {error}")
        included = data.get("include", [])
        for child in [included] if isinstance(included, str) else included:
            load(child, seen | {full})
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"{name}: a [[spec]] lacks its name or figure")
            rows.append(spec)
        drawn.extend(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))

    load(path, frozenset())
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a row name appears twice")
    return rows, drawn


# VALUES
def read_values(path, known):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(str(error))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: expected the columns {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: expected {len(COLUMNS)} fields")
        row, where, value, unit, netlist = fields
        if row not in known:
            raise TableError(f"{path}:{number}: no row {row!r} in the configuration")
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: {value!r} is not a number")
        if not math.isfinite(number_value):
            raise TableError(f"{path}:{number}: {value!r} is not finite")
        if not where.split():
            raise TableError(f"{path}:{number}: no corner given")
        if unit != known[row].get("unit", ""):
            raise TableError(f"{path}:{number}: unit {unit!r}, the row has {known[row].get('unit', '')!r}")
        values.setdefault(row, []).append((number_value, where, netlist))
    if not values:
        raise TableError(f"{path}: no figures")
    return values


# WORST AND TYPICAL
def margin(spec, value):
    # distance inside the nearer limit, negative when outside it
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise TableError(f"{spec['name']} has no limit")
    return min(distances)


def worst(spec, entries):
    return min(entries, key=lambda entry: margin(spec, entry[0]))


def typical(spec, entries):
    at_tt = [entry for entry in entries if entry[1].split()[0] == "tt"]
    return worst(spec, at_tt) if at_tt else None


# TEXT
def number(value):
    return f"{value:.5g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    elif "min" in spec:
        text = f"at least {number(spec['min'])}{unit}"
    else:
        text = f"at most {number(spec['max'])}{unit}"
    if spec.get("statistic"):
        text += f", {spec['statistic'].replace('3sigma', '3 sigma')} of {spec['samples']} samples"
    elif spec.get("samples"):
        text += f", every one of {spec['samples']} samples"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def where_text(where):
    corner, _, rest = where.partition(" ")
    # the statistic is already in the limit
    rest = re.sub(r",? 3sigma of \d+ samples", "", rest)
    rest = rest.replace("=", " ").replace(" sample ", ", sample ").strip(" ,")
    return f"{corner} ({rest})" if rest else corner


def view_text(spec, entries, drawn):
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    netlists = {entry[2] for entry in entries}
    if len(netlists) != 1:
        raise TableError(f"{spec['name']}: figures from more than one netlist ({', '.join(sorted(netlists))})")
    netlist = netlists.pop()
    if netlist == "schematic" and drawn:
        return "extracted " + ", ".join(cell.replace("tanlix_", "") for cell in drawn)
    return netlist


def table(rows, values, drawn, run):
    lines = ["| Row | Measures | Limit | Typical at tt | Worst | Worst at | View | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in rows:
        entries = values.get(spec["name"])
        if not entries:
            planned = BENCH_VIEWS.get(spec["figure"].split(".")[0], "")
            cells = [f"`{spec['name']}`", spec.get("about", ""), limit_text(spec), NOT_RUN, NOT_RUN, "", planned, ""]
        else:
            unit = f" {spec['unit']}" if spec.get("unit") else ""
            low = worst(spec, entries)
            tt = typical(spec, entries)
            if tt is None:
                tt_text = "not run at tt"
            else:
                tt_text = number(tt[0]) + unit
                if len({entry[1] for entry in entries if entry[1].split()[0] == "tt"}) > 1:
                    tt_text += f" ({where_text(tt[1]).partition(' (')[2].rstrip(')')})"
            cells = [f"`{spec['name']}`", spec.get("about", ""), limit_text(spec), tt_text,
                     number(low[0]) + unit, where_text(low[1]), view_text(spec, entries, drawn), run]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/tanlix.toml")
    parser.add_argument("--root", default=ROOT, help="folder that the configuration's paths start from")
    parser.add_argument("--run", required=True, help="how the table names the run, e.g. its command, date and commit")
    options = parser.parse_args(arguments)

    rows, drawn = read_config(options.config, options.root)
    values = read_values(options.values, {spec["name"]: spec for spec in rows})
    print(table(rows, values, drawn, options.run))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        sys.exit(1)

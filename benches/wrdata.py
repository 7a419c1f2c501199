"""Tables that ngspice's wrdata writes with wr_vecnames and wr_singlescale."""

import math


class TableError(ValueError):
    pass


def read_table(path, columns, least_rows):
    # one header line naming the columns, then rows of finite numbers whose
    # first column (the sweep) increases; returned column by column
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(str(error))
    if not lines or lines[0] != columns:
        raise TableError(f"{path}: expected columns {columns}, got {lines[0] if lines else 'nothing'}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: expected {len(columns)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}:{number}: value is not finite")
        if rows and row[0] <= rows[-1][0]:
            raise TableError(f"{path}:{number}: the sweep does not increase")
        rows.append(row)
    if len(rows) < least_rows:
        raise TableError(f"{path}: only {len(rows)} rows")
    return [list(column) for column in zip(*rows)]

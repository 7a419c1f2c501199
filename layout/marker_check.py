#!/usr/bin/env python3
"""The kit's rules on the thick-oxide marker and the tip implant, which
signoff's DRC of the core does not report:

  diff/tap.22  hvi (75/20) encloses every diffusion and tap that it marks by 0.18 um
  hvntm.3      hvntm (125/20) encloses every n+ diffusion inside hvi by 0.185 um

Both are measured with KLayout's Euclidean enclosure on the merged layers of
the whole hierarchy; a diffusion that hvi or hvntm marks only in part counts
as well. Prints one line a rule with its count and the first places, and exits
1 on any fault, and also when the cell has no diffusion inside hvi, so that a
layout with nothing to judge is never a pass.

    marker_check.py GDS [CELL]
"""
import sys

import klayout.db as db

RULES = (("diff/tap.22", 0.18), ("hvntm.3", 0.185))
SHOWN = 5


def merged(layout, cell, layer, datatype):
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def faults(layout, cell):
    """(rule, list of (x, y) in um) for each rule; raises when nothing is marked."""
    dbu = layout.dbu
    diff = merged(layout, cell, 65, 20)
    tap = merged(layout, cell, 65, 44)
    nsdm = merged(layout, cell, 93, 44)
    hvi = merged(layout, cell, 75, 20)
    hvntm = merged(layout, cell, 125, 20)

    marked = (diff + tap).merged().interacting(hvi)
    if marked.is_empty():
        raise ValueError(f"{cell.name}: no diffusion or tap inside hvi, nothing to judge")
    n_plus = (diff & nsdm).interacting(hvi)

    checked = {"diff/tap.22": (hvi, marked), "hvntm.3": (hvntm, n_plus)}
    result = []
    for rule, margin in RULES:
        marker, shapes = checked[rule]
        pairs = marker.enclosing_check(shapes, round(margin / dbu), False, db.Metrics.Euclidian)
        places = [(pair.first.p1.x * dbu, pair.first.p1.y * dbu) for pair in pairs.each()]
        places += [(part.bbox().left * dbu, part.bbox().bottom * dbu) for part in (shapes - marker).each()]
        result.append((rule, places))
    return result


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        print(__doc__, file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(arguments[0])
    cell = layout.cell(arguments[1]) if len(arguments) == 2 else layout.top_cell()
    if cell is None:
        print(f"no cell {arguments[1]} in {arguments[0]}", file=sys.stderr)
        return 1
    try:
        result = faults(layout, cell)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    status = 0
    for rule, places in result:
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        print(f"{cell.name} {rule} {len(places)}" + (f" at {shown}{more}" if places else ""))
        status = 1 if places else status
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Lifted and dropped figures of every repair table on the margins that the sample bench wrote.

Usage: python3 benches/repair_tables.py build/signoff/RUN/spec/sample/*/margins.json
"""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from novarail import repair  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402

TABLE = ROOT / "benches" / "repair_table.json"
MARGINS = ("snm_zero", "snm_one", "wm_zero", "wm_one")


def read_margins(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    missing = [name for name in (*MARGINS, "seed", "temp", "vtune") if name not in record]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    label = f"{record['temp']:g} C seed {record['seed']} vtune {record['vtune'] * 1e3:g} mV"
    return label, [np.asarray(record[name], dtype=float) for name in MARGINS]


def score(dies, tables):
    """Lifted percent and dropped cells of each table on each die, shaped (tables, dies)."""
    lifted = np.zeros((len(tables), len(dies)))
    dropped = np.zeros((len(tables), len(dies)), dtype=int)
    for d, (_, arrays) in enumerate(dies):
        for t, table in enumerate(tables):
            result = repair.analyse(*arrays, table)
            lifted[t, d] = result.lifted_pct
            dropped[t, d] = result.dropped_cells
    return lifted, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("margins", nargs="+", help="margins.json files of the sample bench")
    parser.add_argument("--table", default=str(TABLE), help="the table in use, marked in the listing")
    parser.add_argument("--top", type=int, default=25, help="tables listed, best worst-case lift first")
    parser.add_argument("--lift", type=float, default=60.0, help="lift that a table must reach for the drop ranking")
    parser.add_argument("--csv", help="write every table's figures here")
    arguments = parser.parse_args(argv)

    try:
        dies = [read_margins(path) for path in arguments.margins]
        chosen = repair.load_table(arguments.table)
        tables = [table for table in repair.all_tables() if table.tunes_anything()]
        lifted, dropped = score(dies, tables)

        for label, arrays in dies:
            result = repair.analyse(*arrays, chosen)
            density = repair.neighbour_density(*arrays, result)
            print(f"{label}: {len(result.weak)} weak cells, {density['neighbours']} row-only or column-only "
                  f"neighbours; within one sigma above the 2nd percentile: read ZERO {density['read_zero']}, "
                  f"read ONE {density['read_one']}, write ZERO {density['write_zero']}, "
                  f"write ONE {density['write_one']}")
    except MeasureError as error:
        print(f"repair table scoring failed: {error}", file=sys.stderr)
        return 1

    labels = [label for label, _ in dies]
    worst_lift = lifted.min(axis=1)
    most_dropped = dropped.max(axis=1)

    def row(t):
        marks = " <- in use" if tables[t] == chosen else ""
        marks += " (reference)" if tables[t] == repair.REFERENCE_TABLE else ""
        figures = "  ".join(f"{lifted[t, d]:5.1f}% {dropped[t, d]:4d}" for d in range(len(dies)))
        return f"{tables[t].name():38s} {figures}{marks}"

    print(f"{len(tables)} tables that tune something, lifted and dropped on: " + " | ".join(labels))
    order = np.lexsort((most_dropped, -worst_lift))
    for t in order[:arguments.top]:
        print(row(t))
    for t in range(len(tables)):
        if t not in order[:arguments.top] and tables[t] in (chosen, repair.REFERENCE_TABLE):
            print(row(t))

    lifting = np.flatnonzero(worst_lift >= arguments.lift)
    print(f"fewest drops overall: {row(int(np.argmin(most_dropped)))}")
    if lifting.size:
        print(f"fewest drops lifting {arguments.lift:g}% on every die: "
              f"{row(int(lifting[np.argmin(most_dropped[lifting])]))}")
    else:
        print(f"no table lifts {arguments.lift:g}% on every die")

    if arguments.csv:
        with open(arguments.csv, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["table"] + [f"{kind} {label}" for label in labels for kind in ("lifted_pct", "dropped")])
            for t, table in enumerate(tables):
                writer.writerow([table.name()] + [value for d in range(len(dies))
                                                  for value in (f"{lifted[t, d]:.2f}", int(dropped[t, d]))])
    return 0


if __name__ == "__main__":
    sys.exit(main())

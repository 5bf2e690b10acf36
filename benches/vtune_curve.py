#!/usr/bin/env python3
"""Lifted and dropped against the tuning voltage, from the margins of a sample run swept in vtune."""

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from novarail import repair  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402
from repair_tables import TABLE, read_margins  # noqa: E402

COLUMNS = ["vtune_mv", "temp_c", "seed", "table", "lifted_pct", "dropped_cells", "weak_cells", "read_snm_sigma_mv",
           "read_one_shift_gndr_mv", "read_zero_shift_gndr_mv"]


def curve_rows(paths, tables):
    rows = []
    for path in paths:
        label, arrays = read_margins(path)
        record = read_record(path)
        for table in tables:
            result = repair.analyse(*arrays, table)
            shift = result.half_shift["gndr"]
            rows.append({
                "vtune_mv": round(record["vtune"] * 1e3, 3),
                "temp_c": record["temp"],
                "seed": record["seed"],
                "table": table.name(),
                "lifted_pct": f"{result.lifted_pct:.2f}",
                "dropped_cells": result.dropped_cells,
                "weak_cells": len(result.weak),
                "read_snm_sigma_mv": f"{result.read_snm_sigma * 1e3:.2f}",
                "read_one_shift_gndr_mv": f"{shift['read_one'] * 1e3:.1f}",
                "read_zero_shift_gndr_mv": f"{shift['read_zero'] * 1e3:.1f}",
            })
    rows.sort(key=lambda row: (row["vtune_mv"], row["temp_c"], row["seed"]))
    return rows


def read_record(path):
    return json.loads(Path(path).read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="the --out folders of the sample runs")
    parser.add_argument("--vtune", required=True, help="tuning voltages of the run in volts, commas between them")
    parser.add_argument("--command", required=True, help="the command that made the run, for the first line")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        expected = sorted(round(float(value) * 1e3, 3) for value in arguments.vtune.split(","))
        paths = []
        for run in arguments.runs:
            found = sorted(Path(run).glob("spec/sample/*/margins.json"))
            if not found:
                raise MeasureError(f"{run} holds no margins of the sample bench")
            paths += found
        tables = [repair.load_table(TABLE), repair.REFERENCE_TABLE]
        rows = curve_rows(paths, tables)
        steps = sorted({row["vtune_mv"] for row in rows})
        if steps != expected:
            raise MeasureError(f"the runs hold vtune {steps} mV, {expected} mV expected")
    except (MeasureError, ValueError) as error:
        print(f"vtune curve failed: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as stream:
        stream.write(f"# written by benches/vtune_curve.py from: {arguments.command}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(", ".join(f"{key} {row[key]}" for key in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Stand-in judge of the spec rows while signoff stops on the locked out_of_reach text.

signoff reads each out_of_reach entry as a record file, and the locked limits give sentences,
so its spec check stops at repair_dropped and judges no later row. This script holds every
value that the run wrote to spec/values.csv to the min and max of its row, for the rows that
are not stretch rows and not listed in signoff/pending.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path


class StandInError(Exception):
    pass


def rows(config_paths):
    found = {}
    for path in config_paths:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            if "min" not in row and "max" not in row:
                raise StandInError(f"row {row['name']} in {path} has no limit")
            found[row["name"]] = (row.get("min"), row.get("max"))
    if not found:
        raise StandInError("no spec rows were read")
    return found


def pending_rows(path, name):
    listed = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith(f"{name}:spec:") and key.count(":") == 2 and not key.endswith(":run"):
            listed.add(key.split(":")[2])
    return listed


def values(path):
    path = Path(path)
    if not path.is_file():
        raise StandInError(f"{path} is missing")
    table = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StandInError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                number = float(record["value"])
            except ValueError:
                raise StandInError(f"{path}: row {record['row']} at {record['where']} has no number") from None
            table.setdefault(record["row"], []).append((record["where"], number))
    return table


def judge(limits, table, skipped):
    misses = []
    for name, (low, high) in limits.items():
        if name in skipped:
            continue
        points = table.get(name)
        if not points:
            misses.append(f"{name}: no value")
            continue
        for where, number in points:
            if (low is not None and number < low) or (high is not None and number > high):
                misses.append(f"{name}: {number:g} at {where} outside [{low}, {high}]")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="signoff's output folder, such as build/signoff/novarail")
    parser.add_argument("--config", nargs="+", default=["signoff/novarail.limits.toml", "signoff/novarail.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--name", default="novarail")
    arguments = parser.parse_args(argv)
    try:
        limits = rows(arguments.config)
        skipped = pending_rows(arguments.pending, arguments.name)
        table = values(Path(arguments.run) / "spec" / "values.csv")
        misses = judge(limits, table, skipped)
    except (StandInError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"stand-in judge failed: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"stand-in miss: {miss}")
    print(f"stand-in judge: {len(limits) - len(skipped)} rows held to their limits, {len(misses)} misses, "
          f"{len(skipped)} listed in pending ({', '.join(sorted(skipped))})")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

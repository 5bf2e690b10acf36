#!/usr/bin/env python3
"""Repair yield of the BIST on the model, every die judged against one fixed threshold per margin."""

import argparse
import json
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import bist  # noqa: E402
import sample  # noqa: E402
from novarail import march, modelfiles, repair  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402

POINT = re.compile(r"[a-z]+(?:_vtune_(?P<vtune>[0-9.]+))?_sample_(?P<sample>\d+)")
FIGURE = re.compile(r"^(?P<name>[a-z_0-9]+)\s*=\s*(?P<value>\S+)\s*$")

# the fraction of dies that must fail untuned, and the percentile steps searched for it
FAILING_UNTUNED = 0.5
PERCENTILE_STEP = 1

# The untuned margins do not depend on vtune, so a die's two runs must agree on them to
# well within the sweep grid; more means the runs are not the same die.
SAME_DIE = 1e-4

FIELDS = ["point", "sample", "vtune_mv", "passes_untuned", "passes_after_repair", "first_pass_failing_cells",
          "second_pass_failing_cells", "read_snm_min_mv", "write_margin_min_mv", "checks_failed"]


@dataclass
class Die:
    point: str
    sample: int
    vtune: float
    folder: Path
    margins: modelfiles.DieMargins | None

    @property
    def read_min(self):
        return float(np.min(np.minimum(self.margins.snm_zero[0], self.margins.snm_one[0])))

    @property
    def write_min(self):
        return float(np.min(np.minimum(self.margins.wm_zero[0], self.margins.wm_one[0])))


def printed_figures(log_path):
    figures = {}
    if log_path.is_file():
        for line in log_path.read_text(errors="replace").splitlines():
            found = FIGURE.match(line.strip())
            if found:
                figures[found["name"]] = found["value"]
    return figures


def find_dies(folders):
    """Every bist point of the run folders; a point whose run printed no figure has no margins."""
    dies = []
    for folder in folders:
        points = sorted(Path(folder).glob("spec/bist/*"), key=lambda path: path.name)
        for path in points:
            found = POINT.fullmatch(path.name)
            if not found:
                raise MeasureError(f"{path} is not a point of a bist run with samples")
            margins, vtune = None, found["vtune"]
            if "passes_after_repair" in printed_figures(path / "command.log"):
                margins = modelfiles.read_margins(path / "model_margins.txt")
                if not (path / "model_timing.txt").is_file():
                    raise MeasureError(f"{path} lacks its model_timing.txt")
                recorded = json.loads((path / "margins.json").read_text())["vtune"]
                if vtune is not None and abs(float(vtune) - recorded) > 1e-9:
                    raise MeasureError(f"{path} ran at vtune {recorded} V")
                vtune = recorded
            if vtune is None:
                raise MeasureError(f"{path} names no vtune and printed no figure")
            dies.append(Die(f"{Path(folder).name}/{path.name}", int(found["sample"]), float(vtune), path, margins))
    if not dies:
        raise MeasureError(f"no bist point in {', '.join(map(str, folders))}")
    return sorted(dies, key=lambda die: (die.vtune, die.sample))


def untuned_minima(dies):
    """Smallest untuned read SNM and write margin of each die, by sample, over its measured runs."""
    minima = {}
    for die in dies:
        if die.margins is None:
            continue
        pair = (die.read_min, die.write_min)
        if die.sample in minima and max(abs(a - b) for a, b in zip(pair, minima[die.sample])) > SAME_DIE:
            raise MeasureError(f"sample {die.sample} has other untuned margins at {die.vtune * 1e3:g} mV, "
                               "so its runs are not one die")
        minima.setdefault(die.sample, pair)
    if len(minima) < 2:
        raise MeasureError(f"{len(minima)} measured dies are too few to set thresholds")
    samples = sorted(minima)
    return samples, np.array([minima[s][0] for s in samples]), np.array([minima[s][1] for s in samples])


def choose_thresholds(read_minima, write_minima):
    """Both thresholds at one percentile of the dies' minima, the lowest on a 1 % grid at which
    at least half the dies have a margin below its threshold."""
    read_minima = np.asarray(read_minima, dtype=float)
    write_minima = np.asarray(write_minima, dtype=float)
    if read_minima.shape != write_minima.shape or read_minima.size < 2:
        raise MeasureError("thresholds need the read and write minima of at least two dies")
    if not (np.all(np.isfinite(read_minima)) and np.all(np.isfinite(write_minima))):
        raise MeasureError("a die's minimum margin is not finite")
    for percentile in range(PERCENTILE_STEP, 101, PERCENTILE_STEP):
        read = float(np.percentile(read_minima, percentile))
        write = float(np.percentile(write_minima, percentile))
        failing = np.sum((read_minima < read) | (write_minima < write))
        if failing >= FAILING_UNTUNED * read_minima.size:
            return percentile, read, write
    raise MeasureError("no percentile fails half the dies")


def judge(dies, read_threshold, write_threshold, work, table, sources=bist.SOURCES):
    """One row a die: the BIST in Icarus on the die's margins with the fixed thresholds, checked
    against the reference model step by step."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = bist.compile_testbench(work, sources=sources)
    rows = []
    for index, die in enumerate(dies):
        row = {"point": die.point, "sample": die.sample, "vtune_mv": f"{die.vtune * 1e3:g}"}
        if die.margins is None:
            rows.append(row)
            continue
        margins = replace(die.margins, read_p2=read_threshold, write_p2=write_threshold)
        case = bist.Case("die at the fixed thresholds", margins, table, own_table=False)
        log = bist.simulate_case(work, index, case, program, (die.folder / "model_timing.txt").resolve())
        reference = march.run_bist(margins, table)
        row |= {
            "passes_untuned": int(log.first.empty),
            "passes_after_repair": int(log.passed),
            "first_pass_failing_cells": len(reference.first.failing_cells),
            "second_pass_failing_cells": len(reference.second.failing_cells),
            "read_snm_min_mv": f"{die.read_min * 1e3:.3f}",
            "write_margin_min_mv": f"{die.write_min * 1e3:.3f}",
            "checks_failed": len(bist.check_run(case, log)),
        }
        rows.append(row)
    return rows


def summary(rows):
    """(vtune in mV, dies measured, dies printing no figure, passing untuned, passing after repair)."""
    lines = []
    for vtune in sorted({row["vtune_mv"] for row in rows}, key=float):
        group = [row for row in rows if row["vtune_mv"] == vtune]
        measured = [row for row in group if "passes_untuned" in row]
        lines.append((float(vtune), len(measured), len(group) - len(measured),
                      sum(row["passes_untuned"] for row in measured),
                      sum(row["passes_after_repair"] for row in measured)))
    return lines


def write_table(path, rows, command, percentile, read_threshold, write_threshold):
    lines = [f"# Generated by benches/repair_yield.py from {command}",
             f"# thresholds: read SNM {read_threshold * 1e3:.3f} mV, write margin {write_threshold * 1e3:.3f} mV, "
             f"percentile {percentile} of the dies' untuned minima",
             ",".join(FIELDS)]
    lines += [",".join(str(row.get(name, "")) for name in FIELDS) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff sim output folders of the bist bench")
    parser.add_argument("--command", dest="recorded_command", required=True, help="the command that made the runs")
    parser.add_argument("--output", required=True, help="the table to write")
    parser.add_argument("--work", default=None, help="folder of the Icarus runs, the first run folder's yield/ unless given")
    arguments = parser.parse_args(argv)
    try:
        table = repair.load_table(sample.REPAIR_TABLE)
        dies = find_dies(arguments.folders)
        samples, read_minima, write_minima = untuned_minima(dies)
        percentile, read_threshold, write_threshold = choose_thresholds(read_minima, write_minima)
        work = Path(arguments.work) if arguments.work else Path(arguments.folders[0]) / "yield"
        rows = judge(dies, read_threshold, write_threshold, work, table)
        write_table(arguments.output, rows, arguments.recorded_command, percentile, read_threshold, write_threshold)
    except (MeasureError, bist.BenchError) as error:
        print(f"repair yield failed: {error}", file=sys.stderr)
        return 1

    print(f"{len(samples)} dies, thresholds at percentile {percentile} of their untuned minima: "
          f"read SNM {read_threshold * 1e3:.3f} mV, write margin {write_threshold * 1e3:.3f} mV")
    for vtune, measured, missing, untuned, repaired in summary(rows):
        print(f"vtune {vtune:g} mV: {measured} dies measured, {missing} without a figure, "
              f"{untuned} pass untuned ({100 * untuned / max(measured, 1):.0f} %), "
              f"{repaired} pass after repair ({100 * repaired / max(measured, 1):.0f} %)")
    failed = sum(int(row.get("checks_failed", 0)) for row in rows)
    if failed:
        print(f"{failed} checks of the BIST against the reference failed", file=sys.stderr)
    missing = sum(1 for row in rows if "passes_untuned" not in row)
    if missing:
        print(f"{missing} runs printed no figure", file=sys.stderr)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""March C- BIST on the novarail model of a 256-cell die simulated at the bench's corner, checked step by step."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import sample  # noqa: E402
from novarail import march, modelfiles, modeltiming, repair  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402
from novarail.march import Record, Tune  # noqa: E402

CELLS = modelfiles.CELLS
SIZE = modelfiles.SIZE
PASS_ACCESSES = len(march.march_pass())

# generous against the 2 x 160 accesses and a few standby cycles of a run
CYCLE_LIMIT = 1000

TESTBENCH = ROOT / "rtl" / "tb" / "bist_tb.sv"
SOURCES = (TESTBENCH, ROOT / "rtl" / "novarail_bist.sv", ROOT / "rtl" / "novarail.sv")

# the review's pair and the mixed row, as (row, column)
REVIEW_ZERO = (2, 5)
REVIEW_ONE = (9, 11)
REVIEW_STATES = {(2, 11): 10, (9, 5): 5}
MIXED_ZERO = (6, 3)
MIXED_ONE = (6, 12)


class BenchError(Exception):
    pass


def say(line, stream=sys.stdout):
    # signoff reads any "name = number" line as a figure, so report lines never carry "="
    print(line.replace("=", ":"), file=stream, flush=True)


# testbench log

@dataclass(frozen=True)
class LoggedAccess:
    cycle: int
    write: bool
    address: int
    din: int
    dout: int | None
    tune: Tune
    after: Tune


@dataclass
class BistLog:
    accesses: list[LoggedAccess] = field(default_factory=list)
    standby: list[tuple[int, Tune]] = field(default_factory=list)
    first: Record | None = None
    retest: Record | None = None
    tune: Tune | None = None
    mixed_rows: int | None = None
    passed: bool | None = None
    cycles: int | None = None


HEX = r"[0-9a-f]{4}"
LOG_LINES = {
    "access": re.compile(rf"access (\d+) 1 ([01]) (\d+) ({HEX}) ({HEX}|-)" + rf" ({HEX})" * 8),
    "standby": re.compile(rf"standby (\d+) ({HEX}) ({HEX}) ({HEX}) ({HEX})"),
    "records": re.compile(rf"records ({HEX}) ({HEX}) ({HEX}) ({HEX})"),
    "retest": re.compile(rf"retest ({HEX}) ({HEX}) ({HEX}) ({HEX})"),
    "tune": re.compile(rf"tune ({HEX}) ({HEX}) ({HEX}) ({HEX})"),
    "mixed_rows": re.compile(r"mixed_rows (\d+)"),
    "pass": re.compile(r"pass ([01])"),
    "cycles": re.compile(r"cycles (\d+)"),
    "end": re.compile(r"end"),
}


def parse_log(text, name="log") -> BistLog:
    """Every line must parse, every result line must be there once, and the log must end with "end"."""
    log = BistLog()
    seen = set()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if ended:
            raise MeasureError(f"{name} line {number} follows the end: {line!r}")
        kind = line.split()[0]
        match = LOG_LINES[kind].fullmatch(line) if kind in LOG_LINES else None
        if match is None:
            raise MeasureError(f"{name} line {number} is not a testbench line: {line!r}")
        values = match.groups()
        if kind == "access":
            cycle, write, address, din, dout, *buses = values
            if int(address) >= SIZE:
                raise MeasureError(f"{name} line {number} addresses word {address}")
            if (dout == "-") != (write == "1"):
                raise MeasureError(f"{name} line {number} has read data on a write or none on a read")
            log.accesses.append(LoggedAccess(int(cycle), write == "1", int(address), int(din, 16),
                                             None if dout == "-" else int(dout, 16),
                                             Tune(*(int(bus, 16) for bus in buses[:4])),
                                             Tune(*(int(bus, 16) for bus in buses[4:]))))
            continue
        if kind == "standby":
            log.standby.append((int(values[0]), Tune(*(int(bus, 16) for bus in values[1:]))))
            continue
        if kind in seen:
            raise MeasureError(f"{name} line {number} repeats {kind}")
        seen.add(kind)
        if kind == "records":
            log.first = Record(*(int(value, 16) for value in values))
        elif kind == "retest":
            log.retest = Record(*(int(value, 16) for value in values))
        elif kind == "tune":
            log.tune = Tune(*(int(value, 16) for value in values))
        elif kind == "mixed_rows":
            log.mixed_rows = int(values[0])
        elif kind == "pass":
            log.passed = values[0] == "1"
        elif kind == "cycles":
            log.cycles = int(values[0])
        else:
            ended = True
    missing = [kind for kind in LOG_LINES if kind not in ("access", "standby") and kind not in seen]
    if missing:
        raise MeasureError(f"{name} lacks its {', '.join(missing)} line{'s' if len(missing) > 1 else ''}")
    if not log.accesses:
        raise MeasureError(f"{name} holds no access")
    return log


# checks against the reference

@dataclass
class Case:
    name: str
    margins: modelfiles.DieMargins
    table: repair.RepairTable
    own_table: bool
    states: dict = field(default_factory=dict)
    mixed_rows: int | None = None
    sound: bool = False


def check_run(case: Case, log: BistLog) -> list[str]:
    """Failed checks of one run, a line each saying what differed."""
    failed = []

    def fail(check, text):
        failed.append(f"{case.name}: {check}: {text}")

    # access trace
    expected = march.march_pass() * 2
    trace_ok = True
    for index, (want, got) in enumerate(zip(expected, log.accesses)):
        if want.write != got.write or want.address != got.address or (want.write and want.word != got.din):
            fail("trace", f"access {index} at cycle {got.cycle} is "
                 f"{'write' if got.write else 'read'} {got.address} {got.din:04x}, March C- has {want.text()}")
            trace_ok = False
            break
    if trace_ok and len(log.accesses) != len(expected):
        fail("trace", f"{len(log.accesses)} accesses, two passes of March C- make {len(expected)}")
        trace_ok = False
    if trace_ok:
        last, following = log.accesses[PASS_ACCESSES - 1].cycle, log.accesses[PASS_ACCESSES].cycle
        if following - last < 2:
            fail("trace", f"the second pass starts at cycle {following} with no standby cycle after {last}")
            trace_ok = False
    if not trace_ok:
        fail("reference", "read data and records not compared, the trace differs")
        return failed

    first_accesses = log.accesses[:PASS_ACCESSES]
    second_accesses = log.accesses[PASS_ACCESSES:]
    retest_tune = second_accesses[0].tune

    # TUNE buses only change in standby
    change = tune_change_at_access(log)
    if change:
        cycle, before, after = change
        fail("tuning", f"TUNE changes between cycles {cycle} and {cycle + 1} next to an access, "
             f"from {before.text()} to {after.text()}")
    for name, accesses, want in (("first", first_accesses, Tune()), ("second", second_accesses, retest_tune)):
        wrong = [access for access in accesses if access.tune != want]
        if wrong:
            fail("tuning", f"the {name} pass accesses cycle {wrong[0].cycle} with {wrong[0].tune.text()}, "
                 f"not {want.text()}")

    # both passes on the reference cells, the second in the BIST's own repair
    array = march.ModelArray(case.margins)
    first = array.run_pass(Tune())
    second = array.run_pass(retest_tune)

    for name, accesses, reference in (("first", first_accesses, first), ("second", second_accesses, second)):
        wrong = [(access, word) for access, word in zip(accesses, reference.reads)
                 if word is not None and access.dout != word]
        if wrong:
            access, word = wrong[0]
            fail(f"{name} read data", f"{len(wrong)} reads differ from the margins, first at cycle {access.cycle} "
                 f"(word {access.address} reads {access.dout:04x}, the margins give {word:04x})")

    if log.first != first.record:
        fail("first records", f"BIST {log.first.text()}, reference {first.record.text()}")

    repaired = march.repair(log.first, case.table)
    if retest_tune != repaired:
        fail("repair", f"BIST retests with {retest_tune.text()}, table {repaired.text()} for its records")

    if log.retest != second.record:
        fail("second records", f"BIST {log.retest.text()}, reference {second.record.text()} in the BIST's tuning")

    kept = march.confirmed(repaired, log.retest)
    if log.tune != kept:
        fail("kept tuning", f"BIST ends with {log.tune.text()}, the repair less the rows and columns "
             f"that failed the retest is {kept.text()}")

    if log.passed != second.record.empty:
        fail("pass", f"BIST pass {int(log.passed)}, the second-pass reference {'finds no' if second.record.empty else 'finds a'} failure")

    if log.mixed_rows != first.record.mixed_rows:
        fail("mixed rows", f"BIST counts {log.mixed_rows}, the reference records hold {first.record.mixed_rows}")
    if case.mixed_rows is not None and log.mixed_rows != case.mixed_rows:
        fail("mixed rows", f"BIST counts {log.mixed_rows}, the case places {case.mixed_rows}")

    for (row, column), state in case.states.items():
        got = retest_tune.state(row, column)
        if got != state:
            fail("cell state", f"cell ({row}, {column}) is retested in state {got}, not {state}")

    if case.sound:
        if not (log.first.empty and log.retest.empty and log.passed):
            fail("sound die", f"a die without a weak cell gives first pass {log.first.text()}, "
                 f"second pass {log.retest.text()}, pass {int(log.passed)}")
        if retest_tune != Tune() or log.tune != Tune():
            fail("sound die", f"a die without a weak cell is tuned, {retest_tune.text()} in the retest "
                 f"and {log.tune.text()} at the end")
    return failed


def tune_change_at_access(log: BistLog):
    """The first (cycle, TUNE, TUNE at the next cycle) that changes next to an access, or None."""
    timeline = dict(log.standby)
    timeline.update((access.cycle, access.tune) for access in log.accesses)
    edges = []
    for access in log.accesses:
        before = timeline.get(access.cycle - 1)
        if before is not None:
            edges.append((access.cycle - 1, before, access.tune))
        edges.append((access.cycle, access.tune, access.after))
    return min((edge for edge in edges if edge[1] != edge[2]), default=None, key=lambda edge: edge[0])


# cases

def weak_kinds(margins: modelfiles.DieMargins):
    """Cells failing ZERO and failing ONE untuned, by the model's rules."""
    zero = (margins.snm_zero[0] < margins.read_p2) | (margins.wm_zero[0] < margins.write_p2)
    one = (margins.snm_one[0] < margins.read_p2) | (margins.wm_one[0] < margins.write_p2)
    return zero, one


def placed(margins, cells):
    """The die with the given cells at their positions and sound cells of the die everywhere else."""
    zero, one = weak_kinds(margins)
    sound = np.flatnonzero(~zero & ~one)
    order = np.arange(CELLS)
    weak = np.flatnonzero(zero | one)
    order[weak] = sound[np.arange(weak.size) % sound.size]
    for (row, column), k in cells.items():
        order[row * SIZE + column] = k
    return margins.rearranged(order)


def table_states(table, zero_cell, one_cell, cells):
    record = Record(zero_rows=1 << zero_cell[0], zero_columns=1 << zero_cell[1],
                    one_rows=1 << one_cell[0], one_columns=1 << one_cell[1])
    tune = march.repair(record, table)
    return {cell: tune.state(*cell) for cell in cells}


def build_cases(margins, product_table):
    zero, one = weak_kinds(margins)
    zero_only = np.flatnonzero(zero & ~one)
    one_only = np.flatnonzero(one & ~zero)
    if not zero_only.size or not one_only.size:
        raise BenchError(f"the die holds {zero_only.size} cells failing ZERO alone and {one_only.size} "
                         "failing ONE alone, the review and mixed-row cases need one of each")
    zero_cell, one_cell = int(zero_only[0]), int(one_only[0])

    review = placed(margins, {REVIEW_ZERO: zero_cell, REVIEW_ONE: one_cell})
    review_cells = [*REVIEW_STATES, REVIEW_ZERO, REVIEW_ONE]
    mixed = placed(margins, {MIXED_ZERO: zero_cell, MIXED_ONE: one_cell})
    sound = placed(margins, {})
    mixed_states = table_states(product_table, MIXED_ZERO, MIXED_ONE, [MIXED_ZERO, MIXED_ONE])
    return [
        Case("die", margins, product_table, own_table=False),
        Case("review with the reference table", review, repair.REFERENCE_TABLE, own_table=True,
             states=table_states(repair.REFERENCE_TABLE, REVIEW_ZERO, REVIEW_ONE, review_cells)),
        Case("review with the product table", review, product_table, own_table=False,
             states=table_states(product_table, REVIEW_ZERO, REVIEW_ONE, review_cells)),
        Case("mixed row", mixed, product_table, own_table=False, states=mixed_states, mixed_rows=1),
        Case("no weak cell", sound, product_table, own_table=False, sound=True),
    ], (zero_cell, one_cell)


# Icarus runs

def compile_testbench(directory, table=None, sources=SOURCES):
    name = "bist_product.vvp" if table is None else "bist_own.vvp"
    command = ["iverilog", "-g2012", "-o", name, "-I", str(ROOT / "rtl"), f"-Pbist_tb.CYCLE_LIMIT={CYCLE_LIMIT}"]
    if table is not None:
        command += ["-Pbist_tb.OWN_TABLE=1",
                    f"-Pbist_tb.ZERO_COLUMN_HALF={table.zero[0]}", f"-Pbist_tb.ZERO_ROW_HALF={table.zero[1] >> 2}",
                    f"-Pbist_tb.ONE_COLUMN_HALF={table.one[0]}", f"-Pbist_tb.ONE_ROW_HALF={table.one[1] >> 2}"]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    run_tool(command + [str(source) for source in sources], directory, name.replace(".vvp", "_compile.log"))
    return name


def run_tool(command, directory, log_name):
    log_path = Path(directory) / log_name
    try:
        with open(log_path, "w") as stream:
            process = subprocess.run(command, cwd=directory, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None
    if process.returncode != 0:
        tail = log_path.read_text(errors="replace").strip().splitlines()[-3:]
        raise BenchError(f"{command[0]} exited with status {process.returncode}, see {log_path}: "
                         + " / ".join(tail))


def simulate_case(directory, index, case, program, timing_path):
    stem = f"case{index}"
    margin_path = Path(directory) / f"{stem}_margins.txt"
    modelfiles.write_margins(margin_path, case.margins, comment=f"bist bench case: {case.name}")
    log_path = Path(directory) / f"{stem}.log"
    if log_path.exists():
        log_path.unlink()
    run_tool(["vvp", "-n", program, f"+margins={margin_path}", f"+timing={timing_path}", f"+log={log_path}"],
             directory, f"{stem}_vvp.log")
    if not log_path.is_file():
        raise BenchError(f"the testbench wrote no {log_path.name}")
    return parse_log(log_path.read_text(), log_path.name)


# die

def simulate_die(setting):
    sample.write_spiceinit(setting)
    rise_left, rise_right = sample.simulate_rises(setting)
    arrays, details = sample.measure(setting, CELLS, sample.GRID, rise_left, rise_right, "bist")
    sample.write_margins(setting, CELLS, sample.GRID, arrays, rise_left, rise_right, details)
    sample.remove_raw_files(setting, "bist")
    return arrays


def die_margins(arrays, table):
    result = repair.analyse(arrays["snm_zero"], arrays["snm_one"], arrays["wm_zero"], arrays["wm_one"], table)
    margins = modelfiles.DieMargins(
        *(arrays[name] for name in modelfiles.MARGIN_NAMES),
        *(arrays[name] for name in modelfiles.HOLD_NAMES),
        read_p2=result.read_p2, write_p2=result.write_p2,
    )
    return margins, result


def model_timing(setting):
    path = setting.directory / "model_timing.txt"
    modeltiming.write_timing(path, modeltiming.simulate_parameters(setting))
    return path


def run_cases(directory, cases, timing_path, sources=SOURCES):
    programs = {}
    failed = []
    logs = []
    for index, case in enumerate(cases):
        key = case.table if case.own_table else None
        if key not in programs:
            programs[key] = compile_testbench(directory, key, sources)
        log = simulate_case(directory, index, case, programs[key], timing_path)
        logs.append(log)
        failed += check_run(case, log)
    return logs, failed


def report(cases, logs, failed, result, pair):
    die, die_log = cases[0], logs[0]
    reference = march.run_bist(die.margins, die.table)
    print(f"failures = {len(failed)}", flush=True)
    print(f"read_snm_p2_mv = {result.read_p2 * 1e3:.3f}", flush=True)
    print(f"write_margin_p2_mv = {result.write_p2 * 1e3:.3f}", flush=True)
    print(f"weak_cells = {len(result.weak)}", flush=True)
    print(f"mixed_rows = {die_log.mixed_rows}", flush=True)
    print(f"first_pass_failing_cells = {len(reference.first.failing_cells)}", flush=True)
    print(f"second_pass_failing_cells = {len(reference.second.failing_cells)}", flush=True)
    print(f"passes_untuned = {int(die_log.first.empty)}", flush=True)
    print(f"passes_after_repair = {int(die_log.passed)}", flush=True)

    for line in failed:
        say(f"failed check, {line}")
    zero_cell, one_cell = pair
    say(f"review and mixed-row cases place die cell {zero_cell} (failing ZERO) and die cell {one_cell} (failing ONE)")
    for case, log in zip(cases, logs):
        say(f"{case.name}: first pass {log.first.text()}; retest tuning {log.accesses[-1].tune.text()}; "
            f"second pass {log.retest.text()}; kept tuning {log.tune.text()}; mixed rows {log.mixed_rows}; "
            f"{'passes' if log.passed else 'fails'} after repair; {log.cycles} cycles")
    for name, result in (("first", reference.first), ("second", reference.second)):
        cells = ", ".join(f"({row}, {column})" for row, column in sorted(result.failing_cells)) or "none"
        say(f"die cells failing the {name} pass: {cells}")


def run_bench(setting):
    product_table = repair.load_table(sample.REPAIR_TABLE)
    arrays = simulate_die(setting)
    margins, result = die_margins(arrays, product_table)
    modelfiles.write_margins(setting.directory / "model_margins.txt", margins,
                             comment=f"die of {CELLS} cells at {setting.corner}, seed {setting.seed}")
    timing_path = model_timing(setting)
    cases, pair = build_cases(margins, product_table)
    logs, failed = run_cases(setting.directory, cases, Path(timing_path).resolve())
    report(cases, logs, failed, result, pair)
    say(f"{CELLS} cells at {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V, seed {setting.seed}, "
        f"repair table {product_table.name()}")
    say(f"CPU time {sample.cpu_seconds():.0f} s")
    return failed


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        setting = sample.Setting.from_environment()
        run_bench(setting)
    except (BenchError, sample.BenchError, MeasureError) as error:
        say(f"bist bench failed: {error}", sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Weak-cell repair analysis of the Novarail mismatch sample.

Every margin is given in all 16 uniform tuning states, so the margin of any cell under
any set of TUNE bits is a lookup. We mark the weak cells against the untuned 2nd
percentiles, repair each weak cell on its own by the repair table to count lifts and
dropped neighbours, and then tune every macro for all its weak cells at once.
"""

import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .butterfly import worst
from .errors import MeasureError
from .statistics import percentile, sigma

STATES = 16
MACRO_SIZE = 16
MACRO_CELLS = MACRO_SIZE * MACRO_SIZE
WEAK_PERCENTILE = 2

VDDL, VDDR, GNDL, GNDR = 1, 2, 4, 8
RAIL_NAMES = {VDDL: "vddl", VDDR: "vddr", GNDL: "gndl", GNDR: "gndr"}

COLUMN_HALVES = {"none": 0, "vddl": VDDL, "vddr": VDDR, "both": VDDL | VDDR}
ROW_HALVES = {"none": 0, "gndl": GNDL, "gndr": GNDR, "both": GNDL | GNDR}


@dataclass(frozen=True)
class RepairTable:
    """Column bits and row bits that a ZERO and a ONE failure set; a mixed cell gets both repairs."""

    zero: tuple[int, int]
    one: tuple[int, int]

    def __post_init__(self):
        for value, (column, row) in (("zero", self.zero), ("one", self.one)):
            if column not in COLUMN_HALVES.values() or row not in ROW_HALVES.values():
                raise MeasureError(f"the {value.upper()} repair sets bits {column:#x} and {row:#x}, "
                                   "not a column half and a row half")

    def halves(self, failing) -> tuple[int, int]:
        if failing == "zero":
            return self.zero
        if failing == "one":
            return self.one
        if failing == "mixed":
            return self.zero[0] | self.one[0], self.zero[1] | self.one[1]
        raise MeasureError(f"no repair for a {failing!r} failure")

    def tunes_anything(self) -> bool:
        return any(self.zero + self.one)

    def name(self) -> str:
        def half(bits):
            return "+".join(RAIL_NAMES[bit] for bit in RAIL_NAMES if bits & bit) or "none"

        return f"ZERO {half(self.zero[0] | self.zero[1])}, ONE {half(self.one[0] | self.one[1])}"


# Crosshairs reference, section II.B
REFERENCE_TABLE = RepairTable(zero=(VDDL, GNDR), one=(VDDR, GNDL))


def load_table(path) -> RepairTable:
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"repair table {path} cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"repair table {path} is not JSON: {error}") from None

    def entry(value):
        halves = record.get(value) if isinstance(record, dict) else None
        if not isinstance(halves, dict) or set(halves) != {"column", "row"}:
            raise MeasureError(f"repair table {path} needs a column and a row half for {value.upper()}")
        column, row = halves["column"], halves["row"]
        if column not in COLUMN_HALVES:
            raise MeasureError(f"repair table {path}: column half {column!r} of {value.upper()} "
                               f"is not one of {', '.join(COLUMN_HALVES)}")
        if row not in ROW_HALVES:
            raise MeasureError(f"repair table {path}: row half {row!r} of {value.upper()} "
                               f"is not one of {', '.join(ROW_HALVES)}")
        return COLUMN_HALVES[column], ROW_HALVES[row]

    return RepairTable(zero=entry("zero"), one=entry("one"))


def all_tables() -> list[RepairTable]:
    """The 256 tables, each failure to any column half and any row half."""
    halves = list(itertools.product(COLUMN_HALVES.values(), ROW_HALVES.values()))
    return [RepairTable(zero=zero, one=one) for zero, one in itertools.product(halves, halves)]


@dataclass
class RepairResult:
    cells: int
    macros: int
    read_p2: float
    write_p2: float
    read_snm_mean: float
    read_snm_sigma: float
    write_mean: float
    write_sigma: float
    weak_read: int
    weak_write: int
    weak: list[int]
    failing: dict[int, str]
    lifted: list[int]
    lifted_pct: float
    dropped: list[dict]
    dropped_cells: int
    combined_lifted: int
    combined_new_failures: int
    half_shift: dict[str, dict[str, float]]
    weak_margins: dict[int, dict[str, float]] = field(default_factory=dict)
    combined_failures: list[int] = field(default_factory=list)


def cell_place(k) -> tuple[int, int, int]:
    k = int(k)
    if k < 0:
        raise MeasureError(f"cell index {k} is negative")
    return k // MACRO_CELLS, (k % MACRO_CELLS) // MACRO_SIZE, k % MACRO_SIZE


def rail_names(bits: int) -> str:
    return "+".join(name for bit, name in RAIL_NAMES.items() if bits & bit)


def _margins(name, values) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 2:
        raise MeasureError(f"{name} must be shaped (states, cells), got shape {values.shape}")
    if values.shape[0] < STATES:
        raise MeasureError(f"{name} has {values.shape[0]} tuning states, all {STATES} are needed")
    if values.shape[0] != STATES:
        raise MeasureError(f"{name} has {values.shape[0]} tuning states, expected {STATES}")
    if values.shape[1] < 2:
        raise MeasureError(f"{name} holds {values.shape[1]} cells, a sample needs more")
    if not np.all(np.isfinite(values)):
        bad = np.argwhere(~np.isfinite(values))[0]
        raise MeasureError(f"{name} is not finite in state {bad[0]} at cell {bad[1]}")
    return values


def analyse(snm_zero, snm_one, wm_zero, wm_one, table: RepairTable) -> RepairResult:
    snm_zero = _margins("snm_zero", snm_zero)
    snm_one = _margins("snm_one", snm_one)
    wm_zero = _margins("wm_zero", wm_zero)
    wm_one = _margins("wm_one", wm_one)
    if not snm_zero.shape == snm_one.shape == wm_zero.shape == wm_one.shape:
        raise MeasureError("the four margin arrays differ in shape")
    cells = snm_zero.shape[1]

    read, read_failing = worst(snm_zero, snm_one)
    write, write_failing = worst(wm_zero, wm_one)
    margins = {"read": read, "write": write}

    # weak cells, untuned
    thresholds = {
        "read": percentile(read[0], WEAK_PERCENTILE),
        "write": percentile(write[0], WEAK_PERCENTILE),
    }
    weak_in = {name: margins[name][0] < thresholds[name] for name in margins}
    weak_mask = weak_in["read"] | weak_in["write"]
    weak = [int(k) for k in np.flatnonzero(weak_mask)]
    if not weak:
        raise MeasureError("no cell lies below the 2nd percentile, the sample is degenerate")

    failing = {}
    for k in weak:
        values = set()
        if weak_in["read"][k]:
            values.add(str(read_failing[0, k]))
        if weak_in["write"][k]:
            values.add(str(write_failing[0, k]))
        failing[k] = values.pop() if len(values) == 1 else "mixed"

    def weak_margins_clear(k, state) -> bool:
        return all(
            margins[name][state, k] > thresholds[name] for name in margins if weak_in[name][k]
        )

    def falls(k, state) -> list[str]:
        return [name for name in margins if margins[name][state, k] < thresholds[name]]

    # each weak cell repaired on its own
    lifted = []
    weak_margins = {}
    dropped = []
    for k in weak:
        column_bits, row_bits = table.halves(failing[k])
        state = column_bits | row_bits
        if failing[k] != "mixed" and weak_margins_clear(k, state):
            lifted.append(k)
        weak_margins[k] = {
            "read": float(read[0, k]),
            "write": float(write[0, k]),
            "read_repaired": float(read[state, k]),
            "write_repaired": float(write[state, k]),
        }

        macro, row, column = cell_place(k)
        base = macro * MACRO_CELLS
        neighbours = [
            ("column", column_bits, base + other * MACRO_SIZE + column) for other in range(MACRO_SIZE) if other != row
        ]
        neighbours += [
            ("row", row_bits, base + row * MACRO_SIZE + other) for other in range(MACRO_SIZE) if other != column
        ]
        for half, bits, j in neighbours:
            if j >= cells or weak_mask[j]:
                continue
            for name in falls(j, bits):
                j_macro, j_row, j_column = cell_place(j)
                dropped.append({
                    "cell": j,
                    "macro": j_macro,
                    "row": j_row,
                    "column": j_column,
                    "weak_cell": k,
                    "half": half,
                    "state": bits,
                    "rails": rail_names(bits),
                    "margin": name,
                    "value": float(margins[name][bits, j]),
                    "percentile": thresholds[name],
                    "untuned_distance": float(margins[name][0, j] - thresholds[name]),
                })

    # every weak cell of a macro tuned together
    macros = (cells + MACRO_CELLS - 1) // MACRO_CELLS
    column_tune = np.zeros((macros, MACRO_SIZE), dtype=int)
    row_tune = np.zeros((macros, MACRO_SIZE), dtype=int)
    for k in weak:
        macro, row, column = cell_place(k)
        column_bits, row_bits = table.halves(failing[k])
        column_tune[macro, column] |= column_bits
        row_tune[macro, row] |= row_bits
    places = np.array([cell_place(k) for k in range(cells)])
    combined_state = column_tune[places[:, 0], places[:, 2]] | row_tune[places[:, 0], places[:, 1]]

    combined_lifted = sum(1 for k in weak if failing[k] != "mixed" and weak_margins_clear(k, combined_state[k]))
    combined_failures = [k for k in range(cells) if not weak_mask[k] and falls(k, combined_state[k])]

    # mean shift of each half-tuning
    half_shift = {}
    for bit, name in RAIL_NAMES.items():
        half_shift[name] = {
            "read_zero": float(np.mean(snm_zero[bit] - snm_zero[0])),
            "read_one": float(np.mean(snm_one[bit] - snm_one[0])),
            "write_zero": float(np.mean(wm_zero[bit] - wm_zero[0])),
            "write_one": float(np.mean(wm_one[bit] - wm_one[0])),
        }

    dropped.sort(key=lambda entry: (entry["cell"], entry["weak_cell"], entry["half"], entry["margin"]))
    return RepairResult(
        cells=cells,
        macros=macros,
        read_p2=thresholds["read"],
        write_p2=thresholds["write"],
        read_snm_mean=float(np.mean(read[0])),
        read_snm_sigma=sigma(read[0]),
        write_mean=float(np.mean(write[0])),
        write_sigma=sigma(write[0]),
        weak_read=int(weak_in["read"].sum()),
        weak_write=int(weak_in["write"].sum()),
        weak=weak,
        failing=failing,
        lifted=lifted,
        lifted_pct=100.0 * len(lifted) / len(weak),
        dropped=dropped,
        dropped_cells=len({entry["cell"] for entry in dropped}),
        combined_lifted=combined_lifted,
        combined_new_failures=len(combined_failures),
        half_shift=half_shift,
        weak_margins=weak_margins,
        combined_failures=combined_failures,
    )


def report_lines(result: RepairResult) -> list[str]:
    def mv(volts) -> str:
        return f"{volts * 1e3:.1f} mV"

    lines = [
        f"sample of {result.cells} cells in {result.macros} virtual macros",
        f"read SNM untuned: mean {mv(result.read_snm_mean)}, sigma {mv(result.read_snm_sigma)}, "
        f"2nd percentile {mv(result.read_p2)}, {result.weak_read} cells below",
        f"write margin untuned: mean {mv(result.write_mean)}, sigma {mv(result.write_sigma)}, "
        f"2nd percentile {mv(result.write_p2)}, {result.weak_write} cells below",
        f"weak cells {len(result.weak)}, lifted {len(result.lifted)} ({result.lifted_pct:.1f}%), "
        f"dropped neighbours {result.dropped_cells}",
    ]

    for name, shifts in result.half_shift.items():
        lines.append(
            f"half-tuning {name.upper()} mean shift: read ZERO {mv(shifts['read_zero'])}, "
            f"read ONE {mv(shifts['read_one'])}, write ZERO {mv(shifts['write_zero'])}, "
            f"write ONE {mv(shifts['write_one'])}"
        )

    lifted = set(result.lifted)
    for k in result.weak:
        macro, row, column = cell_place(k)
        margins = result.weak_margins[k]
        lines.append(
            f"weak cell {k} (macro {macro}, row {row}, column {column}) fails {result.failing[k].upper()}: "
            f"read {mv(margins['read'])}, write {mv(margins['write'])} untuned, "
            f"read {mv(margins['read_repaired'])}, write {mv(margins['write_repaired'])} repaired, "
            + ("lifted" if k in lifted else "not lifted")
        )

    for entry in result.dropped:
        lines.append(
            f"dropped cell {entry['cell']} (macro {entry['macro']}, row {entry['row']}, column {entry['column']}) "
            f"by the {entry['half']} half ({entry['rails'].upper()}) of weak cell {entry['weak_cell']}: "
            f"{entry['margin']} {mv(entry['value'])} against {mv(entry['percentile'])}, "
            f"untuned {mv(entry['untuned_distance'])} above"
        )

    lines.append(
        f"combined repair per macro: {result.combined_lifted} of {len(result.weak)} weak cells lifted, "
        f"{result.combined_new_failures} other cells below a percentile"
    )
    return lines


def neighbours(weak, cells) -> list[int]:
    """Cells that share only the row or only the column of some weak cell in its macro."""
    weak_set = set(int(k) for k in weak)
    found = set()
    for k in weak_set:
        macro, row, column = cell_place(k)
        base = macro * MACRO_CELLS
        for other in range(MACRO_SIZE):
            found.add(base + other * MACRO_SIZE + column)
            found.add(base + row * MACRO_SIZE + other)
    return sorted(j for j in found if j < cells and j not in weak_set)


def neighbour_density(snm_zero, snm_one, wm_zero, wm_one, result: RepairResult) -> dict[str, int]:
    """Untuned neighbours of weak cells lying within one sigma above the 2nd percentile, per data value.

    The sigma and percentile are those of the worse margin over both data values, as the
    weak and dropped cells are judged against them.
    """
    arrays = {"read_zero": snm_zero, "read_one": snm_one, "write_zero": wm_zero, "write_one": wm_one}
    arrays = {name: _margins(name, values) for name, values in arrays.items()}
    near = neighbours(result.weak, result.cells)
    if not near:
        raise MeasureError("no cell shares a row or a column with a weak cell")
    density = {"neighbours": len(near)}
    for name, values in arrays.items():
        if values.shape[1] != result.cells:
            raise MeasureError(f"{name} holds {values.shape[1]} cells, the repair result {result.cells}")
        if name.startswith("read"):
            low, width = result.read_p2, result.read_snm_sigma
        else:
            low, width = result.write_p2, result.write_sigma
        untuned = values[0, near]
        density[name] = int(np.sum((untuned >= low) & (untuned < low + width)))
    return density

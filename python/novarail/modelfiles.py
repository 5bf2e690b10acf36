"""Margin file of the real-number model: one die of 256 cells in all 16 tuning states."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError

STATES = 16
SIZE = 16
CELLS = SIZE * SIZE

MARGIN_NAMES = ("snm_zero", "snm_one", "wm_zero", "wm_one")
HOLD_NAMES = ("hold_zero", "hold_one")


@dataclass
class DieMargins:
    """Margins in volts, indexed by die cell k (row k div 16, column k mod 16)."""

    snm_zero: np.ndarray
    snm_one: np.ndarray
    wm_zero: np.ndarray
    wm_one: np.ndarray
    hold_zero: np.ndarray
    hold_one: np.ndarray
    read_p2: float
    write_p2: float

    def __post_init__(self):
        for name in MARGIN_NAMES:
            setattr(self, name, _checked(name, getattr(self, name), (STATES, CELLS)))
        for name in HOLD_NAMES:
            setattr(self, name, _checked(name, getattr(self, name), (CELLS,)))
        for name in ("read_p2", "write_p2"):
            value = float(getattr(self, name))
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            setattr(self, name, value)

    def rearranged(self, order) -> "DieMargins":
        """The die with position k holding the cell order[k]; the percentiles stay the die's."""
        order = np.asarray(order, dtype=int)
        if order.shape != (CELLS,) or order.min() < 0 or order.max() >= CELLS:
            raise MeasureError(f"a rearrangement needs {CELLS} cell indices of the die")
        return DieMargins(
            *(getattr(self, name)[:, order] for name in MARGIN_NAMES),
            *(getattr(self, name)[order] for name in HOLD_NAMES),
            read_p2=self.read_p2,
            write_p2=self.write_p2,
        )


def _checked(name, values, shape):
    values = np.asarray(values, dtype=float)
    if values.shape != shape:
        raise MeasureError(f"{name} is shaped {values.shape}, the model needs {shape}")
    if not np.all(np.isfinite(values)):
        bad = tuple(int(i) for i in np.argwhere(~np.isfinite(values))[0])
        raise MeasureError(f"{name} is not finite at {bad}")
    return values


def place(k) -> tuple[int, int]:
    k = int(k)
    return (k % CELLS) // SIZE, k % SIZE


def write_margins(path, margins: DieMargins, comment=None):
    lines = ["# Novarail model margins in volts, written by python/novarail/modelfiles.py"]
    if comment:
        lines += [f"# {line}" for line in comment.splitlines()]
    lines += [f"read_p2 {margins.read_p2:.9g}", f"write_p2 {margins.write_p2:.9g}"]
    for k in range(CELLS):
        row, column = place(k)
        lines.append(f"hold {row} {column} {margins.hold_zero[k]:.9g} {margins.hold_one[k]:.9g}")
    for state in range(STATES):
        for k in range(CELLS):
            row, column = place(k)
            values = " ".join(f"{getattr(margins, name)[state, k]:.9g}" for name in MARGIN_NAMES)
            lines.append(f"cell {state} {row} {column} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_margins(path) -> DieMargins:
    """Parse a margin file as the model does: every parameter, hold line and cell line exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"margin file {path} cannot be read: {error}") from None

    scalars = {}
    holds = {}
    cells = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path} line {number}"
        try:
            if words[0] in ("read_p2", "write_p2") and len(words) == 2:
                key, store, value = words[0], scalars, float(words[1])
            elif words[0] == "hold" and len(words) == 5:
                key = _index(words[1:3], SIZE, where)
                store, value = holds, tuple(float(word) for word in words[3:])
            elif words[0] == "cell" and len(words) == 8:
                key = (_index(words[1:2], STATES, where)[0], *_index(words[2:4], SIZE, where))
                store, value = cells, tuple(float(word) for word in words[4:])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{where} is not a margin line: {line.strip()!r}") from None
        if key in store:
            raise MeasureError(f"{where} repeats {words[0]} {key}")
        store[key] = value

    for name in ("read_p2", "write_p2"):
        if name not in scalars:
            raise MeasureError(f"{path} lacks {name}")
    if len(holds) != CELLS:
        raise MeasureError(f"{path} holds {len(holds)} hold lines, {CELLS} needed")
    if len(cells) != STATES * CELLS:
        every = {(state, row, column) for state in range(STATES) for row in range(SIZE) for column in range(SIZE)}
        missing = min(every - set(cells))
        raise MeasureError(f"{path} holds {len(cells)} cell lines, {STATES * CELLS} needed "
                           f"(state {missing[0]}, row {missing[1]}, column {missing[2]} is missing)")

    arrays = {name: np.zeros((STATES, CELLS)) for name in MARGIN_NAMES}
    hold = np.zeros((2, CELLS))
    for k in range(CELLS):
        hold[:, k] = holds[place(k)]
        for state in range(STATES):
            for name, value in zip(MARGIN_NAMES, cells[(state, *place(k))]):
                arrays[name][state, k] = value
    return DieMargins(**arrays, hold_zero=hold[0], hold_one=hold[1],
                      read_p2=scalars["read_p2"], write_p2=scalars["write_p2"])


def _index(words, limit, where):
    values = tuple(int(word) for word in words)
    if any(not 0 <= value < limit for value in values):
        raise MeasureError(f"{where}: index {values} lies outside 0 to {limit - 1}")
    return values

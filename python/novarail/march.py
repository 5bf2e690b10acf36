"""March C- on the model's cells, the failure records it leaves and the repair the BIST derives from them."""

from dataclasses import dataclass, field

import numpy as np

from .errors import MeasureError
from .modelfiles import SIZE, DieMargins
from .repair import GNDL, GNDR, VDDL, VDDR, RepairTable

WORD_MASK = (1 << SIZE) - 1

# March C-: direction and operations of each element
ELEMENTS = (
    ("up", ("w0",)),
    ("up", ("r0", "w1")),
    ("up", ("r1", "w0")),
    ("down", ("r0", "w1")),
    ("down", ("r1", "w0")),
    ("up", ("r0",)),
)


@dataclass(frozen=True)
class Access:
    """One memory access. For a read, word is the word that March C- expects."""

    write: bool
    address: int
    word: int

    def text(self) -> str:
        return f"{'write' if self.write else 'read'} {self.address} {self.word:04x}"


def march_pass() -> list[Access]:
    accesses = []
    for direction, operations in ELEMENTS:
        addresses = range(SIZE) if direction == "up" else range(SIZE - 1, -1, -1)
        for address in addresses:
            for operation in operations:
                word = WORD_MASK if operation[1] == "1" else 0
                accesses.append(Access(operation[0] == "w", address, word))
    return accesses


def bits(vector) -> list[int]:
    return [i for i in range(SIZE) if vector >> i & 1]


@dataclass(frozen=True)
class Tune:
    vddl: int = 0
    vddr: int = 0
    gndl: int = 0
    gndr: int = 0

    def __post_init__(self):
        for name in ("vddl", "vddr", "gndl", "gndr"):
            value = getattr(self, name)
            if not 0 <= value <= WORD_MASK:
                raise MeasureError(f"TUNE_{name.upper()} of {value:#x} is not a 16-bit bus")

    def state(self, row, column) -> int:
        return ((self.vddl >> column & 1) * VDDL | (self.vddr >> column & 1) * VDDR
                | (self.gndl >> row & 1) * GNDL | (self.gndr >> row & 1) * GNDR)

    def text(self) -> str:
        return f"VDDL {self.vddl:04x}, VDDR {self.vddr:04x}, GNDL {self.gndl:04x}, GNDR {self.gndr:04x}"


@dataclass(frozen=True)
class Record:
    zero_rows: int = 0
    zero_columns: int = 0
    one_rows: int = 0
    one_columns: int = 0

    @property
    def mixed_rows(self) -> int:
        return bin(self.zero_rows & self.one_rows).count("1")

    @property
    def empty(self) -> bool:
        return not (self.zero_rows or self.zero_columns or self.one_rows or self.one_columns)

    def text(self) -> str:
        return (f"ZERO rows {self.zero_rows:04x} columns {self.zero_columns:04x}, "
                f"ONE rows {self.one_rows:04x} columns {self.one_columns:04x}")


@dataclass
class PassResult:
    record: Record
    reads: list[int | None]
    failing_cells: set[tuple[int, int]] = field(default_factory=set)


class ModelArray:
    """The model's cells: a read below read_p2 flips the cell, a write below write_p2 leaves it alone."""

    def __init__(self, margins: DieMargins):
        self.margins = margins
        self.values = (margins.hold_one > margins.hold_zero).astype(int).reshape(SIZE, SIZE)

    def read(self, row, tune: Tune) -> int:
        word = 0
        for column in range(SIZE):
            k = row * SIZE + column
            state = tune.state(row, column)
            value = self.values[row, column]
            margin = self.margins.snm_one if value else self.margins.snm_zero
            if margin[state, k] < self.margins.read_p2:
                value = 1 - value
                self.values[row, column] = value
            word |= int(value) << column
        return word

    def write(self, row, word, tune: Tune):
        for column in range(SIZE):
            k = row * SIZE + column
            value = word >> column & 1
            margin = self.margins.wm_one if value else self.margins.wm_zero
            if margin[tune.state(row, column), k] >= self.margins.write_p2:
                self.values[row, column] = value

    def run_pass(self, tune: Tune) -> PassResult:
        zero_rows = zero_columns = one_rows = one_columns = 0
        reads = []
        failing = set()
        for access in march_pass():
            if access.write:
                self.write(access.address, access.word, tune)
                reads.append(None)
                continue
            word = self.read(access.address, tune)
            reads.append(word)
            for column in bits(word ^ access.word):
                failing.add((access.address, column))
                if access.word >> column & 1:
                    one_rows |= 1 << access.address
                    one_columns |= 1 << column
                else:
                    zero_rows |= 1 << access.address
                    zero_columns |= 1 << column
        return PassResult(Record(zero_rows, zero_columns, one_rows, one_columns), reads, failing)


def repair(record: Record, table: RepairTable) -> Tune:
    """TUNE buses from a first-pass record. A row with both kinds takes the ZERO row half alone."""
    column_bits = [0] * SIZE
    row_bits = [0] * SIZE
    for column in bits(record.zero_columns):
        column_bits[column] |= table.zero[0]
    for column in bits(record.one_columns):
        column_bits[column] |= table.one[0]
    for row in bits(record.zero_rows):
        row_bits[row] |= table.zero[1]
    for row in bits(record.one_rows & ~record.zero_rows):
        row_bits[row] |= table.one[1]

    def bus(values, bit):
        return sum(1 << i for i, value in enumerate(values) if value & bit)

    return Tune(bus(column_bits, VDDL), bus(column_bits, VDDR), bus(row_bits, GNDL), bus(row_bits, GNDR))


def confirmed(tune: Tune, retest: Record) -> Tune:
    """The tuning left after the retest: rows and columns that failed it lose their halves."""
    rows = WORD_MASK & ~(retest.zero_rows | retest.one_rows)
    columns = WORD_MASK & ~(retest.zero_columns | retest.one_columns)
    return Tune(tune.vddl & columns, tune.vddr & columns, tune.gndl & rows, tune.gndr & rows)


@dataclass
class BistRun:
    first: PassResult
    retest_tune: Tune
    second: PassResult

    @property
    def tune(self) -> Tune:
        """TUNE buses when done rises."""
        return confirmed(self.retest_tune, self.second.record)

    @property
    def passed(self) -> bool:
        return self.second.record.empty

    @property
    def mixed_rows(self) -> int:
        return self.first.record.mixed_rows


def run_bist(margins: DieMargins, table: RepairTable) -> BistRun:
    """Both passes from power-up, the second in the state that the first leaves the cells in."""
    array = ModelArray(margins)
    first = array.run_pass(Tune())
    retest_tune = repair(first.record, table)
    return BistRun(first, retest_tune, array.run_pass(retest_tune))

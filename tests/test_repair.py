import json
from pathlib import Path

import numpy as np
import pytest

from novarail.errors import MeasureError
from novarail import repair
from novarail.repair import (REFERENCE_TABLE, RepairTable, all_tables, analyse, cell_place, load_table,
                             neighbour_density, neighbours, report_lines)

CELLS = 512
STATES = np.arange(16)
BITS = (STATES[:, None] >> np.arange(4)) & 1
VDDL, VDDR, GNDL, GNDR = BITS.T

# Every half-tuning moves the ZERO margins of every cell one way and the ONE margins the
# other: VDDL and GNDR help ZERO, VDDR and GNDL help ONE, by 10 mV in read and 20 mV in write.
READ_SHIFT = 0.01 * (VDDL + GNDR - VDDR - GNDL)
WRITE_SHIFT = 0.02 * (VDDL + GNDR - VDDR - GNDL)


def index(macro, row, column):
    return macro * 256 + row * 16 + column


# weak cells, all in macro 0
A = index(0, 2, 5)     # read ZERO, lifted
B = index(0, 9, 11)    # write ONE, lifted
C = index(0, 4, 8)     # read ZERO, too weak to lift
D = index(0, 12, 1)    # read ZERO and write ONE, mixed
E = index(0, 6, 14)    # read and write ZERO, lifted
# neighbours
G = index(0, 7, 5)     # column of A, read ONE drops under VDDL
H = index(0, 9, 3)     # row of B, write ZERO drops under GNDL
I = index(0, 2, 11)    # row of A and column of B, falls only under both halves
J = index(0, 4, 5)     # column of A and row of C, dropped twice
F = index(1, 2, 7)     # row 2 in macro 1, would drop under the GNDR of A
READ_FLOOR = [index(1, 10, column) for column in range(10)]
WRITE_FLOOR = [index(1, 11, column) for column in range(10)]


def sample():
    untuned = {
        "snm_zero": np.full(CELLS, 0.30),
        "snm_one": np.full(CELLS, 0.31),
        "wm_zero": np.full(CELLS, 0.40),
        "wm_one": np.full(CELLS, 0.41),
    }

    def put(cell, **values):
        for name, value in values.items():
            untuned[name][cell] = value

    # With 14 read margins at or below 180 mV and 13 write margins at or below 300 mV,
    # the 11th and 12th smallest of 512 are exactly those values, and so are the 2nd percentiles.
    for cell in READ_FLOOR:
        put(cell, snm_zero=0.18, snm_one=0.18)
    for cell in WRITE_FLOOR:
        put(cell, wm_zero=0.30, wm_one=0.30)

    put(A, snm_zero=0.165)
    put(B, wm_one=0.27)
    put(C, snm_zero=0.10)
    put(D, snm_zero=0.12, wm_one=0.25)
    put(E, snm_zero=0.165, wm_zero=0.28)
    put(G, snm_one=0.185)
    put(H, wm_zero=0.31)
    put(J, snm_one=0.185)
    put(F, snm_one=0.185)

    margins = {}
    for name, values in untuned.items():
        shift = READ_SHIFT if name.startswith("snm") else WRITE_SHIFT
        sign = 1 if name.endswith("zero") else -1
        margins[name] = values[None, :] + sign * shift[:, None]

    # Only multi-bit states get cell-specific values, so the single-bit shifts stay exact.
    # D would clear in either repair state, and I fails only with VDDR and GNDR together.
    for state in (6, 9, 15):
        for name in margins:
            margins[name][state, D] = 0.5
    margins["snm_zero"][10, I] = 0.15
    return margins


def test_cell_place():
    assert cell_place(0) == (0, 0, 0)
    assert cell_place(37) == (0, 2, 5)
    assert cell_place(256 + 16 * 15 + 15) == (1, 15, 15)
    assert cell_place(1999) == (7, 12, 15)


def test_weak_cells_lifts_and_drops():
    margins = sample()
    result = analyse(margins["snm_zero"], margins["snm_one"], margins["wm_zero"], margins["wm_one"], REFERENCE_TABLE)

    assert result.read_p2 == pytest.approx(0.18, abs=1e-12)
    assert result.write_p2 == pytest.approx(0.30, abs=1e-12)
    assert result.weak_read == 4
    assert result.weak_write == 3
    assert result.weak == sorted([A, B, C, D, E])
    assert result.failing == {A: "zero", B: "one", C: "zero", D: "mixed", E: "zero"}
    assert result.lifted == sorted([A, B, E])
    assert result.lifted_pct == pytest.approx(60.0)

    events = [(entry["cell"], entry["weak_cell"], entry["half"], entry["margin"]) for entry in result.dropped]
    assert events == sorted([
        (G, A, "column", "read"),
        (H, B, "row", "write"),
        (J, A, "column", "read"),
        (J, C, "row", "read"),
    ])
    assert result.dropped_cells == 3
    distances = {(entry["cell"], entry["weak_cell"]): entry["untuned_distance"] for entry in result.dropped}
    assert distances[(G, A)] == pytest.approx(0.005)
    assert distances[(H, B)] == pytest.approx(0.01)
    first = result.dropped[0]
    assert (first["macro"], first["row"], first["column"]) == cell_place(first["cell"])

    assert result.combined_lifted == 3
    assert result.combined_new_failures == 4
    assert result.combined_failures == sorted([G, H, I, J])


def test_half_shift_and_statistics():
    margins = sample()
    result = analyse(margins["snm_zero"], margins["snm_one"], margins["wm_zero"], margins["wm_one"], REFERENCE_TABLE)

    assert result.half_shift["vddl"] == pytest.approx(
        {"read_zero": 0.01, "read_one": -0.01, "write_zero": 0.02, "write_one": -0.02})
    assert result.half_shift["gndl"] == pytest.approx(
        {"read_zero": -0.01, "read_one": 0.01, "write_zero": -0.02, "write_one": 0.02})
    assert result.half_shift["vddr"]["write_one"] == pytest.approx(0.02)
    assert result.half_shift["gndr"]["read_zero"] == pytest.approx(0.01)

    read = np.minimum(margins["snm_zero"][0], margins["snm_one"][0])
    assert result.read_snm_mean == pytest.approx(read.mean())
    assert result.read_snm_sigma == pytest.approx(read.std(ddof=1))


def test_report_lines_carry_no_figures():
    margins = sample()
    lines = report_lines(analyse(margins["snm_zero"], margins["snm_one"], margins["wm_zero"], margins["wm_one"],
                                 REFERENCE_TABLE))
    assert lines and not any("=" in line for line in lines)
    text = "\n".join(lines)
    assert "lifted 3 (60.0%)" in text
    assert f"dropped cell {G} (macro 0, row 7, column 5)" in text
    assert "untuned 5.0 mV above" in text


def test_partial_last_macro():
    margins = {name: values[:, :300].copy() for name, values in sample().items()}
    margins["snm_zero"][:, 290] -= 0.2
    result = analyse(margins["snm_zero"], margins["snm_one"], margins["wm_zero"], margins["wm_one"], REFERENCE_TABLE)
    assert cell_place(290) == (1, 2, 2)
    assert 290 in result.weak
    assert all(entry["cell"] < 300 for entry in result.dropped)


def test_refused_samples():
    margins = sample()
    arrays = [margins[name] for name in ("snm_zero", "snm_one", "wm_zero", "wm_one")]
    with pytest.raises(MeasureError, match="tuning states"):
        analyse(*(values[:15] for values in arrays), REFERENCE_TABLE)
    with pytest.raises(MeasureError, match="shaped"):
        analyse(arrays[0][0], *arrays[1:], REFERENCE_TABLE)
    broken = arrays[2].copy()
    broken[3, 40] = np.nan
    with pytest.raises(MeasureError, match="state 3 at cell 40"):
        analyse(arrays[0], arrays[1], broken, arrays[3], REFERENCE_TABLE)
    flat = np.full((16, 100), 0.2)
    with pytest.raises(MeasureError, match="no cell"):
        analyse(flat, flat, flat, flat, REFERENCE_TABLE)


# repair tables

ROW_ONLY = RepairTable(zero=(0, repair.GNDR), one=(0, repair.GNDL))


def test_row_only_table_halves_the_shift_and_spares_the_columns():
    margins = sample()
    result = analyse(margins["snm_zero"], margins["snm_one"], margins["wm_zero"], margins["wm_one"], ROW_ONLY)

    # one half gives 10 mV of read and 20 mV of write, short of every weak cell's gap
    assert result.lifted == [] and result.lifted_pct == 0.0
    events = [(entry["cell"], entry["weak_cell"], entry["half"], entry["margin"]) for entry in result.dropped]
    assert events == sorted([(H, B, "row", "write"), (J, C, "row", "read")])
    assert all(entry["state"] in (repair.GNDL, repair.GNDR) for entry in result.dropped)


def test_table_halves():
    assert REFERENCE_TABLE.halves("zero") == (repair.VDDL, repair.GNDR)
    assert REFERENCE_TABLE.halves("one") == (repair.VDDR, repair.GNDL)
    assert REFERENCE_TABLE.halves("mixed") == (repair.VDDL | repair.VDDR, repair.GNDL | repair.GNDR)
    assert ROW_ONLY.halves("mixed") == (0, repair.GNDL | repair.GNDR)
    assert ROW_ONLY.name() == "ZERO gndr, ONE gndl"
    with pytest.raises(MeasureError, match="no repair"):
        ROW_ONLY.halves("none")
    with pytest.raises(MeasureError, match="column half"):
        RepairTable(zero=(repair.GNDL, repair.GNDR), one=(0, repair.GNDL))
    with pytest.raises(MeasureError, match="row half"):
        RepairTable(zero=(0, repair.GNDR), one=(0, repair.VDDL))


def test_all_tables():
    tables = all_tables()
    assert len(tables) == len(set(tables)) == 256
    assert sum(table.tunes_anything() for table in tables) == 255
    assert REFERENCE_TABLE in tables and ROW_ONLY in tables


def test_load_table(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"zero": {"column": "none", "row": "gndr"}, "one": {"column": "both", "row": "gndl"}}))
    assert load_table(path) == RepairTable(zero=(0, repair.GNDR), one=(repair.VDDL | repair.VDDR, repair.GNDL))


def test_committed_table_loads():
    table = load_table(Path(__file__).resolve().parent.parent / "benches" / "repair_table.json")
    assert table.tunes_anything()


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("{zero: gndr}", "not JSON"),
    (json.dumps({"zero": {"column": "none", "row": "gndr"}}), "for ONE"),
    (json.dumps({"zero": {"column": "gndl", "row": "gndr"}, "one": {"column": "none", "row": "gndl"}}), "column half"),
    (json.dumps({"zero": {"column": "none", "row": "vddr"}, "one": {"column": "none", "row": "gndl"}}), "row half"),
    (json.dumps({"zero": {"column": "none"}, "one": {"column": "none", "row": "gndl"}}), "for ZERO"),
    (json.dumps([1, 2]), "for ZERO"),
])
def test_refused_tables(tmp_path, text, message):
    path = tmp_path / "table.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        load_table(path)


def test_neighbour_density():
    margins = sample()
    arrays = [margins[name] for name in ("snm_zero", "snm_one", "wm_zero", "wm_one")]
    result = analyse(*arrays, REFERENCE_TABLE)

    # five weak rows and five weak columns of macro 0 hold 135 cells, five of them weak
    near = neighbours(result.weak, result.cells)
    assert len(near) == 130 and not set(near) & set(result.weak)
    assert all(cell_place(j)[0] == 0 for j in near)

    # G and J lie 5 mV above the read percentile at ONE, H 10 mV above the write one at ZERO
    assert 0.005 < result.read_snm_sigma and 0.01 < result.write_sigma
    density = neighbour_density(*arrays, result)
    assert density == {"neighbours": 130, "read_zero": 0, "read_one": 2, "write_zero": 1, "write_one": 0}

    with pytest.raises(MeasureError, match="holds 300 cells"):
        neighbour_density(*(values[:, :300] for values in arrays), result)

import numpy as np
import pytest

from novarail import modelfiles
from novarail.errors import MeasureError
from novarail.modelfiles import CELLS, STATES, DieMargins


def die():
    # each value names its own array, state and cell, so a swapped row or column shows
    k = np.arange(CELLS)
    state = np.arange(STATES)[:, None]
    return DieMargins(
        snm_zero=0.1 + 1e-6 * k + 1e-2 * state,
        snm_one=0.2 + 1e-6 * k + 1e-2 * state,
        wm_zero=0.3 + 1e-6 * k + 1e-2 * state,
        wm_one=0.4 + 1e-6 * k + 1e-2 * state,
        hold_zero=0.25 + 1e-6 * k,
        hold_one=0.26 - 1e-6 * k,
        read_p2=0.123,
        write_p2=0.234,
    )


def lines_of(path, kind):
    return [line.split() for line in path.read_text().splitlines() if line.split()[:1] == [kind]]


def test_cells_land_on_their_rows_and_columns(tmp_path):
    path = tmp_path / "margins.txt"
    modelfiles.write_margins(path, die())
    assert len(lines_of(path, "hold")) == 256
    assert len(lines_of(path, "cell")) == 4096

    # cell 37 is row 2, column 5, and cell 155 is row 9, column 11
    cells = {tuple(int(word) for word in line[1:4]): [float(word) for word in line[4:]] for line in lines_of(path, "cell")}
    assert cells[(10, 2, 5)] == pytest.approx([0.2 + 37e-6, 0.3 + 37e-6, 0.4 + 37e-6, 0.5 + 37e-6])
    assert cells[(3, 9, 11)] == pytest.approx([0.13 + 155e-6, 0.23 + 155e-6, 0.33 + 155e-6, 0.43 + 155e-6])
    holds = {tuple(int(word) for word in line[1:3]): [float(word) for word in line[3:]] for line in lines_of(path, "hold")}
    assert holds[(9, 11)] == pytest.approx([0.25 + 155e-6, 0.26 - 155e-6])
    assert holds[(11, 9)] == pytest.approx([0.25 + 185e-6, 0.26 - 185e-6])

    text = path.read_text()
    assert "read_p2 0.123\n" in text and "write_p2 0.234\n" in text


def test_round_trip(tmp_path):
    path = tmp_path / "margins.txt"
    original = die()
    modelfiles.write_margins(path, original)
    back = modelfiles.read_margins(path)
    for name in modelfiles.MARGIN_NAMES + modelfiles.HOLD_NAMES:
        assert np.allclose(getattr(back, name), getattr(original, name), rtol=0, atol=1e-12)
    assert (back.read_p2, back.write_p2) == (0.123, 0.234)


def test_rearranged_moves_every_array():
    original = die()
    order = np.arange(CELLS)
    order[37], order[155] = 155, 37
    moved = original.rearranged(order)
    assert moved.snm_one[4, 37] == original.snm_one[4, 155]
    assert moved.hold_one[155] == original.hold_one[37]
    assert moved.read_p2 == original.read_p2


@pytest.mark.parametrize("change", [
    lambda values: values[:15],
    lambda values: values[:, :255],
    lambda values: np.concatenate([values, values], axis=1),
    lambda values: values.T,
])
def test_wrong_shape_fails(change):
    values = die()
    with pytest.raises(MeasureError):
        DieMargins(change(values.snm_zero), values.snm_one, values.wm_zero, values.wm_one,
                   values.hold_zero, values.hold_one, values.read_p2, values.write_p2)


def test_nan_fails():
    values = die()
    values.wm_one[7, 100] = np.nan
    with pytest.raises(MeasureError, match="wm_one"):
        DieMargins(values.snm_zero, values.snm_one, values.wm_zero, values.wm_one,
                   values.hold_zero, values.hold_one, values.read_p2, values.write_p2)
    hold = values.hold_one.copy()
    hold[3] = np.inf
    with pytest.raises(MeasureError):
        DieMargins(values.snm_zero, values.snm_one, values.wm_zero, die().wm_one,
                   values.hold_zero, hold, values.read_p2, values.write_p2)
    with pytest.raises(MeasureError):
        DieMargins(values.snm_zero, values.snm_one, values.wm_zero, die().wm_one,
                   values.hold_zero, values.hold_one, float("nan"), values.write_p2)


def test_missing_state_or_repeated_line_fails(tmp_path):
    path = tmp_path / "margins.txt"
    modelfiles.write_margins(path, die())
    lines = path.read_text().splitlines()

    without = [line for line in lines if not line.startswith("cell 10 ")]
    (tmp_path / "no10.txt").write_text("\n".join(without) + "\n")
    with pytest.raises(MeasureError, match="state 10"):
        modelfiles.read_margins(tmp_path / "no10.txt")

    (tmp_path / "twice.txt").write_text("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(MeasureError, match="repeats"):
        modelfiles.read_margins(tmp_path / "twice.txt")

    (tmp_path / "garbled.txt").write_text("\n".join(lines[:5] + ["cell 1 2 x 0 0 0 0"] + lines[5:]) + "\n")
    with pytest.raises(MeasureError, match="not a margin line"):
        modelfiles.read_margins(tmp_path / "garbled.txt")

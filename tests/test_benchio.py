"""Reading a node inside a core cell from a schematic or an extracted run."""
import numpy as np
import pytest

from novarail import benchio
from novarail.errors import MeasureError


def test_schematic_name_is_read():
    vectors = {"v(xcore.xcell0_0.d)": np.array([1.2]), "v(xcore.xcell9_7.d)": np.array([0.1])}
    assert benchio.cell_vector(vectors, "v(xcore.xcell0_0.d)")[0] == 1.2
    assert benchio.cell_vector(vectors, "v(xcore.xcell9_7.d)")[0] == 0.1


def test_extracted_flat_name_is_read():
    # the flat extracted core names the node xcell9_7_d inside xcore
    vectors = {"v(xcore.xcell9_7_d)": np.array([0.1]), "v(xcore.xcell9_7_db)": np.array([1.2])}
    assert benchio.cell_vector(vectors, "v(xcore.xcell9_7.d)")[0] == 0.1
    assert benchio.cell_vector(vectors, "v(xcore.xcell9_7.db)")[0] == 1.2


def test_missing_node_fails():
    with pytest.raises(MeasureError, match="not in the rawfile"):
        benchio.cell_vector({"v(xcore.xcell0_1_d)": np.array([0.0])}, "v(xcore.xcell0_0.d)")


def test_both_names_fail():
    vectors = {"v(xcore.xcell0_0.d)": np.array([1.0]), "v(xcore.xcell0_0_d)": np.array([0.0])}
    with pytest.raises(MeasureError, match="both"):
        benchio.cell_vector(vectors, "v(xcore.xcell0_0.d)")


@pytest.mark.parametrize("garbled", ["xcore.xcell0_0.d", "v(xcore)", "v(xcore.d)", "i(xcore.xcell0_0.d)"])
def test_garbled_name_fails(garbled):
    with pytest.raises(MeasureError):
        benchio.cell_vector({"v(xcore.xcell0_0_d)": np.array([0.0])}, garbled)

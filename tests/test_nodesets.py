import re

import pytest

from novarail import nodesets
from novarail.errors import MeasureError

VDD = 1.08
VTUNE = 0.1


def schematic_text():
    lines = [f"xcell{r}_{c} BL{c} BLB{c} WL{r} VDDL{c} VDDR{c} GNDL{r} GNDR{r} VDD_HI GND_LO bitcell"
             for r in range(16) for c in range(16)]
    lines += [f"xhead_{side}{c} VDD{side.upper()}{c} TUNE ACTIVE VDD_HI VDD_LO GND_LO header"
              for c in range(16) for side in "lr"]
    lines += [f"xfoot_{side}{r} GND{side.upper()}{r} TUNE ROWACT{r} GND_LO GND_HI VDD_HI footer"
              for r in range(16) for side in "lr"]
    return "\n".join(lines) + "\n"


def extracted_text():
    nodes = [f"xcell{r}_{c}_{node}" for r in range(16) for c in range(16) for node in ("d", "db")]
    nodes += [f"x{block}_{side}{i}_{node}" for block in ("head", "foot") for side in "lr" for i in range(16)
              for node in ("tuneb", "losel", "nmid", "hisel")]
    nodes += [f"xfoot_{side}{i}_pmid" for side in "lr" for i in range(16)]
    nodes += [f"{rail}{side}{i}" for rail in ("vdd", "gnd") for side in "lr" for i in range(16)]
    return "\n".join(f"X{k} {node} 0 0 0 sg13_lv_nmos" for k, node in enumerate(nodes)) + "\n"


def test_a_read_of_ones_in_row_15_sets_every_node():
    words = [0] * 15 + [0xFFFF]
    levels = nodesets.core_levels(False, VDD, VTUNE, words, [15])
    assert len(levels) == 256 * 2 + 32 * 5 + 32 * 6

    # the read row stores 1 on GND_LO, every other row 0 on GND_HI
    assert levels["xcore.xcell15_3.d"] == VDD and levels["xcore.xcell15_3.db"] == 0.0
    assert levels["xcore.xcell4_3.d"] == VTUNE and levels["xcore.xcell4_3.db"] == VDD
    assert levels["xcore.gndl15"] == 0.0 and levels["xcore.gndr4"] == VTUNE

    # awake and sleeping footers, headers on VDD_HI
    assert levels["xcore.xfoot_l15.hisel"] == 0.0 and levels["xcore.xfoot_l15.losel"] == VDD
    assert levels["xcore.xfoot_r4.hisel"] == VDD and levels["xcore.xfoot_r4.losel"] == 0.0
    assert levels["xcore.xhead_l7.losel"] == 0.0 and levels["xcore.xhead_r7.hisel"] == VDD
    assert levels["xcore.vddr7"] == VDD


def test_single_bits_land_in_their_own_column():
    words = [0] * 16
    words[2] = 1 << 5
    levels = nodesets.core_levels(False, VDD, VTUNE, words, [2])
    assert levels["xcore.xcell2_5.d"] == VDD and levels["xcore.xcell2_5.db"] == 0.0
    assert levels["xcore.xcell2_6.d"] == 0.0 and levels["xcore.xcell2_6.db"] == VDD
    assert levels["xcore.xcell5_2.d"] == VTUNE


def test_extracted_nets_are_named_flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_text())
    lines = nodesets.core_nodesets(netlist, VDD, VTUNE, [0] * 16, [15])
    text = " ".join(lines)
    assert "v(xcore.xcell15_0_d)=0 " in text and "v(xcore.xcell15_0_db)=1.08" in text
    assert "v(xcore.xfoot_l0_hisel)=1.08" in text
    assert all(re.fullmatch(r"\.nodeset( v\([a-z0-9_.]+\)=[0-9.e-]+){1,8}", line) for line in lines)
    assert len(re.findall(r"v\(", text)) == 864
    netlist.write_text(schematic_text())
    assert "v(xcore.xcell15_0.d)=0 " in " ".join(nodesets.core_nodesets(netlist, VDD, VTUNE, [0] * 16, [15]))


def test_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        nodesets.core_nodesets(tmp_path / "none.spice", VDD, VTUNE, [0] * 16, [15])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_text().replace("xcell7_7_db", "xcell7_7_q"))
    with pytest.raises(MeasureError, match="xcell7_7_db"):
        nodesets.core_nodesets(netlist, VDD, VTUNE, [0] * 16, [15])
    netlist.write_text(schematic_text().replace("xfoot_r9 ", "xfooter_r9 "))
    with pytest.raises(MeasureError, match="xfoot_r9"):
        nodesets.core_nodesets(netlist, VDD, VTUNE, [0] * 16, [15])


def test_garbled_words_or_rows_fail():
    with pytest.raises(MeasureError):
        nodesets.core_levels(False, VDD, VTUNE, [0] * 15, [15])
    with pytest.raises(MeasureError):
        nodesets.core_levels(False, VDD, VTUNE, [0] * 15 + [1 << 16], [15])
    with pytest.raises(MeasureError):
        nodesets.core_levels(False, VDD, VTUNE, [0] * 16, [16])

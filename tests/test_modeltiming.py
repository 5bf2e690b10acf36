import math
from types import SimpleNamespace

import numpy as np
import pytest

from novarail import modeltiming
from novarail.errors import MeasureError


def parameters():
    values = {
        "clock_to_wordline_enable": 2.0e-9, "wordline_delay": 0.37e-9, "wordline_width": 0.45e-9,
        "wordline_enable_to_sense_enable": 0.98e-9,
        "sense_enable_width": 2.3e-9, "bitline_capacitance": 14e-15, "complement_bitline_capacitance": 14.5e-15,
        "sense_reference_split": 0.1, "sense_delay_reference": 0.43e-9, "sense_time_constant": 54e-12,
        "sense_needed_split": 1e-16,
    }
    for state in range(16):
        values[f"cell_current_zero_state{state}"] = 28e-6 - state * 1e-6
        values[f"cell_current_one_state{state}"] = 27e-6 - state * 1e-6
    return values


# timing file

def test_timing_file_round_trip(tmp_path):
    path = tmp_path / "timing.txt"
    modeltiming.write_timing(path, parameters())
    assert path.read_text().startswith("# Novarail model timing")
    read = modeltiming.read_timing(path)
    assert read.keys() == parameters().keys()
    for name, value in parameters().items():
        assert read[name] == pytest.approx(value, rel=1e-8)


def test_timing_writer_refuses_a_missing_parameter(tmp_path):
    values = parameters()
    del values["cell_current_one_state10"]
    with pytest.raises(MeasureError, match="cell_current_one_state10"):
        modeltiming.write_timing(tmp_path / "timing.txt", values)
    assert not (tmp_path / "timing.txt").exists()


def test_timing_writer_refuses_an_unknown_or_infinite_value(tmp_path):
    values = parameters() | {"bitline_resistance": 1.0}
    with pytest.raises(MeasureError, match="bitline_resistance"):
        modeltiming.write_timing(tmp_path / "timing.txt", values)
    values = parameters() | {"wordline_delay": math.nan}
    with pytest.raises(MeasureError, match="wordline_delay"):
        modeltiming.write_timing(tmp_path / "timing.txt", values)


def test_timing_reader_refuses_garbled_duplicate_and_missing(tmp_path):
    path = tmp_path / "timing.txt"
    modeltiming.write_timing(path, parameters())
    text = path.read_text()
    path.write_text(text + "wordline_delay 1e-9\n")
    with pytest.raises(MeasureError, match="twice"):
        modeltiming.read_timing(path)
    path.write_text(text.replace("wordline_delay 3.7", "wordline_delay x3.7"))
    with pytest.raises(MeasureError, match="garbled"):
        modeltiming.read_timing(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("sense_time_constant")))
    with pytest.raises(MeasureError, match="sense_time_constant"):
        modeltiming.read_timing(path)
    with pytest.raises(MeasureError, match="missing"):
        modeltiming.read_timing(tmp_path / "absent.txt")


# crossings

def test_crossing_of_a_ramp_interpolates():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert modeltiming.crossing(time, values, 0.25) == pytest.approx(1.25e-9)
    assert modeltiming.crossing(time, values, 0.75) == pytest.approx(1.75e-9)


def test_crossing_tells_edges_apart_and_starts_after():
    time = np.linspace(0, 4e-9, 5)
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert modeltiming.crossing(time, values, 0.5, rising=False) == pytest.approx(1.5e-9)
    assert modeltiming.crossing(time, values, 0.5, rising=True, after=1e-9) == pytest.approx(2.5e-9)
    with pytest.raises(MeasureError):
        modeltiming.crossing(time, values, 0.5, rising=True, after=3e-9)
    with pytest.raises(MeasureError):
        modeltiming.crossing(time, values[:3], 0.5)


# sense law

def test_sense_law_recovers_its_constants():
    splits = np.array([0.03, 0.05, 0.1, 0.2, 0.4])
    delays = 0.43e-9 - 54e-12 * np.log(splits / 0.1)
    reference, constant = modeltiming.fit_sense_law(splits, delays)
    assert reference == pytest.approx(0.43e-9, rel=1e-9)
    assert constant == pytest.approx(54e-12, rel=1e-9)


def test_sense_law_refuses_a_delay_that_grows_with_split_and_short_data():
    splits = np.array([0.03, 0.05, 0.1])
    with pytest.raises(MeasureError, match="does not fall"):
        modeltiming.fit_sense_law(splits, 0.3e-9 + 50e-12 * np.log(splits / 0.1))
    with pytest.raises(MeasureError):
        modeltiming.fit_sense_law(splits[:2], [1e-10, 2e-10])
    with pytest.raises(MeasureError):
        modeltiming.fit_sense_law([0.1, -0.1, 0.2], [1e-10, 2e-10, 3e-10])


def test_needed_split_is_where_the_law_reaches_the_window():
    split = modeltiming.needed_split(0.4e-9, 50e-12, 0.4e-9 + 50e-12 * math.log(4))
    assert split == pytest.approx(0.025)
    with pytest.raises(MeasureError):
        modeltiming.needed_split(0.4e-9, 0.0, 1e-9)


# deck details

def test_inner_node_follows_the_netlist():
    assert modeltiming.inner_node("X1 xcell15_3_d WL15 BL3", 15, 3, "d") == "xcore.xcell15_3_d"
    assert modeltiming.inner_node("xcell15_3 BL3 BLB3 WL15 bitcell", 15, 3, "db") == "xcore.xcell15_3.db"


def test_row_deck_tunes_gnd_rails_by_state():
    class Setting:
        header = "header.spice"
        netlist = "cells.spice"
        vdd = 1.08
        vtune = 0.1
    deck = modeltiming.row_deck(Setting())
    block = deck.split("row_04.raw")[0].split("row_03.raw")[1]
    assert "alter etune_gndl gain=1.08" in block and "alter etune_gndr gain=0" in block
    assert "alter vvddl dc=1.08" in block


def test_path_deck_starts_the_control_at_rest_and_decodes_row_15(tmp_path):
    setting = SimpleNamespace(header=str(tmp_path / "header.spice"), netlist=str(tmp_path / "cells.spice"))
    deck = modeltiming.path_deck(setting, 25e-15)
    assert ".ic v(xcontrol.lq)=0 v(xcontrol.lqb)={vdd}" in deck
    assert ".nodeset v(xcontrol.iclk)=0 v(xcontrol.iclkb)={vdd} v(xcontrol.acc)=0 v(xcontrol.accn)={vdd}" in deck
    assert "xpredecoder ADDR ADDR ADDR ADDR P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 VDD GND_LO predecoder" in deck
    assert "xrowdriver15 P0_3 P1_3 WLEN ACTIVE WL15 ROWACT15 VDD GND_LO rowdriver" in deck
    # only the addressed row starts awake, and every wordline starts low
    assert ".nodeset v(xrowdriver15.wlb)={vdd} v(xrowdriver15.rowactb)=0" in deck
    assert ".nodeset v(xrowdriver0.wlb)={vdd} v(xrowdriver0.rowactb)={vdd}" in deck
    assert deck.count("rowactb)=0") == 1

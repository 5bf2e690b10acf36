import sys
from pathlib import Path

import pytest

from novarail.errors import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

ZERO = "model read 0000 wordline 27759.330 ps output 28316.445 ps access 557.115 ps split 0.401416 V sense 355.276 ps"
ONE = "model read ffff wordline 57759.330 ps output 58318.097 ps access 558.766 ps split 0.389400 V sense 356.928 ps"


def test_model_reads_pick_the_slower_in_both_orders():
    for text in (ZERO + "\n" + ONE, ONE + "\n" + ZERO):
        access, split, sense = model.parse_model_reads(text)
        assert access == pytest.approx(558.766e-12)
        assert split == pytest.approx(0.3894)
        assert sense == pytest.approx(356.928e-12)


def test_model_reads_refuse_missing_garbled_and_repeated():
    with pytest.raises(MeasureError):
        model.parse_model_reads(ZERO)
    with pytest.raises(MeasureError, match="unparsed"):
        model.parse_model_reads(ZERO + "\n" + ONE.replace("access 558.766", "access x"))
    with pytest.raises(MeasureError, match="twice"):
        model.parse_model_reads(ZERO + "\n" + ZERO + "\n" + ONE)


def test_printed_value_needs_exactly_one_number():
    text = "read_errors = 0.0000000000e+00\nread_access_ns = 5.8540690000e-01\n"
    assert model.printed_value(text, "read_access_ns") == pytest.approx(0.5854069)
    with pytest.raises(MeasureError):
        model.printed_value(text, "bitline_split_mv")
    with pytest.raises(MeasureError):
        model.printed_value(text + "read_access_ns = 1\n", "read_access_ns")
    with pytest.raises(MeasureError):
        model.printed_value("read_access_ns = fast\n", "read_access_ns")


def test_transistor_deck_takes_the_extracted_names(tmp_path):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_stdcell.spice").write_text("* cells\n")
    setting = model.Setting(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "ss", 1.08, 0, 0.1,
                            tmp_path / "pdk", 15)
    deck = model.transistor_deck(setting, "X1 xcell0_0_d WL0 BL0 GND_LO sg13_lv_nmos\n")
    assert ".include spice/novarail.spice" not in deck
    assert "v(xcore.xcell15_15_d)" in deck and "xcell15_15.d" not in deck
    assert "meas tran access0 trig v(WL15)" in deck

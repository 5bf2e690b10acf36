"""The row driver deck's measurement, run on known waveforms in place of the circuit."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "wordline.sp"

pytestmark = [pytest.mark.slow,
              pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")]


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, sources):
    deck = "wordline measurement on known waveforms\n" + sources + "\n" + control_block() + "\n.end\n"
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^wl_rise_ps = (\S+)\s*$", result.stdout, re.MULTILINE)
    return [float(value) for value in found if re.fullmatch(r"-?[0-9.]+(e[-+]?[0-9]+)?", value)]


SUPPLY = "vvdd VDD 0 1.08\n"


def test_known_delay_between_half_crossings(tmp_path):
    # WLEN crosses 0.54 V at 1.7 ns, the far end at 2.1 ns; a 10 to 90 % or a full-swing
    # threshold would move the answer by tens of picoseconds
    sources = SUPPLY + "vwlen WLEN 0 pwl(0 0 1.6n 0 1.8n 1.08)\nvfar w16 0 pwl(0 0 1.9n 0 2.3n 1.08)\n"
    assert run(tmp_path, sources) == [pytest.approx(400.0, abs=1.0)]


def test_threshold_follows_the_supply(tmp_path):
    # at 1.32 V the half level is 0.66 V: WLEN crosses at 1.75 ns, the far end at 2.2 ns
    sources = ("vvdd VDD 0 1.32\nvwlen WLEN 0 pwl(0 0 1.5n 0 1.9n 1.056)\n"
               "vfar w16 0 pwl(0 0 2.0n 0 2.4n 1.32)\n")
    assert run(tmp_path, sources) == [pytest.approx(450.0, abs=1.0)]


def test_far_end_before_wlen_prints_a_negative_delay(tmp_path):
    sources = SUPPLY + "vwlen WLEN 0 pwl(0 0 2.0n 0 2.2n 1.08)\nvfar w16 0 pwl(0 0 1.5n 0 1.7n 1.08)\n"
    assert run(tmp_path, sources) == [pytest.approx(-500.0, abs=1.0)]


def test_wordline_that_never_rises_prints_nothing(tmp_path):
    sources = SUPPLY + "vwlen WLEN 0 pwl(0 0 1.6n 0 1.8n 1.08)\nvfar w16 0 pwl(0 1.08 1.9n 1.08 2.3n 0)\n"
    assert run(tmp_path, sources) == []


def test_edge_before_the_settling_nanosecond_is_not_taken(tmp_path):
    # the wordline pulses once while the drivers settle and then stays low
    sources = SUPPLY + ("vwlen WLEN 0 pwl(0 0 1.6n 0 1.8n 1.08)\n"
                        "vfar w16 0 pwl(0 0 0.2n 1.08 0.5n 1.08 0.7n 0)\n")
    assert run(tmp_path, sources) == []


def test_missing_far_end_prints_nothing(tmp_path):
    sources = SUPPLY + "vwlen WLEN 0 pwl(0 0 1.6n 0 1.8n 1.08)\nvfar far 0 pwl(0 0 1.9n 0 2.3n 1.08)\n"
    assert run(tmp_path, sources) == []

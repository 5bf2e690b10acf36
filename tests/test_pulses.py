"""Checks of the window census that the control testbench's post script uses."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
import generate  # noqa: E402
from novarail import pulses  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402


def square(time, windows, high=1.2):
    wave = np.zeros_like(time)
    for start, stop in windows:
        wave[(time >= start) & (time < stop)] = high
    return wave


def test_rising_crossing_is_interpolated_on_the_rising_edge_only():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    # rises through 0.25 at a quarter of the first step, falls through it later, counted once
    assert np.allclose(pulses.rising_crossings(time, wave, 0.25), [0.25])
    assert np.allclose(pulses.rising_crossings(time, wave, 0.75), [0.75])
    assert pulses.rising_crossings(time, 1.0 - wave, 0.5).size == 1


def test_census_counts_each_pulse_in_its_own_cycle():
    time = np.linspace(0, 30e-9, 30001)
    wave = square(time, [(3e-9, 4e-9), (6e-9, 6.5e-9), (12e-9, 13e-9), (25e-9, 26e-9)])
    counts = pulses.census(time, wave, 0.6, [0, 10e-9, 20e-9, 30e-9])
    assert counts == [2, 1, 1]


def test_a_runt_below_the_level_is_not_a_pulse():
    time = np.linspace(0, 10e-9, 1001)
    wave = square(time, [(2e-9, 3e-9)], high=0.5)
    assert pulses.census(time, wave, 0.6, [0, 10e-9]) == [0]


def test_extra_and_missing_in_both_orders():
    assert pulses.extra_and_missing([2, 0], [1, 1]) == (1, 1)
    assert pulses.extra_and_missing([0, 2], [1, 1]) == (1, 1)
    assert pulses.extra_and_missing([1, 3, 0], [1, 1, 0]) == (2, 0)
    assert pulses.extra_and_missing([1, 1, 0], [1, 1, 0]) == (0, 0)


@pytest.mark.parametrize("time, wave", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waves_fail(time, wave):
    with pytest.raises(MeasureError):
        pulses.rising_crossings(time, wave, 0.5)


def test_census_fails_on_bad_edges_or_a_short_run():
    time = np.linspace(0, 10e-9, 101)
    wave = np.zeros_like(time)
    with pytest.raises(MeasureError):
        pulses.census(time, wave, 0.5, [0, 5e-9, 5e-9])
    with pytest.raises(MeasureError):
        pulses.census(time, wave, 0.5, [0, 20e-9])
    with pytest.raises(MeasureError):
        pulses.extra_and_missing([0, 1], [0])


def test_control_deck_expects_each_window_once_in_its_own_kind_of_access():
    cycles = generate.control_cycles()
    kinds = [c.kind for c in cycles]
    assert "standby" in kinds[1:] and kinds.count("read") >= 2 and kinds.count("write") >= 2
    # reads after writes and writes after reads of both rows
    assert any(a.kind == "write" and b.kind == "read" for a, b in zip(cycles, cycles[1:]))
    assert any(a.kind == "read" and b.kind == "write" for a, b in zip(cycles, cycles[1:]))
    assert generate.CONTROL_WINDOWS["SAE"] == ("read",)
    assert generate.CONTROL_WINDOWS["WREN"] == ("write",)
    deck = generate.control_deck()
    assert "xcontrol CLK CSR WER ACTIVE PCB WLEN WREN SAE VDD GND_LO control" in deck
    assert "{clock_high-0.1n} 5n)" in deck
    assert deck.count(" senseamp\n") == 16 and deck.count(" footer\n") == 32 and deck.count(" header\n") == 32

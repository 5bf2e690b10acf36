import numpy as np
import pytest

from novarail.butterfly import check_curves, hold_snm, read_snm, worst, write_margin
from novarail.errors import MeasureError

VDD = 1.08
SWEEP = np.linspace(0.0, VDD, 1081)


def inverter(trip, high=VDD, low=0.0, edge=0.001):
    """Step inverter, output at `high` below the trip point and `low` above it."""
    return np.interp(SWEEP, [0.0, trip - edge, trip + edge, VDD], [high, high, low, low])


def test_symmetric_steps_give_half_supply():
    zero, one = read_snm(SWEEP, inverter(VDD / 2), inverter(VDD / 2))
    assert zero == pytest.approx(VDD / 2, abs=3e-3)
    assert one == pytest.approx(VDD / 2, abs=3e-3)


def test_shifted_trip_point():
    # R trips at 0.4 VDD: the ZERO lobe is [0, 0.4] x [0.5, 1] VDD, the ONE lobe [0.4, 1] x [0, 0.5] VDD
    zero, one = read_snm(SWEEP, inverter(0.5 * VDD), inverter(0.4 * VDD))
    assert zero == pytest.approx(0.4 * VDD, abs=3e-3)
    assert one == pytest.approx(0.5 * VDD, abs=3e-3)

    zero, one = read_snm(SWEEP, inverter(0.4 * VDD), inverter(0.5 * VDD))
    assert zero == pytest.approx(0.5 * VDD, abs=3e-3)
    assert one == pytest.approx(0.4 * VDD, abs=3e-3)


def test_closed_lobe_is_negative_and_continuous():
    # DB read-disturbed to 0.65 V sits above the 0.54 V trip of L, so no ONE state
    zero, one = read_snm(SWEEP, inverter(0.54), inverter(0.54, low=0.65))
    assert zero == pytest.approx(0.54, abs=3e-3)
    assert one == pytest.approx(-0.11, abs=3e-3)

    _, just_open = read_snm(SWEEP, inverter(0.54), inverter(0.54, low=0.53))
    _, just_shut = read_snm(SWEEP, inverter(0.54), inverter(0.54, low=0.55))
    assert just_open == pytest.approx(0.01, abs=3e-3)
    assert just_shut == pytest.approx(-0.01, abs=3e-3)


def test_hold_is_read_on_hold_curves():
    for trips in ((0.5 * VDD, 0.4 * VDD), (0.4 * VDD, 0.5 * VDD)):
        assert hold_snm(SWEEP, *map(inverter, trips)) == read_snm(SWEEP, *map(inverter, trips))


def test_gainless_hold_curves_give_closed_lobes():
    # far below retention both inverters sit near the middle, 30 mV supply, 1.2 mV of fall
    sweep = np.linspace(0.0, 0.03, 41)
    flat = 0.0156 - 0.0012 * sweep / 0.03
    with pytest.raises(MeasureError, match="never flips"):
        hold_snm(sweep, flat, flat)
    zero, one = hold_snm(sweep, flat, flat, must_flip=False)
    # the two lines cross once, on the diagonal: no lobe is open on either side
    assert zero == pytest.approx(0.0, abs=1e-9) and one == pytest.approx(0.0, abs=1e-9)
    # with unequal inverters the one crossing leaves the diagonal: the cell holds only the
    # state on that side, and the other side shuts by the 4 mV gap over 1 + 0.04, the curves'
    # slope, in both orders
    lower = flat - 0.004
    zero, one = hold_snm(sweep, flat, lower, must_flip=False)
    assert zero == pytest.approx(-0.004 / 1.04, abs=2e-5) and one == pytest.approx(0.004 / 1.04, abs=2e-5)
    swapped = hold_snm(sweep, lower, flat, must_flip=False)
    assert swapped[0] == pytest.approx(one, abs=1e-9) and swapped[1] == pytest.approx(zero, abs=1e-9)
    # a curve that flips still gives its lobe
    good = np.interp(sweep, [0, 0.0149, 0.0151, 0.03], [0.03, 0.03, 0, 0])
    zero, one = hold_snm(sweep, good, good, must_flip=False)
    assert zero == pytest.approx(0.015, abs=1e-3) and one == pytest.approx(0.015, abs=1e-3)
    # a curve that rises is refused even where flat curves are accepted
    bumped = flat.copy()
    bumped[20:] += 0.005
    with pytest.raises(MeasureError, match="rises"):
        hold_snm(sweep, bumped, flat, must_flip=False)


def test_write_margin_success_and_failure():
    # writing ZERO: BL pulls D to 0.2 V at most, 0.34 V short of the R trip point;
    # writing ONE: BLB holds DB at 0.65 V, above the L trip point, leaving a lobe
    # [0.1, 0.54] x [0.54, 0.65] around the old ZERO
    curve_r_read = inverter(0.54, low=0.1)
    curve_l_read = inverter(0.54, low=0.1)
    curve_l_write0 = inverter(0.54, high=0.2)
    curve_r_write1 = inverter(0.54, high=0.65)

    wm_zero, wm_one = write_margin(SWEEP, curve_l_write0, curve_r_read, curve_l_read, curve_r_write1)
    assert wm_zero == pytest.approx(0.34, abs=3e-3)
    assert wm_one == pytest.approx(-0.11, abs=3e-3)

    margin, failing = worst(wm_zero, wm_one)
    assert margin == pytest.approx(-0.11, abs=3e-3)
    assert failing == "one"


def test_worst_in_both_orders():
    margin, failing = worst([0.10, 0.30], [0.20, 0.05])
    assert margin.tolist() == [0.10, 0.05]
    assert failing.tolist() == ["zero", "one"]


def test_batch_of_cells_matches_single_cells():
    # cell 0: R trips at 0.4 VDD, ZERO lobe smaller; cell 1: L trips at 0.35 VDD, ONE lobe smaller
    curve_l = np.stack([inverter(0.5 * VDD), inverter(0.35 * VDD)])
    curve_r = np.stack([inverter(0.4 * VDD), inverter(0.5 * VDD)])
    zero, one = read_snm(SWEEP, curve_l, curve_r)
    assert zero == pytest.approx([0.4 * VDD, 0.5 * VDD], abs=3e-3)
    assert one == pytest.approx([0.5 * VDD, 0.35 * VDD], abs=3e-3)

    margin, failing = worst(zero, one)
    assert margin == pytest.approx([0.4 * VDD, 0.35 * VDD], abs=3e-3)
    assert failing.tolist() == ["zero", "one"]

    for cell in range(2):
        single = read_snm(SWEEP, curve_l[cell], curve_r[cell])
        assert single == pytest.approx((zero[cell], one[cell]), abs=1e-12)


# refused curves

def test_good_curves_pass():
    check_curves(SWEEP, np.stack([inverter(0.5), inverter(0.6, low=0.1)]), low=0.0, high=VDD)


def test_glitch_raises():
    glitched = inverter(0.54)
    glitched[700] += 0.005
    with pytest.raises(MeasureError, match="rises"):
        check_curves(SWEEP, glitched, low=0.0, high=VDD)
    with pytest.raises(MeasureError, match="curve R of cell 1 rises"):
        read_snm(SWEEP, np.stack([inverter(0.54)] * 2), np.stack([inverter(0.54), glitched]))


def test_truncated_curve_raises():
    with pytest.raises(MeasureError, match="does not match"):
        check_curves(SWEEP, inverter(0.54)[:-20], low=0.0, high=VDD)


def test_nan_raises():
    curve = inverter(0.54)
    curve[300] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        check_curves(SWEEP, curve, low=0.0, high=VDD)
    with pytest.raises(MeasureError, match="non-finite"):
        read_snm(SWEEP, inverter(0.54), curve)


def test_sweep_short_of_the_rails_raises():
    with pytest.raises(MeasureError, match="not across the rails"):
        check_curves(SWEEP[:-50], inverter(0.54)[:-50], low=0.0, high=VDD)
    with pytest.raises(MeasureError, match="not across the rails"):
        check_curves(SWEEP + 0.002, inverter(0.54), low=0.0, high=VDD)


def test_cell_that_never_flips_raises():
    stuck = np.full_like(SWEEP, VDD)
    with pytest.raises(MeasureError, match="never flips"):
        check_curves(SWEEP, stuck, low=0.0, high=VDD)
    with pytest.raises(MeasureError, match="never flips"):
        read_snm(SWEEP, inverter(0.54), stuck)


def test_curve_beyond_the_rails_raises():
    with pytest.raises(MeasureError, match="leaves the rails"):
        check_curves(SWEEP, inverter(0.54, high=VDD + 0.1), low=0.0, high=VDD)


def test_written_curve_may_turn_up_and_stay_low():
    # a strong write: D stays within 50 mV of 0 and climbs 40 mV as the pull-down
    # comes on; the margin is the gap to the R trip point, 0.54 - 0.05 V
    sweep = np.linspace(0.0, VDD, 55)
    strong = np.interp(sweep, [0.0, 0.4, VDD], [0.05, 0.01, 0.05])
    curve_r_read = np.interp(sweep, [0.0, 0.539, 0.541, VDD], [VDD, VDD, 0.1, 0.1])
    curve_l_read = curve_r_read
    curve_r_write1 = np.interp(sweep, [0.0, 0.539, 0.541, VDD], [0.2, 0.2, 0.0, 0.0])
    wm_zero, wm_one = write_margin(sweep, strong, curve_r_read, curve_l_read, curve_r_write1)
    assert wm_zero == pytest.approx(0.54 - 0.05, abs=0.02)
    assert wm_one == pytest.approx(0.54 - 0.2, abs=0.02)


def test_written_curve_with_a_jump_raises():
    sweep = np.linspace(0.0, VDD, 55)
    glitched = np.interp(sweep, [0.0, 0.4, VDD], [0.05, 0.01, 0.05])
    glitched[30] += 0.02
    curve_r_read = np.interp(sweep, [0.0, 0.539, 0.541, VDD], [VDD, VDD, 0.1, 0.1])
    with pytest.raises(MeasureError, match="rises"):
        write_margin(sweep, glitched, curve_r_read, curve_r_read, curve_r_read)

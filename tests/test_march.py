import numpy as np
import pytest

from novarail import march
from novarail.march import Record, Tune
from novarail.modelfiles import CELLS, STATES, DieMargins
from novarail.repair import REFERENCE_TABLE, RepairTable

# ZERO to the GNDR row half, ONE to the GNDL row half, no column half
PRODUCT_TABLE = RepairTable(zero=(0, 8), one=(0, 4))
STRONG = 0.2
WEAK = 0.05


def sound_die():
    strong = np.full((STATES, CELLS), STRONG)
    return DieMargins(strong.copy(), strong.copy(), strong.copy(), strong.copy(),
                      hold_zero=np.full(CELLS, 0.3), hold_one=np.full(CELLS, 0.2), read_p2=0.1, write_p2=0.1)


def weaken(die, name, row, column, states=(0,)):
    for state in states:
        getattr(die, name)[state, row * 16 + column] = WEAK
    return die


def test_march_pass_sequence():
    accesses = march.march_pass()
    assert len(accesses) == 160
    assert [a.text() for a in accesses[:3]] == ["write 0 0000", "write 1 0000", "write 2 0000"]
    assert [a.text() for a in accesses[16:20]] == ["read 0 0000", "write 0 ffff", "read 1 0000", "write 1 ffff"]
    assert [a.text() for a in accesses[48:52]] == ["read 0 ffff", "write 0 0000", "read 1 ffff", "write 1 0000"]
    # fourth element runs down from word 15
    assert [a.text() for a in accesses[80:84]] == ["read 15 0000", "write 15 ffff", "read 14 0000", "write 14 ffff"]
    assert [a.text() for a in accesses[112:114]] == ["read 15 ffff", "write 15 0000"]
    assert [a.text() for a in accesses[142:144]] == ["read 0 ffff", "write 0 0000"]
    assert [a.text() for a in accesses[144:146]] == ["read 0 0000", "read 1 0000"]
    assert accesses[-1].text() == "read 15 0000"


def test_sound_die_passes_both_passes():
    run = march.run_bist(sound_die(), PRODUCT_TABLE)
    assert run.first.record.empty and run.second.record.empty and run.passed
    assert run.retest_tune == Tune() and run.tune == Tune()


def test_zero_read_weak_cell():
    run = march.run_bist(weaken(sound_die(), "snm_zero", 3, 7), PRODUCT_TABLE)
    assert run.first.record == Record(zero_rows=1 << 3, zero_columns=1 << 7)
    assert run.first.failing_cells == {(3, 7)}
    # every r0 of word 3 reads the flipped cell: elements 2, 4 and 6
    failing_reads = [word for word in run.first.reads if word is not None and word not in (0, 0xFFFF)]
    assert failing_reads == [1 << 7] * 3
    assert run.retest_tune == Tune(gndr=1 << 3)
    assert run.second.record.empty and run.passed
    # the retest confirms row 3, so its GNDR bit stays
    assert run.tune == Tune(gndr=1 << 3)


def test_one_write_weak_cell():
    die = weaken(sound_die(), "wm_one", 12, 0)
    run = march.run_bist(die, PRODUCT_TABLE)
    assert run.first.record == Record(one_rows=1 << 12, one_columns=1)
    # the cell powers up at 0 and keeps it, so both r1 of word 12 read 0 in bit 0
    failing_reads = [word for word in run.first.reads if word is not None and word not in (0, 0xFFFF)]
    assert failing_reads == [0xFFFE] * 2
    assert run.retest_tune == run.tune == Tune(gndl=1 << 12)
    assert run.passed


def test_one_write_weak_cell_still_failing_in_its_repair_state():
    die = weaken(sound_die(), "wm_one", 12, 0, states=(0, 4))
    run = march.run_bist(die, PRODUCT_TABLE)
    assert run.retest_tune == Tune(gndl=1 << 12)
    assert run.second.record == Record(one_rows=1 << 12, one_columns=1)
    assert not run.passed
    # row 12 failed its retest, so it goes back to untuned
    assert run.tune == Tune()


def test_confirmed_row_kept_and_failing_row_cleared():
    die = weaken(weaken(sound_die(), "snm_zero", 3, 7), "wm_one", 12, 0, states=(0, 4))
    run = march.run_bist(die, PRODUCT_TABLE)
    assert run.retest_tune == Tune(gndl=1 << 12, gndr=1 << 3)
    assert run.second.record == Record(one_rows=1 << 12, one_columns=1)
    assert run.tune == Tune(gndr=1 << 3)
    assert not run.passed


def test_confirmed_clears_failing_rows_and_columns_of_either_kind():
    tune = Tune(vddl=0x0021, vddr=0x0800, gndl=0x0200, gndr=0x0014)
    retest = Record(zero_rows=1 << 4, zero_columns=1 << 0, one_rows=1 << 9, one_columns=1 << 11)
    assert march.confirmed(tune, retest) == Tune(vddl=0x0020, gndr=0x0004)
    assert march.confirmed(tune, Record()) == tune


def test_repair_lowers_a_neighbour():
    # the GNDR half of row 3 drops the ZERO read of (3, 10) in state 8
    die = weaken(weaken(sound_die(), "snm_zero", 3, 7), "snm_zero", 3, 10, states=(8,))
    run = march.run_bist(die, PRODUCT_TABLE)
    assert run.first.record == Record(zero_rows=1 << 3, zero_columns=1 << 7)
    assert run.second.record == Record(zero_rows=1 << 3, zero_columns=1 << 10)
    assert run.second.failing_cells == {(3, 10)}
    assert run.retest_tune == Tune(gndr=1 << 3) and run.tune == Tune()


def test_mixed_row_takes_the_zero_row_half():
    die = weaken(weaken(sound_die(), "snm_zero", 5, 2), "wm_one", 5, 9)
    run = march.run_bist(die, PRODUCT_TABLE)
    assert run.first.record == Record(zero_rows=1 << 5, zero_columns=1 << 2, one_rows=1 << 5, one_columns=1 << 9)
    assert run.mixed_rows == 1
    assert run.retest_tune == run.tune == Tune(gndr=1 << 5)
    # the ONE-weak cell sits in state 8, where its write margin is not lowered here
    assert run.passed

    reference = march.repair(run.first.record, REFERENCE_TABLE)
    assert reference == Tune(vddl=1 << 2, vddr=1 << 9, gndr=1 << 5)


def test_review_pair_with_the_reference_table():
    die = weaken(weaken(sound_die(), "snm_zero", 2, 5), "snm_one", 9, 11)
    run = march.run_bist(die, REFERENCE_TABLE)
    assert run.first.record == Record(zero_rows=1 << 2, zero_columns=1 << 5, one_rows=1 << 9, one_columns=1 << 11)
    assert run.retest_tune == run.tune == Tune(vddl=1 << 5, vddr=1 << 11, gndl=1 << 9, gndr=1 << 2)
    assert run.tune.state(2, 11) == 10 and run.tune.state(9, 5) == 5
    assert run.tune.state(2, 5) == 9 and run.tune.state(9, 11) == 6
    assert run.mixed_rows == 0

    product = march.run_bist(die, PRODUCT_TABLE)
    assert product.retest_tune == product.tune == Tune(gndl=1 << 9, gndr=1 << 2)
    assert product.tune.state(2, 11) == 8 and product.tune.state(9, 5) == 4


def test_crossing_state_drives_the_second_pass():
    # (2, 11) is sound in every state but 10, so only the reference table's crossing fails it
    die = weaken(weaken(sound_die(), "snm_zero", 2, 5), "snm_one", 9, 11)
    weaken(die, "snm_one", 2, 11, states=(10,))
    reference = march.run_bist(die, REFERENCE_TABLE)
    assert reference.second.failing_cells == {(2, 11)}
    assert reference.second.record == Record(one_rows=1 << 2, one_columns=1 << 11)
    assert march.run_bist(die, PRODUCT_TABLE).passed

    # row 2 and column 11 lose their halves, which leaves (2, 5) and (9, 11) in states
    # that neither pass tested
    assert reference.tune == Tune(vddl=1 << 5, gndl=1 << 9)
    assert reference.tune.state(2, 5) == 1 and reference.tune.state(9, 11) == 4


def test_power_up_follows_the_hold_margins():
    die = sound_die()
    die.hold_one[4 * 16 + 6] = 0.4
    array = march.ModelArray(die)
    assert array.read(4, Tune()) == 1 << 6
    assert array.read(5, Tune()) == 0


def test_failed_write_keeps_the_old_value():
    die = weaken(sound_die(), "wm_zero", 0, 3)
    array = march.ModelArray(die)
    array.write(0, 0xFFFF, Tune())
    array.write(0, 0x0000, Tune())
    assert array.read(0, Tune()) == 1 << 3


def test_tune_bus_width_is_checked():
    with pytest.raises(Exception):
        Tune(vddl=1 << 16)

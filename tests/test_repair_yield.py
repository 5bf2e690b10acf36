import json
import sys
from pathlib import Path

import numpy as np
import pytest

from novarail import modelfiles
from novarail.errors import MeasureError
from novarail.modelfiles import CELLS, STATES, DieMargins

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import repair_yield  # noqa: E402


def die(read_min, write_min, seed=3):
    generator = np.random.default_rng(seed)
    arrays = [0.25 + 0.01 * generator.random((STATES, CELLS)) for _ in range(2)]
    arrays += [0.45 + 0.01 * generator.random((STATES, CELLS)) for _ in range(2)]
    arrays[1][0, 17] = read_min
    arrays[2][0, 200] = write_min
    hold = [np.full(CELLS, 0.3), np.full(CELLS, 0.31)]
    return DieMargins(*arrays, *hold, read_p2=0.2, write_p2=0.4)


def write_point(folder, name, margins=None, vtune=0.1):
    path = folder / "spec" / "bist" / name
    path.mkdir(parents=True)
    if margins is None:
        (path / "command.log").write_text("bist bench failed: ngspice log shows gmin stepping\n")
        return path
    (path / "command.log").write_text("failures = 0\npasses_untuned = 0\npasses_after_repair = 0\n")
    modelfiles.write_margins(path / "model_margins.txt", margins)
    (path / "model_timing.txt").write_text("# timing\n")
    (path / "margins.json").write_text(json.dumps({"vtune": vtune}))
    return path


def test_thresholds_fail_half_the_dies_on_read_alone():
    read = np.linspace(0.1, 1.0, 10)
    write = np.full(10, 5.0)
    percentile, read_threshold, write_threshold = repair_yield.choose_thresholds(read, write)
    assert percentile == 45
    assert read_threshold == pytest.approx(0.505)
    assert write_threshold == 5.0

    # the same with the margins swapped
    assert repair_yield.choose_thresholds(write, read) == (45, 5.0, pytest.approx(0.505))


def test_thresholds_count_a_die_failing_either_margin_once():
    # dies 0 to 2 have a low read margin, dies 3 to 5 a low write margin, so the count steps by two
    read = np.array([0.1, 0.2, 0.3, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6])
    write = np.array([2.0, 2.1, 2.2, 0.1, 0.2, 0.3, 2.3, 2.4, 2.5, 2.6])
    percentile, read_threshold, write_threshold = repair_yield.choose_thresholds(read, write)
    failing = np.sum((read < read_threshold) | (write < write_threshold))
    assert failing == 6
    assert percentile == 23


def test_garbled_minima_fail():
    with pytest.raises(MeasureError):
        repair_yield.choose_thresholds([0.1], [0.2])
    with pytest.raises(MeasureError):
        repair_yield.choose_thresholds([0.1, np.nan], [0.2, 0.3])
    with pytest.raises(MeasureError):
        repair_yield.choose_thresholds([0.1, 0.2, 0.3], [0.2, 0.3])


def test_dies_keep_points_without_a_figure(tmp_path):
    run = tmp_path / "run"
    write_point(run, "ss_vtune_0.05_sample_1", die(0.18, 0.43), vtune=0.05)
    write_point(run, "ss_vtune_0.05_sample_2")
    write_point(run, "ss_vtune_0.1_sample_1", die(0.18, 0.43), vtune=0.1)
    dies = repair_yield.find_dies([run])
    assert [(d.vtune, d.sample, d.margins is None) for d in dies] == [(0.05, 1, False), (0.05, 2, True),
                                                                     (0.1, 1, False)]
    assert dies[0].read_min == pytest.approx(0.18) and dies[0].write_min == pytest.approx(0.43)

    samples, read, write = repair_yield.untuned_minima(dies + [repair_yield.Die("x", 4, 0.1, run, die(0.2, 0.44))])
    assert samples == [1, 4]
    assert read == pytest.approx([0.18, 0.2]) and write == pytest.approx([0.43, 0.44])


def test_another_die_under_the_same_sample_fails(tmp_path):
    run = tmp_path / "run"
    write_point(run, "ss_vtune_0.05_sample_1", die(0.18, 0.43), vtune=0.05)
    write_point(run, "ss_vtune_0.1_sample_1", die(0.17, 0.43), vtune=0.1)
    write_point(run, "ss_vtune_0.1_sample_2", die(0.19, 0.43), vtune=0.1)
    with pytest.raises(MeasureError, match="sample 1"):
        repair_yield.untuned_minima(repair_yield.find_dies([run]))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no bist point"):
        repair_yield.find_dies([tmp_path])
    path = write_point(tmp_path / "run", "ss_vtune_0.1_sample_1", die(0.18, 0.43))
    (path / "model_timing.txt").unlink()
    with pytest.raises(MeasureError, match="model_timing"):
        repair_yield.find_dies([tmp_path / "run"])
    (path / "model_margins.txt").unlink()
    with pytest.raises(MeasureError):
        repair_yield.find_dies([tmp_path / "run"])


def test_a_point_at_another_vtune_than_its_name_fails(tmp_path):
    write_point(tmp_path / "run", "ss_vtune_0.05_sample_1", die(0.18, 0.43), vtune=0.1)
    with pytest.raises(MeasureError, match="vtune"):
        repair_yield.find_dies([tmp_path / "run"])


def test_summary_and_table(tmp_path):
    rows = [{"point": "a", "sample": 1, "vtune_mv": "50", "passes_untuned": 0, "passes_after_repair": 1},
            {"point": "b", "sample": 2, "vtune_mv": "50", "passes_untuned": 1, "passes_after_repair": 1},
            {"point": "c", "sample": 3, "vtune_mv": "50"},
            {"point": "d", "sample": 1, "vtune_mv": "100", "passes_untuned": 0, "passes_after_repair": 0}]
    assert repair_yield.summary(rows) == [(50.0, 2, 1, 1, 2), (100.0, 1, 0, 0, 0)]
    output = tmp_path / "yield.csv"
    repair_yield.write_table(output, rows, "make repair-yield", 40, 0.1812, 0.4301)
    lines = output.read_text().splitlines()
    assert lines[0] == "# Generated by benches/repair_yield.py from make repair-yield"
    assert "read SNM 181.200 mV, write margin 430.100 mV" in lines[1]
    assert lines[5] == "c,3,50,,,,,,,"


@pytest.mark.slow
def test_each_die_is_judged_at_the_fixed_thresholds(tmp_path):
    import bist
    from novarail import repair

    table = repair.load_table(ROOT / "benches" / "repair_table.json")
    stub = ROOT / "tests" / "cases" / "bist" / "novarail_stub.sv"
    run = tmp_path / "run"
    # sample 1 has one cell below the read threshold, sample 2 none
    write_point(run, "ss_vtune_0.1_sample_1", die(0.18, 0.47), vtune=0.1)
    write_point(run, "ss_vtune_0.1_sample_2", die(0.24, 0.47, seed=4), vtune=0.1)
    write_point(run, "ss_vtune_0.1_sample_3")
    rows = repair_yield.judge(repair_yield.find_dies([run]), 0.2, 0.4, tmp_path / "work", table,
                              sources=(bist.TESTBENCH, ROOT / "rtl" / "novarail_bist.sv", stub))
    assert [row.get("passes_untuned") for row in rows] == [0, 1, None]
    assert rows[0]["first_pass_failing_cells"] == 1 and rows[1]["first_pass_failing_cells"] == 0
    assert rows[0]["checks_failed"] == rows[1]["checks_failed"] == 0
    assert rows[1]["passes_after_repair"] == 1

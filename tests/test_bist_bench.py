import re
import sys
from pathlib import Path

import numpy as np
import pytest

from novarail import march, modeltiming, repair
from novarail.errors import MeasureError
from novarail.march import Tune
from novarail.modelfiles import CELLS, STATES, DieMargins

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bist  # noqa: E402
from test_modeltiming import parameters  # noqa: E402

PRODUCT_TABLE = repair.load_table(ROOT / "benches" / "repair_table.json")
STUB_MODEL = ROOT / "tests" / "cases" / "bist" / "novarail_stub.sv"


def spread_die():
    # margins spread over every cell and state with a fixed seed, p2 set so a few cells fail
    generator = np.random.default_rng(7)
    arrays = [0.2 + 0.03 * generator.standard_normal((STATES, CELLS)) for _ in range(4)]
    hold = [0.3 + 0.01 * generator.standard_normal(CELLS) for _ in range(2)]
    return DieMargins(*arrays, *hold, read_p2=0.14, write_p2=0.14)


def bus(tune):
    return f"{tune.vddl:04x} {tune.vddr:04x} {tune.gndl:04x} {tune.gndr:04x}"


def record(value):
    return f"{value.zero_rows:04x} {value.zero_columns:04x} {value.one_rows:04x} {value.one_columns:04x}"


def synthetic_log(case):
    """The log that a correct BIST on a correct model writes for a case."""
    run = march.run_bist(case.margins, case.table)

    # (access or None, read data, TUNE) for every cycle, with the standby cycles of the BIST
    cycles = [(None, None, Tune())] * 2
    for result, tune, drain in ((run.first, Tune(), (Tune(), Tune(), Tune(), run.retest_tune)),
                                (run.second, run.retest_tune, (run.retest_tune,) * 3 + (run.tune,))):
        cycles += [(access, word, tune) for access, word in zip(march.march_pass(), result.reads)]
        cycles += [(None, None, drain_tune) for drain_tune in drain]

    lines = ["# synthetic"]
    for cycle, (access, word, tune) in enumerate(cycles):
        if access is None:
            lines.append(f"standby {cycle} {bus(tune)}")
            continue
        dout = "-" if access.write else f"{word:04x}"
        after = cycles[cycle + 1][2]
        lines.append(f"access {cycle} 1 {int(access.write)} {access.address} {access.word:04x} {dout} "
                     f"{bus(tune)} {bus(after)}")
    lines += [
        f"records {record(run.first.record)}",
        f"retest {record(run.second.record)}",
        f"tune {bus(run.tune)}",
        f"mixed_rows {run.mixed_rows}",
        f"pass {int(run.passed)}",
        f"cycles {len(cycles)}",
        "end",
    ]
    return "\n".join(lines) + "\n"


def march_accesses():
    return len(march.march_pass())


def die_case():
    return bist.Case("die", spread_die(), PRODUCT_TABLE, own_table=False)


def checked(case, text):
    return bist.check_run(case, bist.parse_log(text))


def test_die_has_failures_of_both_kinds():
    run = march.run_bist(spread_die(), PRODUCT_TABLE)
    assert run.first.record.zero_rows and run.first.record.one_rows
    assert not run.first.record.empty


def test_correct_log_passes_every_check():
    case = die_case()
    log = bist.parse_log(synthetic_log(case))
    run = march.run_bist(case.margins, case.table)
    assert len(log.accesses) == 320 and log.tune == run.tune and log.accesses[-1].tune == run.retest_tune
    assert bist.check_run(case, log) == []


def test_spread_die_keeps_some_rows_and_clears_others():
    run = march.run_bist(spread_die(), PRODUCT_TABLE)
    kept = run.tune.gndl | run.tune.gndr
    cleared = (run.retest_tune.gndl | run.retest_tune.gndr) & ~kept
    assert kept and cleared
    assert cleared == run.second.record.zero_rows | run.second.record.one_rows


def test_tune_loaded_while_the_last_read_is_sampled_fails():
    # the retest tuning shows at the edge after the last read of the first pass
    case = die_case()
    run = march.run_bist(case.margins, case.table)
    lines = synthetic_log(case).splitlines()
    last = [i for i, line in enumerate(lines) if line.startswith("access")][march_accesses() - 1]
    words = lines[last].split()
    lines[last] = " ".join(words[:11] + bus(run.retest_tune).split())
    words = lines[last + 1].split()
    lines[last + 1] = " ".join(words[:2] + bus(run.retest_tune).split())
    failed = checked(case, "\n".join(lines))
    assert len(failed) == 1 and "TUNE changes between cycles 161 and 162 next to an access" in failed[0]


def test_kept_tuning_that_keeps_a_failing_row_fails():
    case = die_case()
    run = march.run_bist(case.margins, case.table)
    assert run.tune != run.retest_tune
    text = synthetic_log(case).replace(f"tune {bus(run.tune)}", f"tune {bus(run.retest_tune)}")
    failed = checked(case, text)
    assert len(failed) == 1 and ": kept tuning:" in failed[0]


def test_missing_access_fails_the_trace():
    case = die_case()
    lines = synthetic_log(case).splitlines()
    index = [i for i, line in enumerate(lines) if line.startswith("access")][100]
    failed = checked(case, "\n".join(lines[:index] + lines[index + 1:]))
    assert failed and any(": trace:" in line for line in failed)


def test_missing_standby_between_passes_fails_the_trace():
    case = die_case()
    lines = synthetic_log(case).splitlines()
    drain = tuple(f"standby {cycle} " for cycle in range(162, 166))
    text = "\n".join(line for line in lines if not line.startswith(drain))
    # renumber the second pass to follow the first directly
    renumbered = []
    for line in text.splitlines():
        words = line.split()
        if words[0] in ("access", "standby") and int(words[1]) >= 166:
            words[1] = str(int(words[1]) - 4)
        renumbered.append(" ".join(words))
    failed = checked(case, "\n".join(renumbered))
    assert any("no standby cycle" in line for line in failed)


def test_wrong_record_bit_fails():
    case = die_case()
    run = march.run_bist(case.margins, case.table)
    wrong = march.Record(run.first.record.zero_rows ^ 1 << 4, *list(vars(run.first.record).values())[1:])
    text = synthetic_log(case).replace(f"records {record(run.first.record)}", f"records {record(wrong)}")
    failed = checked(case, text)
    assert any("first records" in line for line in failed)


def test_swapped_tune_bus_fails():
    case = die_case()
    run = march.run_bist(case.margins, case.table)
    tune = run.retest_tune
    swapped = Tune(tune.gndl, tune.vddr, tune.vddl, tune.gndr)
    assert swapped != tune
    text = synthetic_log(case).replace(bus(tune), bus(swapped))
    failed = checked(case, text)
    assert any(": repair:" in line for line in failed)


def test_wrong_read_data_fails():
    case = die_case()
    lines = synthetic_log(case).splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("access") and line.split()[3] == "0"
                 and line.split()[6] != "-")
    words = lines[index].split()
    words[6] = f"{int(words[6], 16) ^ 0x0100:04x}"
    lines[index] = " ".join(words)
    assert any("first read data" in line for line in checked(case, "\n".join(lines)))


def test_pass_and_mixed_rows_disagreeing_fail():
    case = die_case()
    run = march.run_bist(case.margins, case.table)
    text = synthetic_log(case)
    text = text.replace(f"pass {int(run.passed)}", f"pass {1 - int(run.passed)}")
    text = text.replace(f"mixed_rows {run.mixed_rows}", f"mixed_rows {run.mixed_rows + 1}")
    failed = checked(case, text)
    assert any(": pass:" in line for line in failed)
    assert any("mixed rows" in line for line in failed)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("access 20 1 ", "access 20 x "),
    lambda text: text.replace("records ", "records x", 1),
    lambda text: text.replace("end\n", ""),
    lambda text: text.replace("pass ", "passed "),
    lambda text: text + "end\n",
    lambda text: text.replace("tune ", "tune 0000 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("retest")),
    lambda text: text.replace("cycles", "cycles 12\ncycles"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("access")),
])
def test_garbled_log_fails(change):
    text = synthetic_log(die_case())
    with pytest.raises(MeasureError):
        bist.parse_log(change(text))


def test_cases_place_the_review_pair_and_the_mixed_row():
    margins = spread_die()
    cases, (zero_cell, one_cell) = bist.build_cases(margins, PRODUCT_TABLE)
    assert [case.name for case in cases] == ["die", "review with the reference table",
                                             "review with the product table", "mixed row", "no weak cell"]
    review = cases[1].margins
    assert review.snm_zero[0, 2 * 16 + 5] == margins.snm_zero[0, zero_cell]
    assert review.wm_one[0, 9 * 16 + 11] == margins.wm_one[0, one_cell]
    zero, one = bist.weak_kinds(review)
    assert list(np.flatnonzero(zero)) == [2 * 16 + 5] and list(np.flatnonzero(one)) == [9 * 16 + 11]
    assert review.read_p2 == margins.read_p2

    assert cases[1].states == {(2, 11): 10, (9, 5): 5, (2, 5): 9, (9, 11): 6}
    assert cases[2].states == {(2, 11): 8, (9, 5): 4, (2, 5): 8, (9, 11): 4}
    assert cases[3].mixed_rows == 1 and cases[3].states == {(6, 3): 8, (6, 12): 8}

    sound = cases[4].margins
    zero, one = bist.weak_kinds(sound)
    assert cases[4].sound and not zero.any() and not one.any()
    assert set(sound.snm_zero[0]) <= set(margins.snm_zero[0]) and sound.read_p2 == margins.read_p2

    for case in cases:
        assert bist.check_run(case, bist.parse_log(synthetic_log(case))) == []


def test_review_state_checked_against_the_bist_tuning():
    margins = spread_die()
    case = bist.build_cases(margins, PRODUCT_TABLE)[0][1]
    run = march.run_bist(case.margins, case.table)
    # a BIST that forgot the VDDR half retests (2, 11) in state 8
    tune = run.retest_tune
    text = synthetic_log(case).replace(bus(tune), bus(Tune(tune.vddl, 0, tune.gndl, tune.gndr)))
    failed = checked(case, text)
    assert any("cell (2, 11) is retested in state 8, not 10" in line for line in failed)


def test_tuned_sound_die_fails():
    margins = spread_die()
    case = bist.build_cases(margins, PRODUCT_TABLE)[0][4]
    text = synthetic_log(case).replace(f"tune {bus(Tune())}", f"tune {bus(Tune(gndr=1 << 3))}")
    failed = checked(case, text)
    assert any(": sound die:" in line for line in failed) and any(": kept tuning:" in line for line in failed)


def test_die_without_a_one_only_cell_fails():
    margins = spread_die()
    margins.snm_one[0] = 1.0
    margins.wm_one[0] = 1.0
    with pytest.raises(bist.BenchError, match="ONE alone"):
        bist.build_cases(margins, PRODUCT_TABLE)


@pytest.mark.slow
def test_icarus_runs_on_the_stub_model(tmp_path):
    bist_source = ROOT / "rtl" / "novarail_bist.sv"
    cases, _ = bist.build_cases(spread_die(), PRODUCT_TABLE)
    timing = tmp_path / "timing.txt"
    timing.write_text("# stub model reads no parameter\n")
    logs, failed = bist.run_cases(tmp_path, cases, timing, sources=(bist.TESTBENCH, bist_source, STUB_MODEL))
    assert failed == []
    assert logs[1].accesses[-1].tune.state(2, 11) == 10 and logs[3].mixed_rows == 1
    assert logs[4].passed and logs[4].tune == Tune()


@pytest.mark.slow
def test_icarus_bist_loading_tune_on_the_first_drain_cycle_fails(tmp_path):
    # a patched copy that also loads TUNE at the edge where the macro takes the last read
    source = (ROOT / "rtl" / "novarail_bist.sv").read_text()
    condition = "end else if (phase == REPAIR) begin\n      tune_vddl"
    assert source.count(condition) == 1
    mutant = tmp_path / "novarail_bist.sv"
    mutant.write_text(source.replace(condition, condition.replace(
        "(phase == REPAIR)", "(phase == REPAIR || (phase == DRAIN && drain_cycles == 2'd0 && !retest))")))
    cases, _ = bist.build_cases(spread_die(), PRODUCT_TABLE)
    timing = tmp_path / "timing.txt"
    timing.write_text("# stub model reads no parameter\n")
    logs, failed = bist.run_cases(tmp_path, cases, timing, sources=(bist.TESTBENCH, mutant, STUB_MODEL))
    # the die without a weak cell is never tuned, so only the other four show the change
    assert [line.split(":")[0] for line in failed] == [case.name for case in cases if not case.sound]
    assert all(": tuning: TUNE changes between cycles 161 and 162 next to an access" in line for line in failed)


@pytest.mark.slow
def test_icarus_failure_stops_the_bench(tmp_path):
    bist_source = ROOT / "rtl" / "novarail_bist.sv"
    cases, _ = bist.build_cases(spread_die(), PRODUCT_TABLE)
    with pytest.raises(bist.BenchError, match="vvp exited"):
        bist.run_cases(tmp_path, cases[:1], tmp_path / "no_timing.txt",
                       sources=(bist.TESTBENCH, bist_source, STUB_MODEL))


def slowest_dout_ps(log_path):
    found = re.search(r"slowest clock to DOUT (\d+) ps in a 5000 ps cycle", log_path.read_text())
    assert found, log_path.read_text()
    return int(found.group(1))


@pytest.mark.slow
def test_model_dout_inside_the_5_ns_cycle(tmp_path):
    # CLK to WLEN 2.0 ns, WLEN to SAE 0.98 ns and a decision of about 0.33 ns
    cases, _ = bist.build_cases(spread_die(), PRODUCT_TABLE)
    timing = tmp_path / "timing.txt"
    modeltiming.write_timing(timing, parameters())
    logs, failed = bist.run_cases(tmp_path, cases[:1], timing)
    assert failed == []
    assert 3200 < slowest_dout_ps(tmp_path / "case0_vvp.log") < 3600


@pytest.mark.slow
def test_model_dout_after_the_next_edge_stops_the_bench(tmp_path):
    cases, _ = bist.build_cases(spread_die(), PRODUCT_TABLE)
    timing = tmp_path / "timing.txt"
    modeltiming.write_timing(timing, parameters() | {"clock_to_wordline_enable": 4.5e-9})
    with pytest.raises(bist.BenchError, match="vvp exited"):
        bist.run_cases(tmp_path, cases[:1], timing)
    assert "after the next edge" in (tmp_path / "case0_vvp.log").read_text()


def test_bench_without_its_environment_prints_no_figure(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bist.main([]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out and "bist bench failed" in captured.err


def test_missing_source_stops_the_bench(tmp_path):
    with pytest.raises(bist.BenchError, match="missing"):
        bist.compile_testbench(tmp_path, sources=(bist.TESTBENCH, tmp_path / "novarail_bist.sv"))


def test_report_prints_the_counts_of_both_passes(capsys):
    margins = spread_die()
    cases, pair = bist.build_cases(margins, PRODUCT_TABLE)
    logs = [bist.parse_log(synthetic_log(case)) for case in cases]
    result = type("Result", (), {"read_p2": margins.read_p2, "write_p2": margins.write_p2, "weak": [1, 2]})()
    bist.report(cases, logs, [], result, pair)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    run = march.run_bist(margins, PRODUCT_TABLE)
    assert figures["first_pass_failing_cells"] == str(len(run.first.failing_cells))
    assert figures["second_pass_failing_cells"] == str(len(run.second.failing_cells))
    assert figures["passes_untuned"] == "0" and figures["passes_after_repair"] == "0"
    assert int(figures["second_pass_failing_cells"]) > 0

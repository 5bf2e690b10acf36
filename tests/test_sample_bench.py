import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from novarail.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sample  # noqa: E402
from sample import BenchError, Condition  # noqa: E402

VDD = 1.08
VTUNE = 0.1
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def setting_for(folder, vdd=VDD, vtune=VTUNE):
    return sample.Setting(
        directory=folder, header=folder / "header.spice", netlist=folder / "cells.spice", corner="ss",
        vdd=vdd, temp=0.0, seed=1, vtune=vtune, pdk_root=Path(os.environ.get("PDK_ROOT", "/opt/pdk")),
    )


def environment(folder):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return {
        "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_CORNER": "ss",
        "SIGNOFF_VDD": "1.08",
        "SIGNOFF_TEMP": "0",
        "SIGNOFF_SEED": "1",
        "SIGNOFF_VTUNE": "0.1",
        "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
    }


def fake_ngspice(folder, script):
    bin_folder = folder / "bin"
    bin_folder.mkdir(exist_ok=True)
    path = bin_folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(bin_folder) + os.pathsep + os.environ["PATH"]


def run_command(script, variables, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          env=variables, capture_output=True, text=True, timeout=120)


def figure_lines(text):
    return [line for line in text.splitlines() if FIGURE.match(line)]


def inverter(sweep, trip, top=VDD):
    return top / (1 + np.exp((sweep - trip) / 0.01))


def crossing_inverter(sweep, trip):
    """Steep inverter whose curve crosses the diagonal exactly at the trip point."""
    return 2 * trip / (1 + np.exp((sweep - trip) / 0.01))


# forcing sources and deck

def test_deck_forces_every_cell_by_flat_name(tmp_path):
    sweeps = [Condition("left", VDD, 0.0, VDD, VDD, VDD, 54), Condition("left", VDD, 0.0, 0.0, VDD, VDD, 54),
              Condition("right", VDD, 0.0, VDD, VDD, VDD, 54)]
    lines = sample.sweep_deck(setting_for(tmp_path), 7, sweeps, "sample", (20, 34)).splitlines()

    def matching(pattern):
        return [line for line in lines if re.fullmatch(pattern, line)]

    assert len(matching(r"x\d+ bl blb wl vddl vddr gndl gndr vdd_hi gnd_lo bitcell")) == 7
    assert len(matching(r"edb(\d+) fdb\1 0 level 0 1")) == 7
    assert len(matching(r"ed(\d+) fd\1 0 level 0 1")) == 7
    assert len(matching(rf"gdb(\d+) x\1\.db fdb\1 x\1\.db fdb\1 {sample.LINK}")) == 7
    assert len(matching(r"gd(\d+) x\1\.d fd\1 x\1\.d fd\1 0")) == 7
    assert {int(re.match(r"gdb(\d+)", line).group(1)) for line in matching(r"gdb\d+ .*")} == set(range(7))

    # left analysis, then the links swap for the right one, and back for the repeat
    dc = [line for line in lines if line.startswith("dc ")]
    assert dc[0].endswith("vcase 0 1 1") and dc[1] == f"dc vsweep 0 1 {1 / 54:.17g}"
    assert dc[2].startswith(f"dc vsweep {20 / 54:.17g} {34 / 54:.17g}")
    swaps = [index for index, line in enumerate(lines) if line == "alter gd0 gain=1000"]
    assert len(swaps) == 1 and lines.index(dc[0]) < swaps[0] < lines.index(dc[1])
    assert lines.index(dc[1]) < lines.index("alter gdb0 gain=1000") < lines.index(dc[2])


def test_deck_rails_follow_the_case_table(tmp_path):
    sweeps = [Condition("left", 0.98, 0.0123, VDD, VDD, VDD, 54), Condition("right", VDD, 0.1, 0.0, VDD, VDD, 54)]
    text = sample.sweep_deck(setting_for(tmp_path), 2, sweeps, "sample", (20, 34))
    assert "bgndl gndl 0 v = pwl(v(case), 0, 0.0123, 1, 0.1, 2, 0.1)" in text
    assert "bvddr vddr 0 v = pwl(v(case), 0, 0.98, 1, 1.08, 2, 1.08)" in text
    assert "bblb blb 0 v = pwl(v(case), 0, 1.08, 1, 0, 2, 0)" in text


def test_deck_refuses_right_before_left(tmp_path):
    sweeps = [Condition("right", VDD, 0.0, VDD, VDD, VDD, 54), Condition("left", VDD, 0.0, VDD, VDD, VDD, 54)]
    with pytest.raises(BenchError):
        sample.sweep_deck(setting_for(tmp_path), 2, sweeps, "sample", (20, 34))


def test_rise_deck_ramps_each_state_on_its_own_footers(tmp_path):
    lines = sample.rise_deck(setting_for(tmp_path)).splitlines()
    for data in ("zero", "one"):
        assert sum(bool(re.fullmatch(rf"x{data}\d+ bl blb wl vddl vddr gndl_{data} gndr_{data} vdd_hi gnd_lo bitcell",
                                     line)) for line in lines) == 16
        assert f"xfooter_gndl_{data} gndl_{data} tune_l active gnd_lo gnd_hi vdd_hi footer" in lines
        assert f"xfooter_gndr_{data} gndr_{data} tune_r active gnd_lo gnd_hi vdd_hi footer" in lines
        for side in ("gndl", "gndr"):
            footer = f"xfooter_{side}_{data}"
            assert (f".nodeset v({footer}.tuneb)=1.08 v({footer}.hisel)=0 v({footer}.nmid)=0 "
                    f"v({footer}.losel)=1.08 v({footer}.pmid)=1.08 v({side}_{data})=0") in lines
    assert sum(line.startswith("szero") and line.endswith(".db 0 ramp holding") for line in lines) == 16
    assert sum(line.startswith("sone") and line.endswith(".d 0 ramp holding") for line in lines) == 16

    ramps = [index for index, line in enumerate(lines) if line.startswith("dc vramp")]
    assert len(ramps) == 16
    for state, index in enumerate(ramps):
        commands = lines[index - 4:index]
        assert commands[0] == f"alter vvddl dc={VDD - VTUNE if state & 1 else VDD:.9g}"
        assert commands[1] == f"alter vvddr dc={VDD - VTUNE if state & 2 else VDD:.9g}"
        assert commands[2] == f"alter etune_l gain={VDD if state & 4 else 0}"
        assert commands[3] == f"alter etune_r gain={VDD if state & 8 else 0}"


def write_rise_raws(folder, rails, flipped=None):
    ramp = np.linspace(0, 1, 21)
    for state in range(16):
        vectors = {"v(gndl_zero)": np.full(21, rails[state][0]), "v(gndr_one)": np.full(21, rails[state][1])}
        for i in range(16):
            low, high = (0.9, 0.1) if (state, i) == flipped else (0.1, 0.9)
            vectors[f"v(xzero{i}.d)"], vectors[f"v(xzero{i}.db)"] = np.full(21, low), np.full(21, high)
            vectors[f"v(xone{i}.d)"], vectors[f"v(xone{i}.db)"] = np.full(21, 0.9), np.full(21, 0.1)
        write_ascii_raw(folder / f"rise_{state:02d}.raw", ramp, vectors)


def test_rises_are_taken_above_each_nominal_rail(tmp_path):
    setting = setting_for(tmp_path)
    rails = [(0.010 + 0.001 * state + (VTUNE if state & 4 else 0), 0.030 + 0.001 * state + (VTUNE if state & 8 else 0))
             for state in range(16)]
    write_rise_raws(tmp_path, rails)
    left, right = sample.read_rises(setting)
    assert left == pytest.approx(0.010 + 0.001 * np.arange(16))
    assert right == pytest.approx(0.030 + 0.001 * np.arange(16))

    write_rise_raws(tmp_path, rails, flipped=(6, 3))
    with pytest.raises(MeasureError, match="cell 3 lost its ZERO in state 6"):
        sample.read_rises(setting)
    write_rise_raws(tmp_path, rails)
    (tmp_path / "rise_09.raw").unlink()
    with pytest.raises(MeasureError, match="missing"):
        sample.read_rises(setting)


# tuning states and sweep plan

def test_state_rails_follow_the_tuning_bits():
    setting = setting_for(Path("."))
    assert sample.state_rails(setting, 0) == (VDD, VDD, 0.0, 0.0)
    assert sample.state_rails(setting, 9) == pytest.approx((VDD - VTUNE, VDD, 0.0, VTUNE))
    assert sample.state_rails(setting, 6) == pytest.approx((VDD, VDD - VTUNE, VTUNE, 0.0))


def test_close_rail_levels_share_one_sweep():
    match = sample.RAIL_MATCH
    needed = {
        "a": Condition("right", VDD, 0.0153, VDD, VDD, VDD, 54),
        "b": Condition("right", VDD, 0.0153 + 0.4 * match, VDD, VDD, VDD, 54),
        "c": Condition("right", VDD, 0.0153 + 3 * match, VDD, VDD, VDD, 54),
        "d": Condition("left", VDD, 0.0153, VDD, VDD, VDD, 54),
        "e": Condition("left", VDD, 0.0153, 0.0, VDD, VDD, 54),
    }
    sweeps, index = sample.merge_conditions(needed)
    assert len(sweeps) == 4
    assert [sweep.side for sweep in sweeps] == ["left", "left", "right", "right"]
    assert index["a"] == index["b"] != index["c"]
    assert sweeps[index["a"]].ground == pytest.approx(0.0153 + 0.2 * match)
    assert sweeps[index["c"]].ground == pytest.approx(0.0153 + 3 * match)
    assert sweeps[index["d"]].bitline == VDD and sweeps[index["e"]].bitline == 0.0


def test_states_are_composed_from_their_own_sweeps(tmp_path, monkeypatch):
    # Every sweep gets its own trip point, so each butterfly call names the sweeps it got.
    setting = setting_for(tmp_path)
    rise_left = 0.010 + 0.001 * np.arange(16)
    rise_right = 0.020 + 0.001 * np.arange(16)
    needed = sample.needed_conditions(setting, rise_left, rise_right, sample.GRID)
    sweeps, index = sample.merge_conditions(needed)
    sweep = np.linspace(0, VDD, 55)
    curves = [np.array([inverter(sweep, 0.3 + 0.01 * position + 0.001 * cell) for cell in range(4)])
              for position in range(len(sweeps))]
    monkeypatch.setattr(sample, "simulate_sweeps",
                        lambda *arguments: ([(sweep, table) for table in curves], 0.0))

    calls = []

    def recorder(kind):
        def record(sweep, *tables):
            calls.append((kind, [next(p for p, table in enumerate(curves) if table is given) for given in tables]))
            return np.zeros(4), np.zeros(4)
        return record

    monkeypatch.setattr(sample.butterfly, "read_snm", recorder("read"))
    monkeypatch.setattr(sample.butterfly, "write_margin", recorder("write"))
    monkeypatch.setattr(sample.butterfly, "hold_snm", recorder("hold"))
    sample.measure(setting, 4, sample.GRID, rise_left, rise_right, "sample")

    reads = [positions for kind, positions in calls if kind == "read"]
    writes = [positions for kind, positions in calls if kind == "write"]
    assert len(reads) == len(writes) == 16
    for state in range(16):
        vddl, vddr, gndl, gndr = sample.state_rails(setting, state)
        left, right = (sweeps[position] for position in reads[state])
        assert (left.side, left.supply, left.bitline) == ("left", vddl, VDD)
        assert left.ground == pytest.approx(gndl + rise_left[state], abs=sample.RAIL_MATCH)
        assert (right.side, right.supply, right.bitline) == ("right", vddr, VDD)
        assert right.ground == pytest.approx(gndr + rise_right[state], abs=sample.RAIL_MATCH)

        write0, read_r, read_l, write1 = (sweeps[position] for position in writes[state])
        assert (write0.side, write0.supply, write0.ground, write0.bitline) == ("left", vddl, gndl, 0.0)
        assert (read_r.side, read_r.supply, read_r.ground, read_r.bitline) == ("right", vddr, gndr, VDD)
        assert (read_l.side, read_l.supply, read_l.ground, read_l.bitline) == ("left", vddl, gndl, VDD)
        assert (write1.side, write1.supply, write1.ground, write1.bitline) == ("right", vddr, gndr, 0.0)

    [(_, hold)] = [call for call in calls if call[0] == "hold"]
    for position, side in zip(hold, ("left", "right")):
        condition = sweeps[position]
        assert (condition.side, condition.wordline) == (side, 0.0)
        assert (condition.supply, condition.ground) == pytest.approx((VDD - VTUNE, VTUNE))


# checks on the simulated curves

def test_trip_points_and_mismatch_spread():
    sweep = np.linspace(0, VDD, 55)
    curves = np.array([crossing_inverter(sweep, 0.50), crossing_inverter(sweep, 0.52)])
    assert sample.trip_points(sweep, curves) == pytest.approx([0.50, 0.52], abs=1e-3)
    assert sample.check_mismatch(sweep, curves) == pytest.approx(0.01, abs=1e-3)
    with pytest.raises(MeasureError, match="no mismatch"):
        sample.check_mismatch(sweep, np.array([inverter(sweep, 0.5)] * 3))


def test_repeated_sweep_must_match():
    curves = np.tile(np.linspace(1, 0, 55), (3, 1))
    window = (20, 34)
    assert sample.check_repeat(curves, curves[:, 20:35].copy(), window) == 0
    shifted = curves[:, 20:35] + 3 * sample.REPEAT_MATCH
    with pytest.raises(MeasureError, match="mismatch draws changed"):
        sample.check_repeat(curves, shifted, window)


def test_write_curve_upturn_passes_but_a_glitch_fails():
    sweep = np.linspace(0, VDD, 55)
    condition = Condition("left", VDD, VTUNE, 0.0, VDD, VDD, 54)
    upturn = np.array([np.maximum(0.06 - sweep, 0) + 0.05 * np.clip(sweep - 0.4, 0, None)])
    sample.check_sweep(sweep, upturn, condition, "write")
    glitch = upturn.copy()
    glitch[0, 30] += 0.02
    with pytest.raises(MeasureError):
        sample.check_sweep(sweep, glitch, condition, "write")
    with pytest.raises(MeasureError):
        sample.check_sweep(sweep, upturn, Condition("left", VDD, VTUNE, VDD, VDD, VDD, 54), "read")


def test_flat_hold_curve_passes_only_below_the_top_supply():
    # a gainless cell on 30 mV: its hold curve falls 1.2 mV, under the 5 % a flip needs
    sweep = np.linspace(0, 0.03, 41)
    flat = np.array([0.0156 - 0.0012 * sweep / 0.03])
    low = Condition("left", 0.03, 0.0, 0.03, 0.0, 0.03, 40)
    sample.check_sweep(sweep, flat, low, "hold", flat_below=0.2)
    with pytest.raises(MeasureError, match="never flips"):
        sample.check_sweep(sweep, flat, low, "hold")
    with pytest.raises(MeasureError, match="never flips"):
        sample.check_sweep(sweep, flat, low, "hold", flat_below=0.03)
    # a read curve on the same supply must still flip
    read = Condition("left", 0.03, 0.0, 0.03, 0.03, 0.03, 40)
    with pytest.raises(MeasureError, match="never flips"):
        sample.check_sweep(sweep, flat, read, "read", flat_below=0.2)
    # a flat curve with a jump up still fails
    bumped = flat.copy()
    bumped[0, 20:] += 0.005
    with pytest.raises(MeasureError, match="rises"):
        sample.check_sweep(sweep, bumped, low, "hold", flat_below=0.2)


def write_ascii_raw(path, sweep, vectors):
    names = ["v(v-sweep)"] + list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {sweep.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(sweep.size):
        lines.append(f" {point}\t{float(sweep[point])!r}")
        lines += [f"\t{float(vectors[name][point])!r}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


def test_analysis_is_split_into_its_sweeps(tmp_path):
    conditions = [Condition("left", VDD, 0.0, VDD, VDD, VDD, 4), Condition("left", VDD, 0.0, 0.0, VDD, 0.9, 4)]
    grid = np.arange(5) / 4
    sweep = np.tile(grid, 2)
    level = np.concatenate([VDD * grid, 0.9 * grid])
    vectors = {}
    for cell in range(2):
        vectors[f"v(x{cell}.d)"] = np.concatenate([np.full(5, 0.1 + cell), np.full(5, 0.2 + cell)])
        vectors[f"v(x{cell}.db)"] = level
    write_ascii_raw(tmp_path / "left.raw", sweep, vectors)

    [(first_level, first), (second_level, second)] = sample.read_analysis(tmp_path / "left.raw", 2, conditions)
    assert first_level == pytest.approx(VDD * grid) and second_level == pytest.approx(0.9 * grid)
    assert first[:, 0] == pytest.approx([0.1, 1.1]) and second[:, 0] == pytest.approx([0.2, 1.2])

    vectors["v(x1.db)"] = level + np.where(np.arange(10) == 7, 1e-3, 0)
    write_ascii_raw(tmp_path / "slip.raw", sweep, vectors)
    with pytest.raises(MeasureError, match="forcing link"):
        sample.read_analysis(tmp_path / "slip.raw", 2, conditions)
    with pytest.raises(MeasureError, match="not 3 sweeps"):
        sample.read_analysis(tmp_path / "left.raw", 2, conditions + conditions[:1])
    with pytest.raises(MeasureError):
        sample.read_analysis(tmp_path / "missing.raw", 2, conditions)


# figures

def test_figures_take_the_untuned_state_and_the_slowest_rise():
    margins = {name: np.full((16, 4), 0.2) for name in ("snm_zero", "snm_one", "wm_zero", "wm_one")}
    margins["snm_zero"][0] = [0.10, 0.12, 0.14, 0.16]
    margins["snm_one"][0] = [0.20, 0.20, 0.20, 0.08]
    margins["snm_one"][5] = 0.01
    margins["hold_zero"] = np.array([0.1, -0.01, 0.1, 0.0])
    margins["hold_one"] = np.array([0.1, 0.1, -0.02, 0.1])
    rise_left = np.arange(16) * 1e-3
    rise_right = np.arange(16)[::-1] * 1e-3

    class Result:
        lifted_pct, dropped_cells, weak = 50.0, 3, [1, 2]
        read_snm_mean = read_snm_sigma = write_mean = write_sigma = read_p2 = write_p2 = 0.1
        combined_lifted, combined_new_failures = 1, 2

    values = {name: value for name, value, _ in sample.figures(margins, Result, rise_left, rise_right)}
    untuned = np.array([0.10, 0.12, 0.14, 0.08])
    assert values["read_snm_m3s_mv"] == pytest.approx(1e3 * (untuned.mean() - 3 * untuned.std(ddof=1)))
    assert values["hold_fail_cells"] == 3
    assert values["gndl_rise_mv"] == pytest.approx(15.0) and values["gndr_rise_mv"] == pytest.approx(0.0)
    assert values["weak_cells"] == 2
    assert list(values)[:3] == ["read_snm_m3s_mv", "lifted_pct", "dropped_cells"]


def test_report_lines_never_look_like_figures(capsys):
    sample.say("shift = 12.5 mV")
    assert figure_lines(capsys.readouterr().out) == []


# command failures

@pytest.mark.parametrize("name", sample.ENVIRONMENT)
def test_missing_variable_fails(tmp_path, name):
    variables = environment(tmp_path)
    del variables[name]
    with pytest.raises(BenchError, match=name):
        sample.Setting.from_environment(variables)


def test_missing_variable_fails_the_command(tmp_path):
    variables = dict(os.environ, **environment(tmp_path))
    del variables["SIGNOFF_SEED"]
    run = run_command("sample.py", variables, "--cells", "4")
    assert run.returncode != 0
    assert "SIGNOFF_SEED" in run.stderr and figure_lines(run.stdout) == []


def test_garbled_variable_fails(tmp_path):
    variables = environment(tmp_path)
    variables["SIGNOFF_VDD"] = "1.08V"
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        sample.Setting.from_environment(variables)


def test_gmin_stepping_fails_the_command(tmp_path):
    variables = dict(os.environ, **environment(tmp_path))
    variables["PATH"] = fake_ngspice(tmp_path, "echo 'Note: Starting dynamic gmin stepping'\n"
                                               "echo 'Note: Dynamic gmin stepping completed'\nexit 0\n")
    run = run_command("sample.py", variables, "--cells", "4")
    assert run.returncode != 0
    assert "gmin stepping" in run.stderr and figure_lines(run.stdout) == []


def test_silent_ngspice_without_results_fails_the_command(tmp_path):
    variables = dict(os.environ, **environment(tmp_path))
    variables["PATH"] = fake_ngspice(tmp_path, "echo 'ngspice-45 done'\nexit 0\n")
    run = run_command("sample.py", variables, "--cells", "4")
    assert run.returncode != 0
    assert "missing" in run.stderr and figure_lines(run.stdout) == []


def test_failing_ngspice_fails_the_command(tmp_path):
    variables = dict(os.environ, **environment(tmp_path))
    variables["PATH"] = fake_ngspice(tmp_path, "exit 1\n")
    run = run_command("sample.py", variables, "--cells", "4")
    assert run.returncode != 0
    assert "status 1" in run.stderr and figure_lines(run.stdout) == []


# the real command

def kit_header(folder, corner="ss", temperature=0, vdd=VDD):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text(
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner}_mismatch\n"
        ".option seed=1 method=gear reltol=1e-4\n"
        f".temp {temperature}\n.param vdd={vdd}\n.param vtune={VTUNE}\n"
    )
    netlist = folder / "cells.spice"
    cells = [(ROOT / "spice" / f"{cell}.spice").read_text() for cell in ("bitcell", "footer")]
    netlist.write_text("\n".join(cells) + "\n")
    return header, netlist


@pytest.mark.slow
def test_sample_command_on_twenty_cells(tmp_path):
    variables = dict(os.environ, **environment(tmp_path))
    header, netlist = kit_header(tmp_path)
    variables.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    run = run_command("sample.py", variables, "--cells", "20")
    assert run.returncode == 0, run.stderr
    values = {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2)) for line in figure_lines(run.stdout)}
    assert list(values)[:3] == ["read_snm_m3s_mv", "lifted_pct", "dropped_cells"]
    assert 20 < values["read_snm_m3s_mv"] < values["read_snm_mean_mv"] < 400
    assert 0 < values["gndl_rise_mv"] < 50 and 0 < values["gndr_rise_mv"] < 50
    assert (tmp_path / "run" / "margins.json").is_file()


def test_unreadable_repair_table_fails_before_simulating(tmp_path):
    (tmp_path / "table.json").write_text('{"zero": {"column": "none", "row": "gndr"}}')
    with pytest.raises(MeasureError, match="for ONE"):
        sample.run_bench(setting_for(tmp_path), 4, tmp_path / "table.json")
    assert not (tmp_path / ".spiceinit").exists()
    assert sample.REPAIR_TABLE.is_file()

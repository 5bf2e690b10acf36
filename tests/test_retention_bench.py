import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from novarail.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import retention  # noqa: E402
import sample  # noqa: E402
from test_sample_bench import FIGURE, environment, fake_ngspice, figure_lines, kit_header, setting_for  # noqa: E402

SUPPLIES = (0.05, 0.1, 0.15, 0.2)


def run_command(variables, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "retention.py"), *arguments], cwd=ROOT,
                          env=variables, capture_output=True, text=True, timeout=120)


def retention_environment(folder):
    variables = dict(os.environ, **environment(folder))
    del variables["SIGNOFF_VTUNE"]
    return variables


def test_hold_sweeps_put_every_rail_on_the_supply():
    conditions = retention.hold_conditions(SUPPLIES)
    assert [condition.side for condition in conditions] == ["left"] * 4 + ["right"] * 4
    for condition, supply in zip(conditions, SUPPLIES + SUPPLIES):
        assert (condition.supply, condition.bitline, condition.top) == (supply, supply, supply)
        assert (condition.ground, condition.wordline) == (0.0, 0.0)
        assert condition.steps == retention.SWEEP_STEPS


def test_hold_deck_scales_the_well_and_the_forced_level(tmp_path):
    text = sample.sweep_deck(setting_for(tmp_path), 3, retention.hold_conditions(SUPPLIES), "retention", (14, 28))
    table = "pwl(v(case), 0, 0.05, 1, 0.1, 2, 0.15, 3, 0.2, 4, 0.05, 5, 0.1, 6, 0.15, 7, 0.2, 8, 0.2)"
    assert f"bvdd_hi vdd_hi 0 v = {table}" in text
    assert f"blevel level 0 v = v(sweep) * {table}" in text
    assert f"bwl wl 0 v = pwl(v(case), {', '.join(f'{case}, 0' for case in range(9))})" in text
    assert "vcase 0 3 1" in text and "vcase 4 7 1" in text
    assert sum(line.startswith("edb") for line in text.splitlines()) == 3
    assert ".nodeset" not in text


def test_hold_deck_starts_every_cell_from_a_stored_zero(tmp_path, monkeypatch):
    decks = []

    def run(directory, deck, log):
        decks.append((Path(directory) / deck).read_text())
        raise MeasureError("stop after the deck")

    monkeypatch.setattr(sample, "run_ngspice", run)
    with pytest.raises(MeasureError, match="stop"):
        retention.hold_margins(setting_for(tmp_path), 3, SUPPLIES)
    lines = decks[0].splitlines()
    assert [line for line in lines if line.startswith(".nodeset")] == [
        f".nodeset v(x{k}.d)=0 v(x{k}.db)=0.05" for k in range(3)]
    assert lines.index(".nodeset v(x2.d)=0 v(x2.db)=0.05") < lines.index(".control")


def test_retention_figures_from_known_margins(tmp_path, monkeypatch, capsys):
    # Hold SNM rises 0.5 V per volt above each cell's own retention voltage.
    voltages = np.array([0.07, 0.09, 0.12, 0.08])
    supplies = np.array([0.05, 0.1, 0.15, 0.2])
    margins = 0.5 * (supplies[:, None] - voltages[None, :])
    monkeypatch.setattr(sample, "write_spiceinit", lambda setting: None)
    monkeypatch.setattr(retention, "hold_margins",
                        lambda *arguments: (margins, {"trip_spread": 0.01, "repeat_difference": 0.0}))
    retention.run_bench(setting_for(tmp_path), 4, tuple(supplies))

    values = {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2))
              for line in figure_lines(capsys.readouterr().out)}
    assert values["drv_mean_v"] == pytest.approx(voltages.mean(), abs=1e-4)
    assert values["drv_sigma_v"] == pytest.approx(voltages.std(ddof=1), abs=1e-4)
    assert values["drv_p3s_v"] == pytest.approx(voltages.mean() + 3 * voltages.std(ddof=1), abs=1e-4)
    assert values["drv_max_v"] == pytest.approx(0.12, abs=1e-4)
    assert (tmp_path / "retention.json").is_file()


@pytest.mark.parametrize("shift, message", [(-0.06, "start lower"), (0.2, "reach higher")])
def test_cell_outside_the_supplies_fails(tmp_path, monkeypatch, capsys, shift, message):
    supplies = np.array([0.05, 0.1, 0.15, 0.2])
    margins = 0.5 * (supplies[:, None] - np.array([0.07, 0.09 + shift])[None, :])
    monkeypatch.setattr(sample, "write_spiceinit", lambda setting: None)
    monkeypatch.setattr(retention, "hold_margins", lambda *arguments: (margins, {}))
    with pytest.raises(MeasureError, match=f"{message}.*widen SUPPLIES"):
        retention.run_bench(setting_for(tmp_path), 2, tuple(supplies))
    assert figure_lines(capsys.readouterr().out) == []


def test_supplies_rise():
    assert all(low < high for low, high in zip(retention.SUPPLIES, retention.SUPPLIES[1:]))


def test_missing_variable_fails_the_command(tmp_path):
    variables = retention_environment(tmp_path)
    del variables["SIGNOFF_NETLIST"]
    run = run_command(variables, "--cells", "4")
    assert run.returncode != 0
    assert "SIGNOFF_NETLIST" in run.stderr and figure_lines(run.stdout) == []


def test_vtune_is_not_needed(tmp_path):
    variables = retention_environment(tmp_path)
    setting = sample.Setting.from_environment(variables, required=retention.ENVIRONMENT)
    assert setting.vtune is None
    del variables["SIGNOFF_TEMP"]
    with pytest.raises(sample.BenchError, match="SIGNOFF_TEMP"):
        sample.Setting.from_environment(variables, required=retention.ENVIRONMENT)


def test_gmin_stepping_fails_the_command(tmp_path):
    variables = retention_environment(tmp_path)
    variables["PATH"] = fake_ngspice(tmp_path, "echo 'Note: Starting dynamic gmin stepping' >&2\nexit 0\n")
    run = run_command(variables, "--cells", "4")
    assert run.returncode != 0
    assert "gmin stepping" in run.stderr and figure_lines(run.stdout) == []


@pytest.mark.slow
def test_retention_command_on_twenty_cells(tmp_path):
    variables = retention_environment(tmp_path)
    header, netlist = kit_header(tmp_path, corner="tt", temperature=27, vdd=1.2)
    variables.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt",
                     SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    run = run_command(variables, "--cells", "20")
    assert run.returncode == 0, run.stderr
    values = {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2)) for line in figure_lines(run.stdout)}
    assert list(values) == ["drv_p3s_v", "drv_mean_v", "drv_sigma_v", "drv_max_v"]
    assert 0.03 < values["drv_mean_v"] < values["drv_p3s_v"] < 0.7
    assert values["drv_sigma_v"] > 0

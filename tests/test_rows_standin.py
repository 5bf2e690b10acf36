"""Checks of the stand-in row judge."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rows_standin  # noqa: E402

CONFIG = '''
[[spec]]
name = "speed"
figure = "a.speed_ns"
max = 5
[[spec]]
name = "split"
figure = "a.split_mv"
min = 120
[[spec]]
name = "dropped"
figure = "a.dropped"
max = 0
[[spec]]
name = "stretch"
figure = "a.x"
max = 1
stretch = true
'''


def project(tmp_path, values):
    (tmp_path / "limits.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text("# open\nnovarail:spec:dropped   out of reach here\nnovarail:spec:run   tool: the judge stops\n")
    run = tmp_path / "run" / "spec"
    run.mkdir(parents=True, exist_ok=True)
    (run / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return ["--config", str(tmp_path / "limits.toml"), "--pending", str(tmp_path / "pending"), str(tmp_path / "run")]


def test_values_inside_their_limits_pass(tmp_path, capsys):
    args = project(tmp_path, "speed,ss,0.9,ns,x\nspeed,tt,4.9,ns,x\nsplit,ss,121,mV,x\n")
    assert rows_standin.main(args) == 0
    assert "2 rows held to their limits, 0 misses, 1 listed in pending (dropped)" in capsys.readouterr().out


def test_a_miss_on_either_side_fails_in_any_order(tmp_path, capsys):
    assert rows_standin.main(project(tmp_path, "speed,tt,5.1,ns,x\nspeed,ss,0.9,ns,x\nsplit,ss,300,mV,x\n")) == 1
    assert "speed: 5.1 at tt" in capsys.readouterr().out
    assert rows_standin.main(project(tmp_path, "speed,ss,0.9,ns,x\nsplit,ss,300,mV,x\nsplit,tt,119,mV,x\n")) == 1
    assert "split: 119 at tt" in capsys.readouterr().out


def test_a_row_without_value_or_a_garbled_table_fails(tmp_path, capsys):
    assert rows_standin.main(project(tmp_path, "speed,ss,0.9,ns,x\n")) == 1
    assert "split: no value" in capsys.readouterr().out
    assert rows_standin.main(project(tmp_path, "speed,ss,fast,ns,x\nsplit,ss,300,mV,x\n")) == 1
    args = project(tmp_path, "")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    assert rows_standin.main(args) == 1

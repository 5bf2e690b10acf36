import os
import subprocess
import sys
from pathlib import Path

import pytest

from novarail.errors import MeasureError
from novarail.icarus import root_ports

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reset"
sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402


def run_bench(tmp_path, *arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"), "--work", str(tmp_path / "work"),
                           *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)


def figures(output):
    return [line for line in output.splitlines() if "=" in line]


def test_counts_the_unknown_bits_of_a_known_module(tmp_path):
    result = run_bench(tmp_path, "--source", str(CASES / "partial_reset.sv"), "--top", "partial_reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == ["unknowns = 6"]
    named = [line.split()[3] for line in result.stdout.splitlines() if line.startswith("unknown output bit")]
    assert sorted(named) == ["floating[0]", "late[0]", "late[1]", "stale[0]", "stale[1]", "stale[2]"]


def test_bist_has_no_unknown_output(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == ["unknowns = 0"]


@pytest.mark.parametrize("case", ["broken", "early_stop"])
def test_broken_source_or_early_end_fails(tmp_path, case):
    result = run_bench(tmp_path, "--source", str(CASES / f"{case}.sv"), "--top", case)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_missing_source_fails(tmp_path):
    result = run_bench(tmp_path, "--source", str(tmp_path / "none.sv"), "--top", "none")
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_missing_iverilog_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run_bench(tmp_path, "--source", str(CASES / "partial_reset.sv"), "--top", "partial_reset", env=env)
    assert result.returncode != 0
    assert "not on PATH" in result.stdout
    assert figures(result.stdout) == []


def test_log_without_its_end_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        reset.parse_log("unknown bits 0\n")
    with pytest.raises(MeasureError, match="did not finish"):
        reset.parse_log("reset test finished\n")


def test_garbled_log_line_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        reset.parse_log("unknown bits two\nreset test finished\n")


def test_count_must_match_the_named_bits():
    with pytest.raises(MeasureError, match="named 1"):
        reset.parse_log("unknown q[0] after release\nunknown bits 2\nreset test finished\n")


def test_port_lines():
    text = '    .port_info 0 /INPUT 1 "clk";\n    .port_info 1 /OUTPUT 16 "q";\n'
    ports = root_ports(text, "top")
    assert [(port.name, port.direction, port.width) for port in ports] == [("clk", "input", 1), ("q", "output", 16)]
    with pytest.raises(MeasureError, match="unparsed"):
        root_ports('    .port_info 0 /SIDEWAYS 1 "clk";\n', "top")
    with pytest.raises(MeasureError, match="no ports"):
        root_ports("", "top")

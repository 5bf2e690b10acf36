import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(*arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env=env)


def figures(output):
    return [line for line in output.splitlines() if "=" in line]


def test_missing_flow_results_fail(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path))
    result = run_bench("--reuse", "--work", str(tmp_path / "work"), env=env)
    assert result.returncode != 0
    assert "left no" in result.stdout
    assert figures(result.stdout) == []


def test_unset_flow_home_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = run_bench("--reuse", "--work", str(tmp_path / "work"), env=env)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stdout
    assert figures(result.stdout) == []

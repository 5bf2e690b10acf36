import subprocess
from pathlib import Path

import pytest

from novarail import modeltiming
from test_modeltiming import parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "novarail.sv", ROOT / "rtl" / "tb" / "model_access_tb.sv"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_access_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def run(binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary), *arguments, "+tuning=15"], capture_output=True, text=True)


def timing_file(path, drop=None):
    modeltiming.write_timing(path, parameters())
    if drop:
        path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                if not line.startswith(drop + " ")))
    return path


def margin_file(path, skip_state=None):
    """Every cell comfortably inside its margins; one tuning state can be left out."""
    lines = ["# test margins", "read_p2 0.15", "write_p2 0.2"]
    lines += [f"hold {row} {column} 0.3 0.31" for row in range(16) for column in range(16)]
    lines += [f"cell {state} {row} {column} 0.2 0.21 0.3 0.31"
              for state in range(16) if state != skip_state for row in range(16) for column in range(16)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_reads_back_with_full_files(binary, tmp_path):
    result = run(binary, f"+timing={timing_file(tmp_path / 't.txt')}", f"+margins={margin_file(tmp_path / 'm.txt')}")
    assert result.returncode == 0, result.stdout + result.stderr
    reads = [line for line in result.stdout.splitlines() if line.startswith("model read")]
    assert len(reads) == 2 and "cell margins are off" not in result.stdout


def test_model_without_margins_says_so(binary, tmp_path):
    result = run(binary, f"+timing={timing_file(tmp_path / 't.txt')}", "+margins=none")
    assert result.returncode == 0
    assert "cell margins are off" in result.stdout


def test_model_stops_on_a_missing_parameter(binary, tmp_path):
    result = run(binary, f"+timing={timing_file(tmp_path / 't.txt', drop='bitline_capacitance')}", "+margins=none")
    assert result.returncode != 0
    assert "lacks parameter bitline_capacitance" in result.stdout + result.stderr


def test_model_stops_on_a_missing_state_current(binary, tmp_path):
    result = run(binary, f"+timing={timing_file(tmp_path / 't.txt', drop='cell_current_one_state7')}",
                 "+margins=none")
    assert result.returncode != 0
    assert "cell_current_one_state7" in result.stdout + result.stderr


def test_model_stops_on_a_margin_file_without_state_10(binary, tmp_path):
    result = run(binary, f"+timing={timing_file(tmp_path / 't.txt')}",
                 f"+margins={margin_file(tmp_path / 'm.txt', skip_state=10)}")
    assert result.returncode != 0
    assert "lacks state 10" in result.stdout + result.stderr


def test_model_stops_on_missing_plusargs_and_files(binary, tmp_path):
    timing = timing_file(tmp_path / "t.txt")
    assert run(binary, f"+timing={timing}").returncode != 0
    assert run(binary, "+margins=none").returncode != 0
    assert run(binary, f"+timing={tmp_path / 'absent.txt'}", "+margins=none").returncode != 0
    garbled = tmp_path / "g.txt"
    garbled.write_text(timing.read_text() + "wordline_delay\n")
    assert run(binary, f"+timing={garbled}", "+margins=none").returncode != 0


def test_model_flips_a_cell_whose_read_margin_is_under_the_percentile(binary, tmp_path):
    margins = margin_file(tmp_path / "m.txt")
    text = margins.read_text().replace("cell 15 15 15 0.2 0.21", "cell 15 15 15 0.1 0.21")
    margins.write_text(text)
    result = run(binary, f"+timing={timing_file(tmp_path / 't.txt')}", f"+margins={margins}")
    assert result.returncode != 0
    assert "model read 8000, expected 0000" in result.stdout


def test_output_after_the_next_edge_fails(binary, tmp_path):
    # CLK to WLEN of 4.5 ns puts DOUT past the 5 ns cycle
    slow = parameters() | {"clock_to_wordline_enable": 4.5e-9}
    path = tmp_path / "t.txt"
    modeltiming.write_timing(path, slow)
    result = run(binary, f"+timing={path}", "+margins=none")
    assert result.returncode != 0
    late = [line for line in result.stdout.splitlines() if line.startswith("model output at")]
    assert len(late) == 2, result.stdout

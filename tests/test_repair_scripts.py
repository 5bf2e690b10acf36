import json
import subprocess
import sys
from pathlib import Path

from novarail.repair import REFERENCE_TABLE
from test_repair import sample

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import repair_tables  # noqa: E402


def write_die(path, seed, vtune=0.1, drop=None):
    margins = sample()
    record = {"seed": seed, "temp": 0.0, "vtune": vtune}
    record.update({name: values.tolist() for name, values in margins.items()})
    if drop:
        del record[drop]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_scores_match_the_analysis(tmp_path):
    dies = [repair_tables.read_margins(write_die(tmp_path / f"{seed}.json", seed)) for seed in (1, 2)]
    tables = [REFERENCE_TABLE]
    lifted, dropped = repair_tables.score(dies, tables)
    assert lifted.tolist() == [[60.0, 60.0]]
    assert dropped.tolist() == [[3, 3]]


def test_listing_marks_the_reference(tmp_path):
    path = write_die(tmp_path / "die.json", 7)
    result = run("repair_tables.py", str(path), "--top", "3", "--csv", str(tmp_path / "tables.csv"))
    assert result.returncode == 0, result.stderr
    assert "255 tables" in result.stdout
    assert " 60.0%    3 (reference)" in result.stdout
    lines = (tmp_path / "tables.csv").read_text().splitlines()
    assert len(lines) == 256 and lines[0].startswith("table,lifted_pct 0 C seed 7")


def test_missing_margin_fails(tmp_path):
    path = write_die(tmp_path / "die.json", 7, drop="wm_one")
    result = run("repair_tables.py", str(path))
    assert result.returncode != 0 and "lacks wm_one" in result.stderr
    result = run("repair_tables.py", str(tmp_path / "none.json"))
    assert result.returncode != 0 and "cannot be read" in result.stderr


def test_vtune_curve(tmp_path):
    for vtune in (0.05, 0.1):
        for seed in (1, 2):
            write_die(tmp_path / "run" / "spec" / "sample" / f"v{vtune}_s{seed}" / "margins.json", seed, vtune)
    output = tmp_path / "curve.csv"
    arguments = ["--command", "make it", "--output", str(output)]
    result = run("vtune_curve.py", str(tmp_path / "run"), "--vtune", "0.05,0.1", *arguments)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0] == "# written by benches/vtune_curve.py from: make it"
    assert len(lines) == 2 + 2 * 2 * 2
    assert lines[2].startswith("50.0,0.0,1,")
    reference = [line for line in lines if "vddl+gndr" in line]
    assert len(reference) == 4 and all(",60.00,3," in line for line in reference)

    result = run("vtune_curve.py", str(tmp_path / "run"), "--vtune", "0.025,0.05,0.1", *arguments)
    assert result.returncode != 0 and "expected" in result.stderr
    result = run("vtune_curve.py", str(tmp_path / "empty"), "--vtune", "0.1", *arguments)
    assert result.returncode != 0 and "no margins" in result.stderr


def test_garbled_margin_fails(tmp_path):
    path = write_die(tmp_path / "die.json", 7)
    record = json.loads(path.read_text())
    record["snm_zero"][3][40] = None
    path.write_text(json.dumps(record))
    result = run("repair_tables.py", str(path))
    assert result.returncode != 0 and "not finite" in result.stderr

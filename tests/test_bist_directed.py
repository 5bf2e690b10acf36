import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bist"


def test_directed_cases_on_the_memory_stub(tmp_path):
    output = tmp_path / "directed.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "directed_tb", "-o", str(output),
                    str(ROOT / "rtl" / "novarail_bist.sv"), str(CASES / "memory_stub.sv"),
                    str(CASES / "directed_tb.sv")], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "directed: 0 errors" in result.stdout, result.stdout

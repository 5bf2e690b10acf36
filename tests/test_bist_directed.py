import json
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


def test_failing_bit_recorded_at_its_own_word_at_5_ns(tmp_path):
    output = tmp_path / "wrong_word.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "wrong_word_tb", "-o", str(output),
                    str(ROOT / "rtl" / "novarail_bist.sv"), str(CASES / "memory_stub.sv"),
                    str(CASES / "directed_tb.sv"), str(CASES / "wrong_word_tb.sv")], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "wrong word: 0 errors" in result.stdout, result.stdout


def dout_loads(source, directory):
    netlist = directory / "bist.json"
    subprocess.run(["yosys", "-q", "-p", f"read_slang -I {ROOT / 'rtl'} {source}; synth -top novarail_bist -flatten; "
                    f"write_json {netlist}"], check=True, timeout=300)
    module = json.loads(netlist.read_text())["modules"]["novarail_bist"]
    loads = {bit: [] for bit in module["ports"]["mem_dout"]["bits"]}
    for cell in module["cells"].values():
        for port, bits in cell["connections"].items():
            if cell["port_directions"].get(port) == "input":
                for bit in bits:
                    if bit in loads:
                        loads[bit].append((cell["type"], port))
    return list(loads.values())


def test_mem_dout_goes_straight_into_flops(tmp_path):
    loads = dout_loads(ROOT / "rtl" / "novarail_bist.sv", tmp_path)
    assert len(loads) == 16 and all(load == [("$_DFF_P_", "D")] for load in loads), loads


def test_compare_on_mem_dout_is_seen(tmp_path):
    # the compare moved back onto mem_dout, as before the read data was registered
    source = (ROOT / "rtl" / "novarail_bist.sv").read_text()
    assert source.count("? read_data :") == 1 and source.count("? ~read_data :") == 1
    mutant = tmp_path / "novarail_bist.sv"
    mutant.write_text(source.replace("? read_data :", "? mem_dout :").replace("? ~read_data :", "? ~mem_dout :"))
    loads = dout_loads(mutant, tmp_path)
    assert loads and not any(load == [("$_DFF_P_", "D")] for load in loads)

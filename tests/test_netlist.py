"""Checks of the netlist generator: row wake decode and its wiring to the core."""
import importlib.util
import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent / "spice" / "generate.py"
spec = importlib.util.spec_from_file_location("spice_generate", SOURCE)
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)


def gate_inputs(text, prefix):
    """Gate inputs of the NMOS stack whose instance names start with prefix."""
    return [line.split()[2] for line in text.splitlines() if re.match(rf"x{prefix}_n\d ", line)]


def test_each_row_wakes_on_its_own_predecodes_and_active():
    text = netlist.decoder()
    assert gate_inputs(text, "an0") == ["P0_0", "P1_0", "ACTIVE"]
    assert gate_inputs(text, "an6") == ["P0_2", "P1_1", "ACTIVE"]
    assert gate_inputs(text, "an13") == ["P0_1", "P1_3", "ACTIVE"]
    # the wake output drives the same row as the wordline of the same gate pair
    for row in (0, 6, 13):
        assert gate_inputs(text, f"an{row}")[:2] == gate_inputs(text, f"rn{row}")[:2]
        assert f"xad{row}_n ROWACT{row} ROWACTB{row} GND GND" in text


def test_top_level_wires_each_row_wake_to_the_core():
    top = netlist.top().replace("\n+ ", " ")
    core_line = next(line for line in top.splitlines() if line.startswith("xcore "))
    nets = core_line.split()[1:-1]
    ports = netlist.core_ports()
    assert len(nets) == len(ports) == 133
    assert nets == ports
    assert nets[ports.index("ROWACT7")] == "ROWACT7"
    decoder_line = next(line for line in top.splitlines() if line.startswith("xdecoder "))
    assert "ROWACT0" in decoder_line.split() and "ACTIVE" in decoder_line.split()


def test_footers_take_the_wake_of_their_own_row():
    core = netlist.core()
    assert "xfoot_l3 GNDL3 TUNE_GNDL3 ROWACT3 " in core
    assert "xfoot_r12 GNDR12 TUNE_GNDR12 ROWACT12 " in core


def test_decoder_instance_matches_its_ports():
    text = netlist.decoder().replace("\n+ ", " ")
    ports = next(line for line in text.splitlines() if line.startswith(".subckt decoder")).split()[2:]
    top = netlist.top().replace("\n+ ", " ")
    nets = next(line for line in top.splitlines() if line.startswith("xdecoder ")).split()[1:-1]
    assert len(nets) == len(ports)
    wiring = dict(zip(ports, nets))
    assert wiring["ACTIVE"] == "ACTIVE" and wiring["WLEN"] == "WLEN" and wiring["A2"] == "AR2"
    assert wiring["ROWACT9"] == "ROWACT9" and wiring["WL9"] == "WL9" and wiring["GND"] == "GND_LO"

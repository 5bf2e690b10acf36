"""Checks of the netlist generator: row wake decode and its wiring to the core."""
import importlib.util
import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent / "spice" / "generate.py"
spec = importlib.util.spec_from_file_location("spice_generate", SOURCE)
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)


ROWDRIVER = (Path(__file__).resolve().parent.parent / "spice" / "rowdriver.spice").read_text()
PREDECODER = (Path(__file__).resolve().parent.parent / "spice" / "predecoder.spice").read_text()


def gate_inputs(text, prefix):
    """Gate inputs of the NMOS stack whose instance names start with prefix."""
    return [line.split()[2] for line in text.splitlines() if re.match(rf"x{prefix}_n\d ", line)]


def instance(text, name):
    return next(line for line in text.replace("\n+ ", " ").splitlines() if line.startswith(f"{name} ")).split()


def test_row_wakes_on_the_predecodes_of_its_wordline_and_active():
    assert gate_inputs(ROWDRIVER, "an") == ["P0", "P1", "ACTIVE"]
    assert gate_inputs(ROWDRIVER, "rn") == ["P0", "P1", "WLEN"]
    assert "xad_n ROWACT ROWACTB GND GND" in ROWDRIVER


def test_each_row_driver_takes_its_own_predecodes():
    top = netlist.top()
    assert instance(top, "xrowdriver0")[1:3] == ["P0_0", "P1_0"]
    assert instance(top, "xrowdriver6")[1:3] == ["P0_2", "P1_1"]
    assert instance(top, "xrowdriver13")[1:3] == ["P0_1", "P1_3"]
    assert instance(top, "xrowdriver13")[5:7] == ["WL13", "ROWACT13"]


def test_predecoder_lines_decode_their_address_pair():
    # P0_k is high for A1 A0 = k, P1_k for A3 A2 = k
    assert gate_inputs(PREDECODER, "pn01") == ["A0", "AB1"]
    assert gate_inputs(PREDECODER, "pn12") == ["AB2", "A3"]
    assert "xpi12_p P1_2 P1_2B VDD VDD" in PREDECODER


def test_top_level_wires_each_row_wake_to_the_core():
    top = netlist.top().replace("\n+ ", " ")
    core_line = next(line for line in top.splitlines() if line.startswith("xcore "))
    nets = core_line.split()[1:-1]
    ports = netlist.core_ports()
    assert len(nets) == len(ports) == 133
    assert nets == ports
    assert nets[ports.index("ROWACT7")] == "ROWACT7"
    assert "ROWACT0" in instance(top, "xrowdriver0") and "ACTIVE" in instance(top, "xrowdriver0")


def test_footers_take_the_wake_of_their_own_row():
    core = netlist.core()
    assert "xfoot_l3 GNDL3 TUNE_GNDL3 ROWACT3 " in core
    assert "xfoot_r12 GNDR12 TUNE_GNDR12 ROWACT12 " in core


def test_row_decoder_instances_match_their_ports():
    for text, name in ((PREDECODER, "predecoder"), (ROWDRIVER, "rowdriver")):
        ports = next(line for line in text.splitlines() if line.startswith(f".subckt {name}")).split()[2:]
        nets = next(line for line in netlist.top().replace("\n+ ", " ").splitlines()
                    if line.endswith(f" {name}")).split()[1:-1]
        assert len(nets) == len(ports)
    wiring = dict(zip(ports, instance(netlist.top(), "xrowdriver9")[1:-1]))
    assert wiring["ACTIVE"] == "ACTIVE" and wiring["WLEN"] == "WLEN" and wiring["GND"] == "GND_LO"
    assert wiring["ROWACT"] == "ROWACT9" and wiring["WL"] == "WL9"
    wiring = dict(zip(PREDECODER.splitlines()[1].split()[2:], instance(netlist.top(), "xpredecoder")[1:-1]))
    assert wiring["A2"] == "AR2" and wiring["P1_3"] == "P1_3"

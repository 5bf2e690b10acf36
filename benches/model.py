#!/usr/bin/env python3
"""Read access of the real-number model against the extracted transistors, at one corner and tuning state."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import generate  # noqa: E402
from novarail import modeltiming, spiceio  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_TEMP", "SIGNOFF_VTUNE", "SIGNOFF_TUNING", "PDK_ROOT")
MODEL_SOURCES = (ROOT / "rtl" / "novarail.sv", ROOT / "rtl" / "tb" / "model_access_tb.sv")
NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
READ_LINE = re.compile(rf"^model read ([0-9a-fA-F]{{4}}) wordline {NUMBER} ps output {NUMBER} ps access {NUMBER} ps "
                       rf"split {NUMBER} V sense {NUMBER} ps$")


@dataclass(frozen=True)
class Setting:
    directory: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    vtune: float
    pdk_root: Path
    tuning: int

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ENVIRONMENT if not environ.get(name, "").strip()]
        if missing:
            raise MeasureError("environment lacks " + ", ".join(missing))

        def parse(name):
            try:
                return float(environ[name])
            except ValueError:
                raise MeasureError(f"{name} is not a number: {environ[name]!r}") from None

        tuning = parse("SIGNOFF_TUNING")
        if tuning != int(tuning) or not 0 <= tuning <= 15:
            raise MeasureError(f"SIGNOFF_TUNING of {tuning} is not a tuning state")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environ[name]).is_file():
                raise MeasureError(f"{environ[name]} is missing")
        directory = Path(environ["SIGNOFF_DIR"]).resolve()
        directory.mkdir(parents=True, exist_ok=True)
        return cls(directory, Path(environ["SIGNOFF_HEADER"]).resolve(), Path(environ["SIGNOFF_NETLIST"]).resolve(),
                   environ["SIGNOFF_CORNER"], parse("SIGNOFF_VDD"), parse("SIGNOFF_TEMP"), parse("SIGNOFF_VTUNE"),
                   Path(environ["PDK_ROOT"]), int(tuning))


# model in Icarus

def parse_model_reads(text):
    """Model access of the two reads, seconds, with the split and sense delay of the slower one."""
    reads = {}
    for line in text.splitlines():
        found = READ_LINE.match(line.strip())
        if found:
            word = found.group(1).upper()
            access, split, sense = float(found.group(4)), float(found.group(5)), float(found.group(6))
            if word in reads:
                raise MeasureError(f"the model prints the read of {word} twice")
            reads[word] = (access * 1e-12, split, sense * 1e-12)
        elif line.startswith("model read"):
            raise MeasureError(f"unparsed model line: {line.strip()}")
    if set(reads) != {"0000", "FFFF"}:
        raise MeasureError("the model did not print both reads of row 15")
    return max(reads.values())


def run_model(setting, timing_path):
    binary = setting.directory / "model_access_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError("iverilog failed: " + compiled.stderr.strip())
    process = subprocess.run(["vvp", "-n", str(binary), f"+timing={timing_path}", "+margins=none",
                              f"+tuning={setting.tuning}"], capture_output=True, text=True)
    (setting.directory / "model.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise MeasureError(f"the model run exited with status {process.returncode}, see model.log")
    return parse_model_reads(process.stdout)


# transistor read

def stdcell_library(setting):
    path = setting.pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def transistor_deck(setting, netlist_text):
    """The access bench's deck on this bench's netlist. Inner cell nodes take their extracted
    names (xcell0_0_d) when the core comes in extracted."""
    deck = generate.access_deck()
    include = ".include spice/novarail.spice"
    if deck.count(include) != 1:
        raise MeasureError("the access deck does not include the top level exactly once")
    includes = "\n".join(f".include {path}" for path in (setting.header, setting.netlist, stdcell_library(setting),
                                                          ROOT / "spice" / "novarail.spice"))
    deck = deck.replace(include, includes)
    if "xcell0_0_d " in netlist_text.lower() or "xcell0_0_d\n" in netlist_text.lower():
        deck = re.sub(r"xcore\.xcell(\d+)_(\d+)\.(db|d)\b", r"xcore.xcell\1_\2_\3", deck)
    return deck


def printed_value(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"the transistor read printed {name} {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"the transistor read printed a garbled {name}: {values[0]!r}") from None


def run_transistors(setting):
    deck = transistor_deck(setting, setting.netlist.read_text())
    (setting.directory / "access.sp").write_text(deck)
    log = setting.directory / "access.log"
    with open(log, "w") as stream:
        process = subprocess.run(["ngspice", "-b", "access.sp"], cwd=setting.directory, stdout=stream,
                                 stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with status {process.returncode} on the transistor read, see {log}")
    spiceio.check_log(text, allow_completed_gmin=True)
    if printed_value(text, "read_errors") != 0:
        raise MeasureError("the transistor read resolved a wrong value")
    return printed_value(text, "read_access_ns") * 1e-9, printed_value(text, "bitline_split_mv") * 1e-3


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        setting = Setting.from_environment()
        spiceio.write_spiceinit(setting.directory, setting.pdk_root)
        parameters = modeltiming.simulate_parameters(setting)
        timing_path = setting.directory / "model_timing.txt"
        modeltiming.write_timing(timing_path, parameters)
        model_access, model_split, sense_delay = run_model(setting, timing_path)
        blocks = cpu_seconds()
        transistor_access, transistor_split = run_transistors(setting)
    except (MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    error = abs(model_access - transistor_access) / transistor_access * 100
    state = setting.tuning
    current = min(parameters[f"cell_current_zero_state{state}"], parameters[f"cell_current_one_state{state}"])
    print(f"read_access_error_pct = {error:.3f}")
    print(f"model_access_ns = {model_access * 1e9:.5f}")
    print(f"transistor_access_ns = {transistor_access * 1e9:.5f}")
    print(f"cell_current_ua = {current * 1e6:.4f}")
    print(f"bitline_capacitance_ff = {parameters['bitline_capacitance'] * 1e15:.3f}")
    print(f"model_split_mv = {model_split * 1e3:.2f}")
    print(f"transistor_split_mv = {transistor_split * 1e3:.2f}")
    print(f"sense_delay_ps = {sense_delay * 1e12:.2f}")
    print(f"wordline_to_sense_enable_ps = "
          f"{(parameters['wordline_enable_to_sense_enable'] - parameters['wordline_delay']) * 1e12:.2f}")
    print(f"{setting.corner}, tuning state {state}: block runs {blocks:.0f} s of CPU, "
          f"total {cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())

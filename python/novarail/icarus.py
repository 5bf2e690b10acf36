"""Icarus Verilog runs for the logic benches: compile, simulate, and read a root module's ports."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasureError

PORT_INFO = re.compile(r'^\s*\.port_info\s+(\d+)\s+/(INPUT|OUTPUT|INOUT)\s+(\d+)\s+"([A-Za-z_][A-Za-z0-9_$]*)";\s*$')


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    width: int


def run_tool(command, cwd, what) -> str:
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on PATH, so {what} cannot run") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-20:])
        raise MeasureError(f"{what} failed with exit code {result.returncode}:\n{tail}")
    return output


def compile_sources(sources, top, output, include_dirs=(), cwd=None) -> str:
    command = ["iverilog", "-g2012", "-s", top, "-o", output]
    command += [f"-I{directory}" for directory in include_dirs]
    command += list(sources)
    return run_tool(command, cwd, f"compiling {top}")


def simulate(vvp_file, cwd=None) -> str:
    return run_tool(["vvp", "-n", vvp_file], cwd, f"simulating {Path(vvp_file).name}")


def root_ports(vvp_text, top) -> list[Port]:
    """Ports of the root module from the .port_info lines that iverilog writes for it."""
    ports = {}
    for line in vvp_text.splitlines():
        if ".port_info" not in line:
            continue
        match = PORT_INFO.match(line)
        if not match:
            raise MeasureError(f"unparsed port line of {top}: {line.strip()}")
        index, direction, width, name = match.groups()
        if int(index) in ports:
            raise MeasureError(f"port {index} of {top} is listed twice")
        ports[int(index)] = Port(name, direction.lower(), int(width))
    if not ports:
        raise MeasureError(f"the compiled {top} lists no ports")
    if sorted(ports) != list(range(len(ports))):
        raise MeasureError(f"the ports of {top} are not numbered 0 to {len(ports) - 1}")
    return [ports[index] for index in sorted(ports)]

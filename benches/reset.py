#!/usr/bin/env python3
"""Reset test of the BIST in Icarus: output bits that are X or Z after reset is released."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from novarail import icarus  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402

PERIOD_NS = 5
RESET_CYCLES = 3
FINISHED = "reset test finished"
UNKNOWN = re.compile(r"^unknown (\S+) (after release|one clock later)$")
COUNT = re.compile(r"^unknown bits (\d+)$")


def testbench(top, ports, clock, reset) -> str:
    names = {port.name: port for port in ports}
    for name in (clock, reset):
        if name not in names or names[name].direction != "input" or names[name].width != 1:
            raise MeasureError(f"{top} has no one-bit input {name}")
    inouts = [port.name for port in ports if port.direction == "inout"]
    if inouts:
        raise MeasureError(f"{top} has inout ports ({', '.join(inouts)}), which the test cannot drive")
    outputs = [port for port in ports if port.direction == "output"]
    if not outputs:
        raise MeasureError(f"{top} has no outputs to check")

    lines = ["`timescale 1ns/1ps", "module reset_tb;"]
    for port in ports:
        kind = "logic" if port.direction == "input" else "wire"
        lines.append(f"  {kind} [{port.width - 1}:0] {port.name};")
    for port in outputs:
        lines.append(f"  logic [{port.width - 1}:0] seen_{port.name} = '0;")
    lines.append("  int unknown_bits;")
    connections = ", ".join(f".{port.name}({port.name})" for port in ports)
    lines.append(f"  {top} dut ({connections});")
    lines.append(f"  always #{PERIOD_NS / 2} {clock} = ~{clock};")

    # every output bit that is X or Z, once whichever check finds it
    lines.append("  task automatic check(input string moment);")
    for port in outputs:
        lines.append(f"    for (int i = 0; i < {port.width}; i++)")
        lines.append(f"      if ($isunknown({port.name}[i])) begin")
        lines.append(f"        if (!seen_{port.name}[i]) $display(\"unknown {port.name}[%0d] %s\", i, moment);")
        lines.append(f"        seen_{port.name}[i] = 1'b1;")
        lines.append("      end")
    lines.append("  endtask")

    lines.append("  initial begin")
    for port in ports:
        if port.direction == "input":
            lines.append(f"    {port.name} = '0;")
    lines.append(f"    repeat ({RESET_CYCLES}) @(negedge {clock});")
    lines.append(f"    {reset} = 1'b1;")
    lines.append("    #1 check(\"after release\");")
    lines.append(f"    @(posedge {clock});")
    lines.append("    #1 check(\"one clock later\");")
    count = " + ".join(f"$countones(seen_{port.name})" for port in outputs)
    lines.append(f"    unknown_bits = {count};")
    lines.append("    $display(\"unknown bits %0d\", unknown_bits);")
    lines.append(f"    $display(\"{FINISHED}\");")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse_log(text) -> tuple[int, list[str]]:
    """The unknown count and the bits named, from the testbench's output."""
    count, names, finished = None, [], False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("unknown", FINISHED)):
            continue
        if line == FINISHED:
            finished = True
        elif match := UNKNOWN.match(line):
            names.append(f"{match.group(1)} {match.group(2)}")
        elif match := COUNT.match(line):
            if count is not None:
                raise MeasureError("the reset test printed its count twice")
            count = int(match.group(1))
        else:
            raise MeasureError(f"unparsed line of the reset test: {line}")
    if not finished or count is None:
        raise MeasureError("the reset simulation did not finish")
    if count != len(names):
        raise MeasureError(f"the reset test counted {count} unknown bits but named {len(names)}")
    return count, names


def run(sources, top, clock, reset, include_dirs, work) -> tuple[int, list[str]]:
    work.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in sources]
    include_dirs = [Path(directory).resolve() for directory in include_dirs]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"source {source} does not exist")

    icarus.compile_sources(sources, top, work / "dut.vvp", include_dirs)
    ports = icarus.root_ports((work / "dut.vvp").read_text(errors="replace"), top)

    bench = work / "reset_tb.sv"
    bench.write_text(testbench(top, ports, clock, reset))
    icarus.compile_sources([*sources, bench], "reset_tb", work / "reset_tb.vvp", include_dirs)
    log = icarus.simulate(work / "reset_tb.vvp", cwd=work)
    (work / "reset_tb.log").write_text(log)
    return parse_log(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", action="append", type=Path)
    parser.add_argument("--top", default="novarail_bist")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--reset", default="rst_n", help="active-low reset input")
    parser.add_argument("--include", action="append", type=Path)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")))
    arguments = parser.parse_args(argv)
    sources = arguments.source or [ROOT / "rtl" / "novarail_bist.sv"]
    include_dirs = arguments.include or [ROOT / "rtl"]

    try:
        count, names = run(sources, arguments.top, arguments.clock, arguments.reset, include_dirs, arguments.work)
    except MeasureError as error:
        # only the figure may hold an equals sign, and compiler output quoted here can
        print(f"reset test failed: {error}".replace("=", ":"))
        return 1
    for name in names:
        print(f"unknown output bit {name}")
    print(f"unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

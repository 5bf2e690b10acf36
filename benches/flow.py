#!/usr/bin/env python3
"""novarail_bist through the stock OpenROAD flow on ihp-sg13g2, then STA at two corners and the kit's DRC."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from novarail import flowreports  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402

DESIGN = "novarail_bist"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_THREADS = 2


def say(message):
    # only figures may hold an equals sign, and tool output quoted in a message can
    print(message.replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def environment_path(name) -> Path:
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set")
    return Path(value)


def run(command, log, what, cwd=None, env=None, accept=(0,)) -> str:
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on PATH, so {what} cannot run") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode not in accept:
        tail = "\n".join(output.strip().splitlines()[-15:])
        raise MeasureError(f"{what} failed with exit code {result.returncode} (log {log}):\n{tail}")
    return output


def need(path) -> Path:
    if not path.is_file():
        raise MeasureError(f"the flow left no {path}")
    return path


def run_flow(work, flow_home):
    # every run starts from synthesis, so that the figures never come from an older netlist
    for name in ("logs", "objects", "reports", "results", "drc"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={FLOW_THREADS}"]
    say(f"flow: stock OpenROAD flow with {CONFIG.relative_to(ROOT)} on {FLOW_THREADS} threads in {work}")
    run(command, work / "flow.log", "the OpenROAD flow", cwd=work)


def timing(work, results, platform_dir) -> dict[str, float]:
    worst = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ, STA_CORNER=corner, STA_LIBERTY=str(need(platform_dir / "lib" / liberty)),
                   STA_ODB=str(need(results / "6_final.odb")), STA_SDC=str(need(results / "6_final.sdc")),
                   STA_SPEF=str(need(results / "6_final.spef")))
        output = run(["openroad", "-exit", "-no_init", ROOT / "flow" / "sta.tcl"], work / f"sta_{corner}.log",
                     f"STA at the {corner} corner", cwd=work, env=env)
        slacks = flowreports.sta_slack(output, corner)
        say(f"{corner} corner: setup slack {slacks['setup']:.4f} ns, hold slack {slacks['hold']:.4f} ns")
        worst[corner] = flowreports.worst_slack(slacks)
    return worst


def antennas(work, results) -> int:
    env = dict(os.environ, ANTENNA_ODB=str(need(results / "6_final.odb")))
    output = run(["openroad", "-exit", "-no_init", ROOT / "flow" / "antennas.tcl"], work / "antennas.log",
                 "the antenna check", cwd=work, env=env)
    return flowreports.antenna_violations(output)


def kit_drc(work, results, pdk_root, part, options) -> dict[str, int]:
    """Markers by rule of one run of the kit's KLayout DRC on the final GDS, on one thread."""
    drc = work / "drc" / part
    shutil.rmtree(drc, ignore_errors=True)
    drc.mkdir(parents=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    script = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    command = [python, need(script), f"--path={need(results / '6_final.gds')}", f"--run_dir={drc}",
               f"--topcell={DESIGN}", "--mp=1", "--density_thr=1", *options]
    output = run(command, drc / "run_drc.log", f"the kit's KLayout DRC ({part})", cwd=drc, accept=(0, 1))
    passed = "KLayout DRC Check Passed" in output
    failed = "KLayout DRC Check Failed" in output
    if passed == failed:
        raise MeasureError(f"the kit's DRC ({part}) gave no verdict (log {drc / 'run_drc.log'})")

    reports = sorted(drc.glob("*_full.lyrdb")) or sorted(drc.glob("*.lyrdb"))
    if len(reports) != 1:
        raise MeasureError(f"the kit's DRC ({part}) left {len(reports)} report databases in {drc}, one is needed")
    counts = flowreports.drc_errors(reports[0].read_text())
    if passed != (sum(counts.values()) == 0):
        raise MeasureError(f"the kit's DRC verdict disagrees with its report {reports[0]}")
    return counts


def design_summary(logs):
    for line in need(logs / "6_report.log").read_text().splitlines():
        if line.startswith("Design area"):
            say(f"final: {line.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--reuse", action="store_true", help="judge the results of the last flow run again")
    arguments = parser.parse_args(argv)
    work = arguments.work.resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        flow_home = environment_path("FLOW_HOME")
        pdk_root = environment_path("PDK_ROOT")
        if not arguments.reuse:
            run_flow(work, flow_home)
        design_summary(logs)

        reports = work / "reports" / PLATFORM / DESIGN / "base"
        router = flowreports.router_violations(need(logs / "5_2_route.log").read_text(),
                                               need(reports / "5_route_drc.rpt").read_text())
        antenna = antennas(work, results)
        # The global density rules (AFil.g, GFil.g, M1.j to M5.j) are judged on the whole die. The
        # kit's filler fills only inside a seal ring, so this block is checked without them and
        # their result is printed apart.
        drc = kit_drc(work, results, pdk_root, "main", ["--no_density"])
        density = kit_drc(work, results, pdk_root, "density", ["--density_only"])
        worst = timing(work, results, flow_home / "platforms" / PLATFORM)
    except MeasureError as error:
        say(f"flow failed: {error}")
        return 1

    say(f"detailed router: {router} violations")
    say(f"antenna check: {antenna} violating nets")
    say(f"kit DRC: {sum(drc.values())} markers")
    for rule, count in sorted(drc.items()):
        say(f"kit DRC rule {rule}: {count}")
    say(f"die-level density rules, not counted: {', '.join(sorted(density)) or 'none'} below their minimum")
    figure("violations", router + antenna + sum(drc.values()))
    figure("slack_slow_ns", f"{worst['slow']:.4f}")
    figure("slack_fast_ns", f"{worst['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

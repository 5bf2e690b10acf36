#!/usr/bin/env python3
"""Read SNM, write margin and repair figures of one 2,000-cell mismatch die in all 16 tuning states.

Every cell has D and DB linked to top-level forcing sources, so one ngspice session
loads the die once and runs all open-loop sweeps as two nested DC analyses. Curve L
sees only the left rails and curve R only the right ones, so we sweep each distinct
left and right condition once and compose the 16 states from those sweeps. Four small
decks run first, one for each setting of the two footers, give the GND rail rise of a
reading row through its footer.
"""

import argparse
import json
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from novarail import butterfly, repair, spiceio, statistics  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402

CELLS = 2000
GRID = 0.02
FINE_GRID = 0.005
GRID_CHECK_CELLS = 300
STATES = 16
ROW_CELLS = 16
RAMP_STEP = 0.05
SAVE_CHUNK = 50

# Every rail is tuned in state 15, which gives the least read current and the weakest footer drive.
SLOWEST_STATE = 15

# Levels of one side that agree this closely share a sweep. The rises differ by well
# under a microvolt between states that only retune the other inverter.
RAIL_MATCH = 1e-4

# A write curve stays low when the write is strong, and with its GND rail on GND_HI the
# bitline pulls the written node below the rail, so the pull-down lifts it again by tens
# of millivolts as the forced node rises. Write curves are held to this rise a step and
# need not fall at all.
WRITE_RISE = 5e-3

TRIP_SPREAD_MIN = 1e-3
# forcing link conductance, siemens
LINK = 1000
FORCE_MATCH = 1e-5

# The repeat starts part way along the first sweep, so it agrees within the Newton
# tolerance rather than bit for bit. A new mismatch draw moves curves by millivolts.
REPEAT_MATCH = 2e-5
REPEAT_POINTS = 15

VDDL_BIT, VDDR_BIT, GNDL_BIT, GNDR_BIT = 1, 2, 4, 8

# the table that the model and the BIST also read
REPAIR_TABLE = Path(__file__).resolve().parent / "repair_table.json"

ENVIRONMENT = (
    "SIGNOFF_DIR",
    "SIGNOFF_HEADER",
    "SIGNOFF_NETLIST",
    "SIGNOFF_CORNER",
    "SIGNOFF_VDD",
    "SIGNOFF_TEMP",
    "SIGNOFF_SEED",
    "SIGNOFF_VTUNE",
)


class BenchError(Exception):
    pass


# bench setting

@dataclass(frozen=True)
class Setting:
    directory: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: int
    vtune: float | None
    pdk_root: Path

    @classmethod
    def from_environment(cls, environ=None, required=ENVIRONMENT):
        environ = os.environ if environ is None else environ
        missing = [name for name in (*required, "PDK_ROOT") if not environ.get(name, "").strip()]
        if missing:
            raise BenchError("environment lacks " + ", ".join(missing))

        def parse(name, kind=float):
            try:
                return kind(environ[name])
            except ValueError:
                raise BenchError(f"{name} is not a number: {environ[name]!r}") from None

        header = Path(environ["SIGNOFF_HEADER"])
        netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

        directory = Path(environ["SIGNOFF_DIR"])
        directory.mkdir(parents=True, exist_ok=True)
        setting = cls(
            directory=directory.resolve(),
            header=header.resolve(),
            netlist=netlist.resolve(),
            corner=environ["SIGNOFF_CORNER"],
            vdd=parse("SIGNOFF_VDD"),
            temp=parse("SIGNOFF_TEMP"),
            seed=parse("SIGNOFF_SEED", int),
            vtune=parse("SIGNOFF_VTUNE") if "SIGNOFF_VTUNE" in required else None,
            pdk_root=Path(environ["PDK_ROOT"]),
        )
        if setting.vdd <= 0:
            raise BenchError(f"SIGNOFF_VDD of {setting.vdd} V is not a supply")
        if setting.vtune is not None and not 0 < setting.vtune < setting.vdd / 2:
            raise BenchError(f"SIGNOFF_VTUNE of {setting.vtune} V is outside 0 to half the supply")
        return setting


def write_spiceinit(setting):
    spiceio.write_spiceinit(setting.directory, setting.pdk_root)


def run_ngspice(directory, deck, log):
    log_path = Path(directory) / log
    try:
        with open(log_path, "w") as stream:
            process = subprocess.run(
                ["ngspice", "-b", deck], cwd=directory, stdout=stream, stderr=subprocess.STDOUT
            )
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with status {process.returncode} on {deck}, see {log_path}")
    spiceio.check_log(text)
    return text


def spice_number(value):
    return f"{value:.9g}"


# forced-node sweeps

@dataclass(frozen=True)
class Condition:
    """One open-loop sweep: "left" forces DB and reads D, "right" forces D and reads DB."""

    side: str
    supply: float
    ground: float
    bitline: float
    wordline: float
    top: float
    steps: int

    @property
    def step(self):
        return self.top / self.steps

    def key(self):
        return (self.side, round(self.supply, 7), round(self.bitline, 7), round(self.wordline, 7),
                round(self.top, 7), self.steps)


def grid_steps(top, grid):
    return max(2, int(round(top / grid)))


def merge_conditions(needed):
    """Distinct sweeps for a dict of named conditions, and the sweep index of each name."""
    groups = {}
    for name, condition in needed.items():
        groups.setdefault(condition.key(), []).append(name)

    sweeps = []
    index = {}
    for key in sorted(groups, key=lambda key: (key[0] != "left", key[1:])):
        names = sorted(groups[key], key=lambda name: needed[name].ground)
        cluster = []
        for name in names + [None]:
            if name is not None and (not cluster or needed[name].ground - needed[cluster[0]].ground <= RAIL_MATCH):
                cluster.append(name)
                continue
            levels = [needed[member].ground for member in cluster]
            first = needed[cluster[0]]
            sweeps.append(Condition(first.side, first.supply, 0.5 * (min(levels) + max(levels)),
                                    first.bitline, first.wordline, first.top, first.steps))
            for member in cluster:
                index[member] = len(sweeps) - 1
            cluster = [name]
    return sweeps, index


def sweep_deck(setting, cells, sweeps, prefix, repeat, start=None):
    """One nested DC analysis over the left sweeps, one over the right sweeps, and a repeat.

    A case source indexes the sweeps and every rail follows it through a table, because
    each new DC command costs ngspice a full device setup, about 10 s for 2,000 cells.
    The forced level is the normalised sweep times the case's array supply. start, when
    given, is the (D, DB) level from which every cell's first operating point is sought.
    """
    steps = {condition.steps for condition in sweeps}
    sides = [condition.side for condition in sweeps]
    if len(steps) != 1 or sides != sorted(sides, key=lambda side: side != "left"):
        raise BenchError("sweeps of one deck must share their steps and list the left side first")
    steps = steps.pop()
    left = sides.count("left")

    def table(values):
        points = [(case, value) for case, value in enumerate(values)]
        points.append((len(values), values[-1]))
        return "pwl(v(case), " + ", ".join(f"{case}, {spice_number(value)}" for case, value in points) + ")"

    # The other inverter gets the same rails. Its gate leakage loads the read node,
    # which matters at retention supplies, and a rail above VDD_HI would forward-bias
    # the PMOS wells.
    lines = [
        f"* Novarail forced butterfly sweeps of {cells} cells",
        f".include {setting.header}",
        f".include {setting.netlist}",
        ".option klu",
        "",
        "vgnd_lo gnd_lo 0 0",
        "vcase case 0 0",
        "vsweep sweep 0 0",
        f"bvdd_hi vdd_hi 0 v = {table([c.top for c in sweeps])}",
        f"bwl wl 0 v = {table([c.wordline for c in sweeps])}",
        f"blevel level 0 v = v(sweep) * {table([c.top for c in sweeps])}",
    ]
    for rail, values in (("vdd", [c.supply for c in sweeps]), ("gnd", [c.ground for c in sweeps])):
        lines += [f"b{rail}{side} {rail}{side} 0 v = {table(values)}" for side in ("l", "r")]
    lines += [f"b{line} {line} 0 v = {table([c.bitline for c in sweeps])}" for line in ("bl", "blb")]
    lines.append("")

    # cells, forcing sources and their links
    for k in range(cells):
        lines += [
            f"x{k} bl blb wl vddl vddr gndl gndr vdd_hi gnd_lo bitcell",
            f"edb{k} fdb{k} 0 level 0 1",
            f"gdb{k} x{k}.db fdb{k} x{k}.db fdb{k} {LINK}",
            f"ed{k} fd{k} 0 level 0 1",
            f"gd{k} x{k}.d fd{k} x{k}.d fd{k} 0",
        ]
    if start is not None:
        lines += [f".nodeset v(x{k}.d)={spice_number(start[0])} v(x{k}.db)={spice_number(start[1])}"
                  for k in range(cells)]
    for first in range(0, cells, SAVE_CHUNK):
        chunk = range(first, min(cells, first + SAVE_CHUNK))
        lines.append(".save " + " ".join(f"v(x{k}.d) v(x{k}.db)" for k in chunk))

    step = f"{1 / steps:.17g}"
    lines += ["", ".control", "set norefvalue"]
    for side, first, last in (("left", 0, left - 1), ("right", left, len(sweeps) - 1)):
        if first > last:
            continue
        if side == "right":
            lines += link_commands(cells, "right")
        lines += [f"alter vcase dc={first}"]
        if last > first:
            lines += [f"dc vsweep 0 1 {step} vcase {first} {last} 1"]
        else:
            lines += [f"dc vsweep 0 1 {step}"]
        lines += [f"write {prefix}_{side}.raw", "destroy all"]

    first, last = repeat
    if sweeps[0].side != sides[-1]:
        lines += link_commands(cells, sweeps[0].side)
    lines += [
        "alter vcase dc=0",
        f"dc vsweep {first / steps:.17g} {last / steps:.17g} {step}",
        f"write {prefix}_repeat.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def link_commands(cells, side):
    """Connect the forcing sources of one side and open those of the other."""
    on, off = ("db", "d") if side == "left" else ("d", "db")
    lines = []
    for k in range(cells):
        lines += [f"alter g{on}{k} gain={LINK}", f"alter g{off}{k} gain=0"]
    return lines


def read_analysis(path, cells, conditions, window=None):
    """Forced levels and read curves, shaped (cells, points), of each sweep in one analysis."""
    plots = spiceio.read_raw(path)
    if len(plots) != 1:
        raise MeasureError(f"{path} holds {len(plots)} plots, one expected")
    plot = plots[0]

    steps = conditions[0].steps
    first, last = (0, steps) if window is None else window
    grid = np.arange(first, last + 1) / steps
    sweep = plot.vector("v-sweep")
    if sweep.size != grid.size * len(conditions):
        raise MeasureError(f"{path} holds {sweep.size} points, not {len(conditions)} sweeps of {grid.size}")
    if np.max(np.abs(sweep.reshape(len(conditions), grid.size) - grid)) > 1e-9:
        raise MeasureError(f"{path} does not run the expected sweep grid")

    read, forced = ("d", "db") if conditions[0].side == "left" else ("db", "d")
    shape = (len(conditions), grid.size)
    curves = np.array([plot.vector(f"v(x{k}.{read})").reshape(shape) for k in range(cells)])
    held = np.array([plot.vector(f"v(x{k}.{forced})").reshape(shape) for k in range(cells)])

    result = []
    for case, condition in enumerate(conditions):
        level = condition.top * grid
        slip = np.max(np.abs(held[:, case] - level))
        if slip > FORCE_MATCH:
            raise MeasureError(f"{path}: a forced node strays {slip * 1e3:.3f} mV from its level, "
                               "so the forcing link is open")
        result.append((level, curves[:, case]))
    return result


def check_sweep(sweep, curves, condition, name, flat_below=0.0):
    """Shape checks of one sweep's curves. A hold curve (wordline low) on a supply below
    flat_below may stay flat: there a cell's inverters can have no gain at all."""
    if condition.bitline == 0 and condition.wordline > 0:
        butterfly.check_curves(sweep, curves, low=0.0, high=condition.top, tolerance=WRITE_RISE, min_fall=-np.inf,
                               name=name)
    elif condition.wordline == 0 and condition.top < flat_below:
        butterfly.check_curves(sweep, curves, low=0.0, high=condition.top, min_fall=-np.inf, name=name)
    else:
        butterfly.check_curves(sweep, curves, low=0.0, high=condition.top, name=name)


def trip_points(sweep, curves):
    """Forced level at which each curve crosses the diagonal, the inverter's switching point."""
    above = curves - sweep
    crossing = np.argmax(above < 0, axis=1)
    if np.any(crossing == 0):
        raise MeasureError("a curve does not cross the diagonal inside the sweep")
    rows = np.arange(curves.shape[0])
    before, after = above[rows, crossing - 1], above[rows, crossing]
    step = sweep[crossing] - sweep[crossing - 1]
    return sweep[crossing - 1] + step * before / (before - after)


def check_mismatch(sweep, curves):
    spread = float(np.std(trip_points(sweep, curves)))
    if spread <= TRIP_SPREAD_MIN:
        raise MeasureError(f"trip points spread only {spread * 1e3:.3f} mV across the cells, "
                           "so the models carry no mismatch")
    return spread


def check_repeat(curves, repeated, window):
    first, last = window
    difference = float(np.max(np.abs(curves[:, first:last + 1] - repeated)))
    if difference > REPEAT_MATCH:
        raise MeasureError(f"a repeated sweep differs by {difference * 1e3:.4f} mV, "
                           "so the mismatch draws changed within the session")
    return difference


def repeat_window(condition):
    first = max(0, condition.steps // 2 - REPEAT_POINTS // 2)
    return first, min(condition.steps, first + REPEAT_POINTS - 1)


# footer rail rise

def state_rails(setting, state):
    """Nominal VDDL, VDDR, GNDL and GNDR of a uniform tuning state."""
    high, low = setting.vdd, setting.vdd - setting.vtune
    return (
        low if state & VDDL_BIT else high,
        low if state & VDDR_BIT else high,
        setting.vtune if state & GNDL_BIT else 0.0,
        setting.vtune if state & GNDR_BIT else 0.0,
    )


def footer_settings():
    """(GNDL tuned, GNDR tuned) of each rise deck, and the states that it runs."""
    settings = {}
    for state in range(STATES):
        settings.setdefault((bool(state & GNDL_BIT), bool(state & GNDR_BIT)), []).append(state)
    return settings


def footer_nodeset(setting, footer, rail, tuned):
    """Starting levels of one footer's select logic and rail with its TUNE held high or low."""
    vdd = spice_number(setting.vdd)
    if tuned:
        levels = [(rail, spice_number(setting.vtune)), (f"{footer}.tuneb", "0"), (f"{footer}.hisel", vdd),
                  (f"{footer}.losel", "0")]
    else:
        levels = [(rail, "0"), (f"{footer}.tuneb", vdd), (f"{footer}.hisel", "0"), (f"{footer}.nmid", "0"),
                  (f"{footer}.pmid", vdd), (f"{footer}.losel", vdd)]
    return ".nodeset " + " ".join(f"v({node})={level}" for node, level in levels)


def rise_deck(setting, tuned_left, tuned_right):
    vdd = spice_number(setting.vdd)
    states = footer_settings()[(tuned_left, tuned_right)]
    lines = [
        "* Novarail GND rail rise of a row of sixteen reading cells",
        f".include {setting.header}",
        f".include {setting.netlist}",
        ".option klu",
        "",
        f"vvdd_hi vdd_hi 0 {vdd}",
        "vgnd_lo gnd_lo 0 0",
        f"vgnd_hi gnd_hi 0 {spice_number(setting.vtune)}",
        f"vactive active 0 {vdd}",
        f"vbl bl 0 {vdd}",
        f"vblb blb 0 {vdd}",
        f"vvddl vddl 0 {vdd}",
        f"vvddr vddr 0 {vdd}",
        f"vtune_l tune_l 0 {vdd if tuned_left else 0}",
        f"vtune_r tune_r 0 {vdd if tuned_right else 0}",
        "vramp ramp 0 0",
        f"ewl wl 0 ramp 0 {vdd}",
        f".model holding sw vt={spice_number(-(1 - RAMP_STEP / 2))} vh=0 ron=1m roff=1t",
        "",
    ]

    # TUNE sits at its level from the start and every footer and cell node gets its
    # starting level, because a TUNE ramp through the select gate's switch-over needed
    # gmin stepping on some dies. The wordline ramps up while the cells are held, and
    # the cells are released on the last step.
    saved = ["v(gndl_zero)", "v(gndr_zero)", "v(gndl_one)", "v(gndr_one)"]
    nodesets = []
    for data in ("zero", "one"):
        lines += [
            f"xfooter_gndl_{data} gndl_{data} tune_l active gnd_lo gnd_hi vdd_hi footer",
            f"xfooter_gndr_{data} gndr_{data} tune_r active gnd_lo gnd_hi vdd_hi footer",
        ]
        nodesets += [footer_nodeset(setting, f"xfooter_gndl_{data}", f"gndl_{data}", tuned_left),
                     footer_nodeset(setting, f"xfooter_gndr_{data}", f"gndr_{data}", tuned_right)]
        for i in range(ROW_CELLS):
            cell = f"x{data}{i}"
            lines.append(f"{cell} bl blb wl vddl vddr gndl_{data} gndr_{data} vdd_hi gnd_lo bitcell")
            if data == "zero":
                lines += [f"e{data}{i} f{data}{i} 0 vddr 0 1", f"s{data}{i} f{data}{i} {cell}.db 0 ramp holding"]
                nodesets.append(f".nodeset v({cell}.d)=0 v({cell}.db)={vdd}")
            else:
                lines += [f"e{data}{i} f{data}{i} 0 vddl 0 1", f"s{data}{i} f{data}{i} {cell}.d 0 ramp holding"]
                nodesets.append(f".nodeset v({cell}.d)={vdd} v({cell}.db)=0")
            saved += [f"v({cell}.d)", f"v({cell}.db)"]
    lines += nodesets
    for first in range(0, len(saved), SAVE_CHUNK):
        lines.append(".save " + " ".join(saved[first:first + SAVE_CHUNK]))

    lines += ["", ".control", "set norefvalue"]
    for state in states:
        vddl, vddr, _, _ = state_rails(setting, state)
        lines += [
            f"alter vvddl dc={spice_number(vddl)}",
            f"alter vvddr dc={spice_number(vddr)}",
            f"dc vramp 0 1 {spice_number(RAMP_STEP)}",
            f"write rise_{state:02d}.raw",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_rises(setting):
    """GNDL rise of the ZERO row and GNDR rise of the ONE row in each state, volts."""
    left = np.zeros(STATES)
    right = np.zeros(STATES)
    for state in range(STATES):
        path = setting.directory / f"rise_{state:02d}.raw"
        plot = spiceio.read_raw(path)[0]
        ramp = plot.vector("v-sweep")
        if abs(ramp[-1] - 1) > 1e-9:
            raise MeasureError(f"{path} ends its ramp at {ramp[-1]:.3f}")

        def last(node):
            return float(plot.vector(f"v({node})")[-1])

        for i in range(ROW_CELLS):
            if not last(f"xzero{i}.d") < last(f"xzero{i}.db"):
                raise MeasureError(f"rise row cell {i} lost its ZERO in state {state}")
            if not last(f"xone{i}.d") > last(f"xone{i}.db"):
                raise MeasureError(f"rise row cell {i} lost its ONE in state {state}")

        _, _, gndl, gndr = state_rails(setting, state)
        left[state] = last("gndl_zero") - gndl
        right[state] = last("gndr_one") - gndr
    if not (np.all(np.isfinite(left)) and np.all(np.isfinite(right))):
        raise MeasureError("a GND rail rise is not finite")
    return left, right


def simulate_rises(setting):
    for tuned_left, tuned_right in footer_settings():
        name = f"rise_l{int(tuned_left)}_r{int(tuned_right)}"
        (setting.directory / f"{name}.sp").write_text(rise_deck(setting, tuned_left, tuned_right))
        run_ngspice(setting.directory, f"{name}.sp", f"{name}.log")
    return read_rises(setting)


# margins of every state

def needed_conditions(setting, rise_left, rise_right, grid):
    vdd = setting.vdd
    steps = grid_steps(vdd, grid)
    needed = {}
    for state in range(STATES):
        vddl, vddr, gndl, gndr = state_rails(setting, state)
        needed[("read_left", state)] = Condition("left", vddl, gndl + rise_left[state], vdd, vdd, vdd, steps)
        needed[("read_right", state)] = Condition("right", vddr, gndr + rise_right[state], vdd, vdd, vdd, steps)
        needed[("nominal_left", state)] = Condition("left", vddl, gndl, vdd, vdd, vdd, steps)
        needed[("nominal_right", state)] = Condition("right", vddr, gndr, vdd, vdd, vdd, steps)
        needed[("write_left", state)] = Condition("left", vddl, gndl, 0.0, vdd, vdd, steps)
        needed[("write_right", state)] = Condition("right", vddr, gndr, 0.0, vdd, vdd, steps)

    # standby supply: every VDD rail on VDD_LO, every GND rail on GND_HI, wordline low
    standby_vdd, standby_gnd = vdd - setting.vtune, setting.vtune
    needed[("hold_left", None)] = Condition("left", standby_vdd, standby_gnd, vdd, 0.0, vdd, steps)
    needed[("hold_right", None)] = Condition("right", standby_vdd, standby_gnd, vdd, 0.0, vdd, steps)
    return needed


def simulate_sweeps(setting, cells, sweeps, prefix, flat_below=0.0, start=None):
    """Forced levels and curves of every sweep, and how closely the repeat matched."""
    window = repeat_window(sweeps[0])
    deck = f"{prefix}.sp"
    (setting.directory / deck).write_text(sweep_deck(setting, cells, sweeps, prefix, window, start))
    run_ngspice(setting.directory, deck, f"{prefix}.log")

    results = []
    for side in ("left", "right"):
        conditions = [condition for condition in sweeps if condition.side == side]
        if conditions:
            results += read_analysis(setting.directory / f"{prefix}_{side}.raw", cells, conditions)
    for position, ((level, curves), condition) in enumerate(zip(results, sweeps)):
        check_sweep(level, curves, condition, f"{prefix} sweep {position}", flat_below)

    [(_, repeated)] = read_analysis(setting.directory / f"{prefix}_repeat.raw", cells, sweeps[:1], window=window)
    repeat = check_repeat(results[0][1], repeated, window)
    return results, repeat


def measure(setting, cells, grid, rise_left, rise_right, prefix):
    needed = needed_conditions(setting, rise_left, rise_right, grid)
    sweeps, index = merge_conditions(needed)
    results, repeat = simulate_sweeps(setting, cells, sweeps, prefix)
    sweep = results[0][0]
    curves = [table for _, table in results]

    def curve(kind, state=None):
        return curves[index[(kind, state)]]

    spread = check_mismatch(sweep, curve("read_left", 0))

    shape = (STATES, cells)
    margins = {name: np.zeros(shape) for name in ("snm_zero", "snm_one", "wm_zero", "wm_one")}
    for state in range(STATES):
        margins["snm_zero"][state], margins["snm_one"][state] = butterfly.read_snm(
            sweep, curve("read_left", state), curve("read_right", state))
        margins["wm_zero"][state], margins["wm_one"][state] = butterfly.write_margin(
            sweep, curve("write_left", state), curve("nominal_right", state),
            curve("nominal_left", state), curve("write_right", state))
    margins["hold_zero"], margins["hold_one"] = butterfly.hold_snm(sweep, curve("hold_left"), curve("hold_right"))

    details = {"sweeps": len(sweeps), "trip_spread": spread, "repeat_difference": repeat}
    return margins, details


def remove_raw_files(setting, prefix):
    for path in setting.directory.glob(f"{prefix}_*.raw"):
        path.unlink()


# figures and report

def figures(margins, result, rise_left, rise_right):
    untuned = np.minimum(margins["snm_zero"][0], margins["snm_one"][0])
    hold = np.minimum(margins["hold_zero"], margins["hold_one"])
    return [
        ("read_snm_m3s_mv", 1e3 * statistics.mean_minus_3sigma(untuned), 3),
        ("lifted_pct", result.lifted_pct, 2),
        ("dropped_cells", result.dropped_cells, 0),
        ("read_snm_mean_mv", 1e3 * result.read_snm_mean, 3),
        ("read_snm_sigma_mv", 1e3 * result.read_snm_sigma, 3),
        ("write_margin_mean_mv", 1e3 * result.write_mean, 3),
        ("write_margin_sigma_mv", 1e3 * result.write_sigma, 3),
        ("read_snm_p2_mv", 1e3 * result.read_p2, 3),
        ("write_margin_p2_mv", 1e3 * result.write_p2, 3),
        ("weak_cells", len(result.weak), 0),
        ("combined_lifted", result.combined_lifted, 0),
        ("combined_new_failures", result.combined_new_failures, 0),
        ("hold_fail_cells", int(np.sum(hold <= 0)), 0),
        ("gndl_rise_mv", 1e3 * rise_left[SLOWEST_STATE], 3),
        ("gndr_rise_mv", 1e3 * rise_right[SLOWEST_STATE], 3),
    ]


def rise_lines(rise_left, rise_right):
    lines = [f"GND rail rise with sixteen cells reading, state {SLOWEST_STATE} is the slowest"]
    for state in range(STATES):
        lines.append(f"state {state:2d}: GNDL rise {rise_left[state] * 1e3:.2f} mV reading ZERO, "
                     f"GNDR rise {rise_right[state] * 1e3:.2f} mV reading ONE")
    return lines


def write_margins(setting, cells, grid, margins, rise_left, rise_right, details):
    record = {
        "corner": setting.corner,
        "temp": setting.temp,
        "seed": setting.seed,
        "vdd": setting.vdd,
        "vtune": setting.vtune,
        "cells": cells,
        "grid_v": grid,
        "unit": "V",
        "states": "index is the tuning state: bit 0 VDDL, bit 1 VDDR, bit 2 GNDL, bit 3 GNDR on the tuned supply",
        "gndl_rise": rise_left.round(7).tolist(),
        "gndr_rise": rise_right.round(7).tolist(),
        "sweeps": details["sweeps"],
    }
    for name, values in margins.items():
        record[name] = np.round(values, 7).tolist()
    (setting.directory / "margins.json").write_text(json.dumps(record) + "\n")


def say(line, stream=sys.stdout):
    # signoff reads any "name = number" line as a figure, so report lines never carry "="
    print(line.replace("=", ":"), file=stream, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_bench(setting, cells, table_path=REPAIR_TABLE):
    table = repair.load_table(table_path)
    write_spiceinit(setting)
    rise_left, rise_right = simulate_rises(setting)
    margins, details = measure(setting, cells, GRID, rise_left, rise_right, "sample")
    result = repair.analyse(margins["snm_zero"], margins["snm_one"], margins["wm_zero"], margins["wm_one"], table)
    values = figures(margins, result, rise_left, rise_right)
    write_margins(setting, cells, GRID, margins, rise_left, rise_right, details)

    # The raw files of 2,000 cells come to about 60 MB a point, so they go once the
    # margins are kept. A failed run leaves them for inspection.
    remove_raw_files(setting, "sample")

    for name, value, digits in values:
        print(f"{name} = {value:.{digits}f}", flush=True)
    say(f"{cells} cells at {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V, seed {setting.seed}, "
        f"{details['sweeps']} sweeps on a {GRID * 1e3:g} mV grid")
    say(f"trip points spread {details['trip_spread'] * 1e3:.2f} mV across the cells, "
        f"a repeated sweep matched within {details['repeat_difference'] * 1e6:.3f} uV")
    for line in rise_lines(rise_left, rise_right):
        say(line)
    say(f"repair table {table.name()}")
    for line in repair.report_lines(result):
        say(line)
    say(f"CPU time {cpu_seconds():.0f} s")


def run_grid_check(setting, cells):
    """Margins of the first cells on the bench grid against a fine grid."""
    write_spiceinit(setting)
    rise_left, rise_right = simulate_rises(setting)
    coarse, _ = measure(setting, cells, GRID, rise_left, rise_right, "grid_coarse")
    fine, _ = measure(setting, cells, FINE_GRID, rise_left, rise_right, "grid_fine")
    say(f"{cells} cells, {GRID * 1e3:g} mV grid against {FINE_GRID * 1e3:g} mV, all 16 states")
    for name in ("snm_zero", "snm_one", "wm_zero", "wm_one", "hold_zero", "hold_one"):
        error = coarse[name] - fine[name]
        say(f"{name}: largest error {np.max(np.abs(error)) * 1e3:.3f} mV, "
            f"mean {np.mean(error) * 1e3:+.3f} mV, rms {np.sqrt(np.mean(error ** 2)) * 1e3:.3f} mV")
    remove_raw_files(setting, "grid_coarse")
    remove_raw_files(setting, "grid_fine")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", type=int, default=None, help=f"sample size, {CELLS} unless given")
    parser.add_argument("--grid-check", action="store_true",
                        help=f"compare margins on the {GRID * 1e3:g} mV grid with a {FINE_GRID * 1e3:g} mV one")
    arguments = parser.parse_args(argv)
    try:
        setting = Setting.from_environment()
        if arguments.grid_check:
            run_grid_check(setting, arguments.cells or GRID_CHECK_CELLS)
        else:
            run_bench(setting, arguments.cells or CELLS)
    except (BenchError, MeasureError) as error:
        say(f"sample bench failed: {error}", sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Block simulations that give the timing parameters of the Novarail model, and its timing file."""

import math
import subprocess
from pathlib import Path

import numpy as np

from . import nodesets
from .errors import MeasureError
from .spiceio import check_log, read_raw, write_spiceinit

ROWS = 16
COLUMNS = 16
STATES = 16
ACCESS_ROW = 15
ACCESS_COLUMN = 15

# Static bitline splits of the sense amplifier run, volts, over the range that reads reach
# at SAE. Columns 0 to 7 see BL low (a read of 0), columns 8 to 15 see BLB low (a read of 1).
SENSE_SPLITS = (0.06, 0.09, 0.13, 0.19, 0.28, 0.42, 0.62, 0.9)
# the split at which the sense delay is quoted, a definition and not a fitted value
REFERENCE_SPLIT = 0.1
PROBE_FREQUENCY = 1e8

TUNE_BUSES = ("TUNE_VDDL", "TUNE_VDDR", "TUNE_GNDL", "TUNE_GNDR")

TIMING_NAMES = (
    ["clock_to_wordline_enable", "wordline_delay", "wordline_width", "wordline_enable_to_sense_enable",
     "sense_enable_width",
     "bitline_capacitance", "complement_bitline_capacitance",
     "sense_reference_split", "sense_delay_reference", "sense_time_constant", "sense_needed_split"]
    + [f"cell_current_{value}_state{state}" for state in range(STATES) for value in ("zero", "one")]
)


# timing file

def write_timing(path, parameters):
    missing = [name for name in TIMING_NAMES if name not in parameters]
    extra = sorted(set(parameters) - set(TIMING_NAMES))
    if missing:
        raise MeasureError("timing parameters lack " + ", ".join(missing))
    if extra:
        raise MeasureError("timing parameters the model does not read: " + ", ".join(extra))
    lines = ["# Novarail model timing, written by python/novarail/modeltiming.py from block simulations",
             "# SI units: s, A, F, V"]
    for name in TIMING_NAMES:
        value = parameters[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"timing parameter {name} is not a finite number: {value!r}")
        lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_timing(path):
    """The parameters of a timing file, refusing anything the model would refuse."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"timing file {path} is missing")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} is garbled: {line!r}") from None
        if fields[0] in parameters:
            raise MeasureError(f"{path} gives {fields[0]} twice")
        parameters[fields[0]] = value
    missing = [name for name in TIMING_NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"{path} lacks " + ", ".join(missing))
    return parameters


# measurements

def crossing(time, values, level, rising=True, after=0.0):
    """Time of the first crossing of level after `after`, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("crossing needs a time and a value vector of the same length")
    sign = 1.0 if rising else -1.0
    above = sign * (values - level) >= 0
    for k in np.nonzero(above[1:] & ~above[:-1])[0]:
        if time[k + 1] <= after:
            continue
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        when = time[k] + fraction * (time[k + 1] - time[k])
        if when > after:
            return float(when)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")


def fit_sense_law(splits, delays, reference=REFERENCE_SPLIT):
    """Least-squares fit of delay = reference delay - time constant * ln(split / reference)."""
    splits = np.asarray(splits, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if splits.shape != delays.shape or splits.size < 3:
        raise MeasureError("the sense law needs at least three splits with a delay each")
    if np.any(splits <= 0) or np.any(delays <= 0):
        raise MeasureError("sense splits and delays must be positive")
    if len(set(np.round(splits, 9))) < 2:
        raise MeasureError("the sense law needs at least two different splits")
    slope, intercept = np.polyfit(np.log(splits / reference), delays, 1)
    if slope >= 0:
        raise MeasureError(f"the sense delay does not fall with the split (slope {slope:.3g} s)")
    return float(intercept), float(-slope)


def needed_split(reference_delay, time_constant, window, reference=REFERENCE_SPLIT):
    """Split at which the sense law reaches the time that SAE stays high."""
    if time_constant <= 0 or window <= 0:
        raise MeasureError("needed split needs a positive time constant and window")
    return float(reference * math.exp((reference_delay - window) / time_constant))


# decks

def number(value):
    return f"{value:.9g}"


def state_bit(state, bus):
    return (state >> TUNE_BUSES.index(bus)) & 1


def inner_node(netlist_text, row, column, node):
    """Storage node of a cell: xcell_r_c.d on the schematic core, xcell_r_c_d once extracted."""
    flat = f"xcell{row}_{column}_{node}"
    return f"xcore.{flat}" if flat in netlist_text.lower() else f"xcore.xcell{row}_{column}.{node}"


def core_instance(bitlines, wordlines, tune, active, rowact):
    ports = ([bitlines[f"BL{c}"] for c in range(COLUMNS)] + [bitlines[f"BLB{c}"] for c in range(COLUMNS)]
             + [wordlines[r] for r in range(ROWS)]
             + [tune[bus] for bus in TUNE_BUSES for _ in range(16)]
             + [active] + [rowact[r] for r in range(ROWS)] + ["VDD_HI", "VDD_LO", "GND_LO", "GND_HI"])
    lines, line = [], "xcore"
    for port in ports + ["core"]:
        if len(line) + len(port) > 100:
            lines.append(line)
            line = "+"
        line += " " + port
    return lines + [line]


def supply_lines():
    return ["vvdd VDD 0 {vdd}", "vvdd_hi VDD_HI 0 {vdd}", "vvdd_lo VDD_LO 0 {vdd-vtune}",
            "vgnd_lo GND_LO 0 0", "vgnd_hi GND_HI 0 {vtune}"]


def core_deck(setting, netlist_text, value):
    """Capacitance of the bitline that a read of `value` discharges, on the core with column
    15's precharge, write driver and sense amplifier, row 15 reading in state 0. The run for
    a read of 1 probes the wordline as well."""
    discharged = "BL15" if value == 0 else "BLB15"
    probed = [discharged] + ([f"WL{ACCESS_ROW}"] if value else [])
    lines = [f"* Novarail model timing: bitline capacitance of column {ACCESS_COLUMN} on the core, reading {value}",
             f".include {Path(setting.header).resolve()}", f".include {Path(setting.netlist).resolve()}", ""]
    lines += supply_lines()
    lines += ["vactive ACTIVE 0 {vdd}", f"vrowact ROWACT{ACCESS_ROW} 0 {{vdd}}", "vpcb PCB 0 {vdd}",
              f"vwl{ACCESS_ROW} WL{ACCESS_ROW} 0 dc {{vdd}}" + (" ac 1" if value else "")]
    bitlines = {}
    for c in range(COLUMNS):
        for side in ("BL", "BLB"):
            name = f"{side}{c}"
            bitlines[name] = name
            lines.append(f"v{name.lower()} {name} 0 dc {{vdd}}" + (" ac 1" if name in probed else ""))
    wordlines = {r: (f"WL{r}" if r == ACCESS_ROW else "GND_LO") for r in range(ROWS)}
    rowact = {r: (f"ROWACT{r}" if r == ACCESS_ROW else "GND_LO") for r in range(ROWS)}
    lines += core_instance(bitlines, wordlines, {bus: "GND_LO" for bus in TUNE_BUSES}, "ACTIVE", rowact)
    lines += [f"xprecharge BL{ACCESS_COLUMN} BLB{ACCESS_COLUMN} PCB VDD_HI precharge",
              f"xwritedriver BL{ACCESS_COLUMN} BLB{ACCESS_COLUMN} GND_LO GND_LO VDD GND_LO writedriver",
              f"xsenseamp BL{ACCESS_COLUMN} BLB{ACCESS_COLUMN} GND_LO so sob VDD GND_LO senseamp"]

    # A nodeset does not keep a cell off its metastable point, so bench switches hold every
    # cell in its data: row 15 in the data read, the other rows in 0 as in the transistor read.
    lines += [".model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15", "vhold hold 0 1"]
    for r in range(ROWS):
        low = "db" if (r == ACCESS_ROW and value) else "d"
        for c in range(COLUMNS):
            lines.append(f"shold{r}_{c} {inner_node(netlist_text, r, c, low)} GND_LO hold 0 hold_switch on")

    # The operating point starts from every node's level in this access, because from the
    # default start the core needed gmin stepping and hit a singular matrix on some dies.
    words = [0xFFFF if (r == ACCESS_ROW and value) else 0 for r in range(ROWS)]
    lines += nodesets.core_nodesets(setting.netlist, setting.vdd, setting.vtune, words, [ACCESS_ROW])

    # Both probes of the run for a read of 1 swing together, which leaves out the small
    # capacitance between BLB15 and WL15 (one access device's overlap and a wire crossing).
    saves = [f"i(v{name.lower()})" for name in probed]
    lines += ["", ".control", "save " + " ".join(saves),
              f"ac lin 1 {number(PROBE_FREQUENCY)} {number(PROBE_FREQUENCY)}",
              f"write core_{value}.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


RAMP_STEP = 0.05


def state_rails(setting, state):
    """VDDL and VDDR levels and GNDL and GNDR TUNE gains of a uniform tuning state."""
    high, low = setting.vdd, setting.vdd - setting.vtune
    return (low if state & 1 else high, low if state & 2 else high,
            setting.vdd if state & 4 else 0.0, setting.vdd if state & 8 else 0.0)


def row_deck(setting):
    """Read current of a row of sixteen cells through its own footers, reading 0 in one row and
    1 in another, in every tuning state. The rows are schematic cells: the core is extracted
    with capacitance only, which changes no DC current. The VDD rails are sources at their
    tuned levels, since the headers carry no read current."""
    vdd = number(setting.vdd)
    lines = ["* Novarail model timing: cell read current of a row of sixteen cells in every tuning state",
             f".include {Path(setting.header).resolve()}", f".include {Path(setting.netlist).resolve()}", "",
             f"vvdd_hi VDD_HI 0 {vdd}", f"vvdd_lo VDD_LO 0 {number(setting.vdd - setting.vtune)}",
             "vgnd_lo GND_LO 0 0", f"vgnd_hi GND_HI 0 {number(setting.vtune)}", f"vactive ACTIVE 0 {vdd}",
             "vramp ramp 0 0", f"ewl wl 0 ramp 0 {vdd}",
             f"vvddl vddl 0 {vdd}", f"vvddr vddr 0 {vdd}",
             "etune_gndl tune_gndl 0 ramp 0 0", "etune_gndr tune_gndr 0 ramp 0 0",
             f".model holding sw vt={number(-(1 - RAMP_STEP / 2))} vh=0 ron=1m roff=1t", ""]
    # The footer logic converges directly only from TUNE low, so each state ramps its TUNE
    # bits and the wordline up from zero while the cells are held, and frees them at the top.
    for data in ("zero", "one"):
        lines += [f"xfoot_l_{data} gndl_{data} tune_gndl ACTIVE GND_LO GND_HI VDD_HI footer",
                  f"xfoot_r_{data} gndr_{data} tune_gndr ACTIVE GND_LO GND_HI VDD_HI footer"]
        # Without a start on its select nodes and rail, the untuned footer at the foot of the
        # ramp hit a singular matrix on some dies.
        for footer, rail in ((f"xfoot_l_{data}", f"gndl_{data}"), (f"xfoot_r_{data}", f"gndr_{data}")):
            lines.append(f".nodeset v({rail})=0 v({footer}.tuneb)={vdd} v({footer}.hisel)=0 "
                         f"v({footer}.nmid)=0 v({footer}.losel)={vdd}")
        for c in range(COLUMNS):
            cell = f"x{data}{c}"
            lines.append(f"v{data}_bl{c} bl_{data}{c} 0 {vdd}")
            lines.append(f"v{data}_blb{c} blb_{data}{c} 0 {vdd}")
            lines.append(f"{cell} bl_{data}{c} blb_{data}{c} wl vddl vddr gndl_{data} gndr_{data} "
                         "VDD_HI GND_LO bitcell")
            held = "db" if data == "zero" else "d"
            lines.append(f"s{data}{c} {cell}.{held} VDD_HI 0 ramp holding")
            low, high = ("d", "db") if data == "zero" else ("db", "d")
            lines.append(f".nodeset v({cell}.{low})=0 v({cell}.{high})={vdd}")
    saves = ["v(ramp)", f"i(vzero_bl{ACCESS_COLUMN})", f"i(vone_blb{ACCESS_COLUMN})"]
    saves += [f"v(x{data}{c}.{node})" for data in ("zero", "one") for c in range(COLUMNS) for node in ("d", "db")]
    lines += ["", ".control", "save " + " ".join(saves)]
    for state in range(STATES):
        vddl, vddr, gndl, gndr = state_rails(setting, state)
        lines += [f"alter vvddl dc={number(vddl)}", f"alter vvddr dc={number(vddr)}",
                  f"alter etune_gndl gain={number(gndl)}", f"alter etune_gndr gain={number(gndr)}",
                  f"dc vramp 0 1 {number(RAMP_STEP)}", f"write row_{state:02d}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CLOCK_RISE = 0.2e-9
PATH_STOP = 8e-9


def path_deck(setting, wordline_capacitance):
    """Control and row decoder on one clock edge of a read of row 15, with sixteen sense amplifiers
    and output latches on static splits fired by the real SAE. The core's wordline is its
    capacitance from the array run."""
    lines = ["* Novarail model timing: clock to wordline, wordline to sense enable, sense decisions",
             f".include {Path(setting.header).resolve()}", f".include {Path(setting.netlist).resolve()}", ""]
    lines += supply_lines()
    lines += [f"vclk CLK 0 pulse(0 {{vdd}} {number(CLOCK_RISE)} 100p 100p 20n 40n)",
              "vcsr CSR 0 {vdd}", "vwer WER 0 0", "vaddr ADDR 0 {vdd}",
              "xcontrol CLK CSR WER ACTIVE PCB WLEN WREN SAE VDD GND_LO control",
              "xpredecoder ADDR ADDR ADDR ADDR " + " ".join(f"P{g}_{k}" for g in range(2) for k in range(4))
              + " VDD GND_LO predecoder"]
    lines += [f"xrowdriver{r} P0_{r % 4} P1_{r // 4} WLEN ACTIVE WL{r} ROWACT{r} VDD GND_LO rowdriver"
              for r in range(ROWS)]
    lines.append(f"cwordline WL{ACCESS_ROW} 0 {number(wordline_capacitance)}")
    for column in range(COLUMNS):
        split = SENSE_SPLITS[column % len(SENSE_SPLITS)]
        low_true = column < len(SENSE_SPLITS)
        true_level = f"{{vdd-{number(split)}}}" if low_true else "{vdd}"
        complement_level = "{vdd}" if low_true else f"{{vdd-{number(split)}}}"
        lines += [f"vsbl{column} sbl{column} 0 {true_level}", f"vsblb{column} sblb{column} 0 {complement_level}",
                  f"xsense{column} sbl{column} sblb{column} SAE so{column} sob{column} VDD GND_LO senseamp",
                  f"xlatch{column} so{column} sob{column} dout{column} VDD GND_LO outlatch"]
    lines.append("* the output latches start from DOUT low and the internal clock cleared, not from their")
    lines.append("* metastable points, where the operating point met a singular matrix at ff")
    lines += [f".ic v(xlatch{c}.q)=0 v(xlatch{c}.qb)={{vdd}}" for c in range(COLUMNS)]
    lines.append(".ic v(xcontrol.lq)=0 v(xcontrol.lqb)={vdd}")
    lines.append("* the internal clock's buffers and the access qualifier start at rest too; at sf the first")
    lines.append("* Newton step from zero met a singular matrix at xcontrol.acc with the drawn row drivers")
    lines.append(".nodeset v(xcontrol.iclk)=0 v(xcontrol.iclkb)={vdd} v(xcontrol.acc)=0 v(xcontrol.accn)={vdd}")
    lines.append("* and so do the row drivers' gate nodes, with the addressed row awake and every wordline low;")
    lines.append("* at ss gmin stepping met a singular matrix in a row driver's PMOS without them")
    lines += [f".nodeset v(xrowdriver{r}.wlb)={{vdd}} v(xrowdriver{r}.rowactb)={0 if r == ACCESS_ROW else '{vdd}'}"
              for r in range(ROWS)]
    saves = ["v(CLK)", "v(WLEN)", f"v(WL{ACCESS_ROW})", "v(SAE)"]
    saves += [f"v(so{c})" for c in range(COLUMNS)] + [f"v(sob{c})" for c in range(COLUMNS)]
    lines += ["", ".control", "save " + " ".join(saves), f"tran 5p {number(PATH_STOP)} 0 20p",
              "write path.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# running

def run_ngspice(directory, deck_name, text, allow_completed_gmin=False):
    directory = Path(directory)
    (directory / deck_name).write_text(text)
    log = directory / (Path(deck_name).stem + ".log")
    try:
        with open(log, "w") as stream:
            process = subprocess.run(["ngspice", "-b", deck_name], cwd=directory, stdout=stream,
                                     stderr=subprocess.STDOUT)
    except OSError as error:
        raise MeasureError(f"ngspice did not start: {error}") from None
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with status {process.returncode} on {deck_name}, see {log}")
    check_log(log.read_text(errors="replace"), allow_completed_gmin=allow_completed_gmin)


def probed_capacitance(path, current_name):
    """Capacitance that a 1 V probe source sees, from the imaginary part of its current."""
    plot = read_raw(path)[-1]
    frequency = np.real(plot.vector("frequency"))
    current = plot.vector(current_name)
    if frequency.size != 1 or frequency[0] <= 0 or not np.iscomplexobj(current):
        raise MeasureError(f"{path} is not a one-frequency AC probe")
    capacitance = abs(complex(current[0]).imag) / (2 * math.pi * float(frequency[0]))
    if not capacitance > 0:
        raise MeasureError(f"{path} gives no capacitance on {current_name}")
    return capacitance


def measure_rows(directory, vdd):
    """Read currents of column 15 for 0 and 1 in each state; every cell must keep its data."""
    zero, one = [], []
    for state in range(STATES):
        path = Path(directory) / f"row_{state:02d}.raw"
        plot = read_raw(path)[-1]
        ramp = np.real(plot.vector("v(ramp)"))
        if abs(ramp[-1] - 1) > 1e-9:
            raise MeasureError(f"{path} ends its ramp at {ramp[-1]:.3f}")
        for data in ("zero", "one"):
            for c in range(COLUMNS):
                d = float(np.real(plot.vector(f"v(x{data}{c}.d)"))[-1])
                db = float(np.real(plot.vector(f"v(x{data}{c}.db)"))[-1])
                if (d < db) != (data == "zero") or abs(d - db) < vdd / 2:
                    raise MeasureError(f"cell {c} of the {data} row loses its data in state {state}")
        zero.append(-float(np.real(plot.vector(f"i(vzero_bl{ACCESS_COLUMN})"))[-1]))
        one.append(-float(np.real(plot.vector(f"i(vone_blb{ACCESS_COLUMN})"))[-1]))
    if min(zero + one) <= 0:
        raise MeasureError("a read current is not positive")
    return zero, one


def measure_path(directory, vdd):
    plot = read_raw(Path(directory) / "path.raw")[-1]
    time = np.real(plot.vector("time"))
    half = vdd / 2

    def wave(name):
        return np.real(plot.vector(f"v({name})"))

    clock = crossing(time, wave("clk"), half, after=CLOCK_RISE / 2)
    enable = crossing(time, wave("wlen"), half, after=clock)
    wordline = crossing(time, wave(f"wl{ACCESS_ROW}"), half, after=clock)
    wordline_end = crossing(time, wave(f"wl{ACCESS_ROW}"), half, rising=False, after=wordline)
    sense = crossing(time, wave("sae"), half, after=clock)
    sense_end = crossing(time, wave("sae"), half, rising=False, after=sense)
    splits, delays = [], []
    for column in range(COLUMNS):
        low_true = column < len(SENSE_SPLITS)
        right, wrong = ("sob", "so") if low_true else ("so", "sob")
        decided = crossing(time, wave(f"{right}{column}"), half, after=sense)
        if decided > sense_end:
            raise MeasureError(f"sense amplifier {column} decides after SAE has fallen")
        # At small splits both outputs rise part way before the latch regenerates, so the
        # decision is judged where SAE starts to fall.
        last = np.nonzero(time <= sense_end)[0][-1]
        if not (wave(f"{right}{column}")[last] > half > wave(f"{wrong}{column}")[last]):
            raise MeasureError(f"sense amplifier {column} resolves the wrong value")
        splits.append(SENSE_SPLITS[column % len(SENSE_SPLITS)])
        delays.append(decided - sense)
    reference_delay, time_constant = fit_sense_law(splits, delays)
    if not clock < enable < sense:
        raise MeasureError("WLEN and SAE do not follow the clock in order")
    return {
        "clock_to_wordline_enable": enable - clock,
        "wordline_delay": wordline - enable,
        "wordline_width": wordline_end - wordline,
        "wordline_enable_to_sense_enable": sense - enable,
        "sense_enable_width": sense_end - sense,
        "sense_reference_split": REFERENCE_SPLIT,
        "sense_delay_reference": reference_delay,
        "sense_time_constant": time_constant,
        "sense_needed_split": needed_split(reference_delay, time_constant, sense_end - sense),
    }


def simulate_parameters(setting):
    """Every timing parameter of the model at the setting's corner, from four small runs."""
    directory = Path(setting.directory) / "modeltiming"
    directory.mkdir(parents=True, exist_ok=True)
    write_spiceinit(directory, setting.pdk_root)
    netlist_text = Path(setting.netlist).read_text()
    parameters = {}

    # Where the footer switches over, part way up a ramp, a sweep point can need gmin
    # stepping; a completed one is let through and the cells are checked for their data.
    run_ngspice(directory, "row.sp", row_deck(setting), allow_completed_gmin=True)
    zero, one = measure_rows(directory, setting.vdd)
    for state in range(STATES):
        parameters[f"cell_current_zero_state{state}"] = zero[state]
        parameters[f"cell_current_one_state{state}"] = one[state]

    for value in (0, 1):
        run_ngspice(directory, f"core_{value}.sp", core_deck(setting, netlist_text, value))
    parameters["bitline_capacitance"] = probed_capacitance(directory / "core_0.raw", "i(vbl15)")
    parameters["complement_bitline_capacitance"] = probed_capacitance(directory / "core_1.raw", "i(vblb15)")
    wordline_capacitance = probed_capacitance(directory / "core_1.raw", f"i(vwl{ACCESS_ROW})")

    run_ngspice(directory, "path.sp", path_deck(setting, wordline_capacitance), allow_completed_gmin=True)
    parameters |= measure_path(directory, setting.vdd)
    return parameters

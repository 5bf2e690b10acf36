"""Known answers of the precharge, write driver and output latch testbenches, run with stand-in
leaves of ideal switches and resistors whose delays follow from their RC."""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from novarail.errors import MeasureError
from novarail.spiceio import check_log

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d\S*)\s*$", re.MULTILINE)
VDD = 1.2
BL_WIRE, BLB_WIRE = 7.1e-15, 7.5e-15

# a cell that loads nothing, so the bitline holds only the deck's wire capacitor
EMPTY_BITCELL = """.subckt bitcell BL BLB WL VDDL VDDR GNDL GNDR VDD_HI GND_LO
rd d 0 1g
rdb db 0 1g
.ends bitcell"""


def switch_model(threshold):
    return f".model closing sw vt={threshold} vh=0 ron=1 roff=1e12"


def precharge_standin(r_bl, r_blb):
    # each bitline to VDD_HI through its resistor once PCB is below VDD/2, no equaliser
    return f"""{switch_model(VDD / 2)}
.subckt precharge BL BLB PCB VDD_HI
sbl BL nbl VDD_HI PCB closing
rbl nbl VDD_HI {r_bl}
sblb BLB nblb VDD_HI PCB closing
rblb nblb VDD_HI {r_blb}
.ends precharge"""


def writedriver_standin(r_bl, r_blb):
    # BL to ground while WREN is high and DIN low, BLB while WREN and DIN are high
    return f"""{switch_model(VDD / 2)}
.subckt writedriver BL BLB DIN WREN VDD GND
sbl BL nbl WREN GND closing
sbl_data nbl mbl VDD DIN closing
rbl mbl GND {r_bl}
sblb BLB nblb WREN GND closing
sblb_data nblb mblb DIN GND closing
rblb mblb GND {r_blb}
.ends writedriver"""


def outlatch_standin(r_set, r_reset):
    # DOUT charges through r_set while SET is high and discharges through r_reset while RESET is
    # high; a 1 pF node makes the kit inverter and the wire negligible
    return f"""{switch_model(VDD / 2)}
.subckt outlatch SET RESET DOUT VDD GND
sset DOUT nset SET GND closing
rset nset VDD {r_set}
sreset DOUT nreset RESET GND closing
rreset nreset GND {r_reset}
cnode DOUT GND 1p
rkeep DOUT GND 1g
rq q GND 1g
rqb qb GND 1g
.ends outlatch"""


def run_deck(folder, name, cells, edits=()):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    assert pdk.is_dir(), f"no IHP SG13G2 kit at {pdk}"
    title, _, body = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    body = body.replace(".include spice/bitcell.spice\n", "")
    for old, new in edits:
        assert body.count(old) == 1, f"{name}.sp should hold {old!r} once"
        body = body.replace(old, new)
    header = [
        f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".option method=gear klu reltol=5e-4",
        f".param vdd={VDD} vtune=0.1",
        ".temp 27",
        f".include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *cells,
    ]
    (folder / "deck.cir").write_text("\n".join([title, *header, body]))
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    init = [f"osdi {osdi / model}.osdi" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join([*init, "set num_threads=1", ""]))
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "PDK": "ihp-sg13g2"})
    output = run.stdout + run.stderr
    return run.returncode, output, {key: float(value) for key, value in FIGURE.findall(output)}


def assert_failed(returncode, output):
    # ngspice exits 0 after a failed measure, but its log then holds an error, which voids the run
    assert returncode != 0 or "Error" in output, output
    with pytest.raises(MeasureError):
        check_log(output)


# the swapped case starts BLB at ground and BL precharged
SWAP_START = [(".ic v(BL)=0 v(BLB)={vdd}", ".ic v(BL)={vdd} v(BLB)=0")]


@pytest.mark.slow
@pytest.mark.parametrize("swap", [False, True])
def test_precharge_restore_is_the_slower_bitline_to_5_mv(tmp_path, swap):
    r_bl, r_blb = (20e3, 10e3) if swap else (10e3, 20e3)
    returncode, output, figures = run_deck(tmp_path, "precharge", [EMPTY_BITCELL, precharge_standin(r_bl, r_blb)],
                                           SWAP_START if swap else ())
    assert returncode == 0, output
    check_log(output)
    # the low bitline closes to within 5 mV of the high one last
    r, c = (r_blb, BLB_WIRE) if swap else (r_bl, BL_WIRE)
    assert figures["restore_ns"] == pytest.approx(r * c * math.log(VDD / 0.005) * 1e9, abs=0.015)


@pytest.mark.slow
def test_precharge_without_pcb_gives_no_figure(tmp_path):
    edits = [("pwl(0 {vdd} 1n {vdd} 1.1n 0)", "{vdd}")]
    returncode, output, figures = run_deck(tmp_path, "precharge", [EMPTY_BITCELL, precharge_standin(10e3, 10e3)],
                                           edits)
    assert_failed(returncode, output)
    assert "restore_ns" not in figures, output


@pytest.mark.slow
def test_precharge_too_weak_to_restore_gives_no_figure(tmp_path):
    returncode, output, figures = run_deck(tmp_path, "precharge", [EMPTY_BITCELL, precharge_standin(1e6, 1e6)])
    assert_failed(returncode, output)
    assert "restore_ns" not in figures, output
    assert "not restored" in output


@pytest.mark.slow
@pytest.mark.parametrize("r_bl, r_blb", [(10e3, 20e3), (20e3, 10e3)])
def test_writedriver_fall_is_the_slower_bitline_to_10_percent(tmp_path, r_bl, r_blb):
    returncode, output, figures = run_deck(tmp_path, "writedriver", [EMPTY_BITCELL, writedriver_standin(r_bl, r_blb)])
    assert returncode == 0, output
    check_log(output)
    # the switch closes as WREN crosses VDD/2, and the bitline falls from VDD to VDD/10
    expected = max(r_bl * BL_WIRE, r_blb * BLB_WIRE) * math.log(10) * 1e9
    assert figures["fall_ns"] == pytest.approx(expected, abs=0.01)


@pytest.mark.slow
def test_writedriver_without_wren_gives_no_figure(tmp_path):
    edits = [("pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)", "0")]
    returncode, output, figures = run_deck(tmp_path, "writedriver", [EMPTY_BITCELL, writedriver_standin(10e3, 10e3)],
                                           edits)
    assert_failed(returncode, output)
    assert "fall_ns" not in figures, output


@pytest.mark.slow
def test_writedriver_with_swapped_data_gives_no_figure(tmp_path):
    # DIN high first: BLB falls in the first write and BL in the second, the wrong way round
    edits = [("pwl(0 0 3n 0 3.1n {vdd})", "pwl(0 {vdd} 3n {vdd} 3.1n 0)")]
    returncode, output, figures = run_deck(tmp_path, "writedriver", [EMPTY_BITCELL, writedriver_standin(10e3, 10e3)],
                                           edits)
    assert_failed(returncode, output)
    assert "fall_ns" not in figures, output


@pytest.mark.slow
@pytest.mark.parametrize("r_set, r_reset", [(100.0, 200.0), (200.0, 100.0)])
def test_outlatch_delay_is_the_slower_edge_to_half_vdd(tmp_path, r_set, r_reset):
    returncode, output, figures = run_deck(tmp_path, "outlatch", [outlatch_standin(r_set, r_reset)])
    assert returncode == 0, output
    check_log(output)
    expected = max(r_set, r_reset) * 1e-12 * math.log(2) * 1e9
    assert figures["delay_ns"] == pytest.approx(expected, abs=0.01)


@pytest.mark.slow
def test_outlatch_without_reset_gives_no_figure(tmp_path):
    edits = [("pwl(0 0 3n 0 3.1n {vdd} 3.6n {vdd} 3.7n 0)", "0")]
    returncode, output, figures = run_deck(tmp_path, "outlatch", [outlatch_standin(100.0, 100.0)], edits)
    assert_failed(returncode, output)
    assert "delay_ns" not in figures, output

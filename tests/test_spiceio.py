import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from novarail.errors import MeasureError
from novarail import spiceio
from novarail.spiceio import check_log, read_raw

DECK = """raw file round trip
v1 in 0 dc 0 ac 1 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 in out 1k
c1 out 0 1p
vdd vd 0 1.2
r2 vd 0 10k
.control
set num_threads=1
set filetype={kind}
ac dec 2 1k 1meg
write {kind}.raw v(out)
set appendwrite
dc v1 0 1 0.5
write {kind}.raw v(out) i(vdd)
tran 0.1n 10n
write {kind}.raw v(out) i(vdd)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    files = {}
    for kind in ("binary", "ascii"):
        deck = folder / f"{kind}.cir"
        deck.write_text(DECK.format(kind=kind))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr
        check_log(run.stdout + run.stderr)
        files[kind] = folder / f"{kind}.raw"
    return files


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_round_trip(raw_files, kind):
    ac, dc, tran = read_raw(raw_files[kind])
    assert [ac.name, dc.name, tran.name] == ["AC Analysis", "DC transfer characteristic", "Transient Analysis"]

    # RC low pass of 1 k and 1 pF
    frequency = ac.vector("frequency")
    assert frequency.dtype == float
    assert ac.vector("v(out)") == pytest.approx(1 / (1 + 2j * np.pi * frequency * 1e-9), rel=1e-9)

    # the 1.2 V source delivers 120 uA into 10 k, which ngspice reports as negative
    assert dc.vector("v-sweep") == pytest.approx([0.0, 0.5, 1.0])
    assert dc.vector("v(out)") == pytest.approx([0.0, 0.5, 1.0])
    assert dc.vector("i(vdd)") == pytest.approx([-1.2e-4] * 3, rel=1e-9)

    time = tran.vector("time")
    assert time[0] == 0.0 and time[-1] == pytest.approx(10e-9)
    assert np.all(np.diff(time) > 0)


def test_ascii_and_binary_agree(raw_files):
    for binary, ascii in zip(read_raw(raw_files["binary"]), read_raw(raw_files["ascii"])):
        assert binary.vectors.keys() == ascii.vectors.keys()
        for name, values in binary.vectors.items():
            assert ascii.vectors[name] == pytest.approx(values, rel=1e-12, abs=1e-20)


@pytest.mark.parametrize("kind, cut", [("binary", 200), ("ascii", 200), ("binary", 3), ("ascii", 3)])
def test_truncated_copy_raises(raw_files, kind, cut, tmp_path):
    # a cut of 3 bytes leaves the last ascii value a shorter but valid number
    data = raw_files[kind].read_bytes()
    copy = tmp_path / "cut.raw"
    copy.write_bytes(data[: len(data) - cut])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(copy)


def test_garbage_missing_and_empty_files_raise(tmp_path):
    garbage = tmp_path / "garbage.raw"
    garbage.write_bytes(np.random.default_rng(7).bytes(4000))
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(garbage)

    with pytest.raises(MeasureError, match="missing"):
        read_raw(tmp_path / "absent.raw")

    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(empty)


def test_unknown_vector_raises(raw_files):
    with pytest.raises(MeasureError, match="no vector"):
        read_raw(raw_files["binary"])[1].vector("v(nowhere)")


def test_trailing_garbage_raises(raw_files, tmp_path):
    copy = tmp_path / "tail.raw"
    shutil.copy(raw_files["binary"], copy)
    with copy.open("ab") as stream:
        stream.write(b"\x00\x17garbage")
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(copy)


# captured ngspice 45 logs

LOGS = CASES / "ngspice"


@pytest.mark.parametrize("name, label", [
    ("gmin_stepping", "gmin stepping"),
    ("source_stepping", "source stepping"),
    ("transient_op", "transient operating point"),
    ("timestep_too_small", "timestep too small"),
    ("singular_matrix", "singular matrix"),
    ("no_convergence", "no convergence"),
    ("unknown_subckt", "error"),
    ("control_error", "error"),
    ("failed_measure", "error"),
    ("missing_library", "fatal"),
    ("sweep_aborted", "simulation aborted"),
    ("sweep_fallback", "gmin stepping"),
])
def test_captured_failures_raise(name, label):
    with pytest.raises(MeasureError, match=label):
        check_log((LOGS / f"{name}.log").read_text())


def test_clean_log_passes():
    check_log((LOGS / "clean.log").read_text())


def test_transient_op_only_when_allowed():
    text = (LOGS / "transient_op.log").read_text()
    check_log(text, allow_transient_op=True)
    with pytest.raises(MeasureError, match="transient operating point"):
        check_log(text)
    with pytest.raises(MeasureError, match="error"):
        check_log((LOGS / "no_convergence.log").read_text(), allow_transient_op=True)


def test_title_words_do_not_trip_the_check():
    text = (LOGS / "clean.log").read_text()
    title = "forced butterfly and inverter transient, clean run"
    check_log(text.replace(title, "error: fatal singular title"))


def test_empty_log_raises():
    with pytest.raises(MeasureError, match="empty"):
        check_log("  \n")


def test_completed_gmin_only_when_allowed():
    text = (LOGS / "gmin_stepping.log").read_text()
    with pytest.raises(MeasureError, match="gmin stepping"):
        check_log(text)
    check_log(text, allow_completed_gmin=True)
    # a stepping that failed and fell back to source stepping still fails
    with pytest.raises(MeasureError, match="source stepping"):
        check_log((LOGS / "source_stepping.log").read_text(), allow_completed_gmin=True)


# run folder set-up

def _fake_kit(root, leave_out=None):
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in spiceio.OSDI_MODELS:
        if name != leave_out:
            (osdi / name).write_text("")
    return root


def test_spiceinit_loads_every_model_on_one_thread(tmp_path):
    kit = _fake_kit(tmp_path / "pdk")
    spiceio.write_spiceinit(tmp_path, kit)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    loaded = [line.split("/")[-1] for line in lines if line.startswith("osdi ")]
    assert loaded == list(spiceio.OSDI_MODELS)
    assert lines[-1].endswith(f"{kit / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / 'models'} )")


def test_spiceinit_refuses_a_kit_without_a_model(tmp_path):
    kit = _fake_kit(tmp_path / "pdk", leave_out="r3_cmc.osdi")
    with pytest.raises(MeasureError, match="r3_cmc.osdi is missing"):
        spiceio.write_spiceinit(tmp_path, kit)
    assert not (tmp_path / ".spiceinit").exists()

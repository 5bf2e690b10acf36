import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_point_names():
    assert plots.where_fields("ss temp=0 tuning=15 sample 2") == {"corner": "ss", "temp": "0", "tuning": "15",
                                                                   "sample": "2"}
    assert plots.where_fields("ff") == {"corner": "ff"}
    for garbled in ("", "ss hot", "ss sample"):
        with pytest.raises(plots.ResultError):
            plots.where_fields(garbled)


def test_histogram_counts_the_smaller_value_untuned(tmp_path):
    cells = 200
    read_zero = np.full(cells, 0.200)
    read_one = np.full(cells, 0.180)
    read_one[:50] = 0.250          # these cells read 0.200 on their zero lobe
    write = np.full(cells, 0.400)
    states = lambda values: [list(values)] + [list(values + 1)] * 15
    record = {"corner": "ss", "temp": 0, "seed": 1, "snm_zero": states(read_zero), "snm_one": states(read_one),
              "wm_zero": states(write), "wm_one": states(write + 0.01)}
    margins = tmp_path / "margins.json"
    margins.write_text(json.dumps(record))
    output = tmp_path / "histogram.csv"
    plots.collect_histogram(margins, output)
    rows = plots.read_csv(output)
    counts = {float(r["low_mv"]): (int(r["read_snm_cells"]), int(r["write_margin_cells"])) for r in rows}
    assert counts[180.0] == (150, 0)
    assert counts[200.0] == (50, 0)
    assert counts[400.0] == (0, 200)
    assert sum(c[0] for c in counts.values()) == cells


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(plots.ResultError):
        plots.read_csv(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("# Generated\nrow,where\n")
    with pytest.raises(plots.ResultError):
        plots.read_csv(tmp_path / "empty.csv")
    margins = tmp_path / "margins.json"
    margins.write_text(json.dumps({"snm_zero": [[0.1]]}))
    with pytest.raises(plots.ResultError):
        plots.collect_histogram(margins, tmp_path / "out.csv")


def test_logs_keep_points_without_a_figure(tmp_path):
    for name, text in (("ss_tuning_0.0", "model_access_ns = 0.61\ntransistor_access_ns = 0.60\n"),
                       ("ss_tuning_15.0", "model_access_ns = 0.7\n")):
        folder = tmp_path / "spec" / "model" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    output = tmp_path / "model.csv"
    assert plots.collect_logs([tmp_path], "model", ["model_access_ns", "transistor_access_ns"], output, "test") == 2
    rows = plots.read_csv(output)
    assert rows[0]["transistor_access_ns"] == "0.6" and rows[1]["transistor_access_ns"] == ""
    assert rows[0]["point"] == f"{tmp_path.name}/ss_tuning_0.0"
    with pytest.raises(plots.ResultError):
        plots.collect_logs([tmp_path / "none"], "model", ["model_access_ns"], output, "test")

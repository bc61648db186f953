import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "figures" / "plot.py"
specification = importlib.util.spec_from_file_location("figures_plot", SCRIPT)
plot = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot)

CELLS_HEADER = "column,row,level_v,state,retention_s,censored,sensitivity_per_v,zero_s,one_s\n"


def fake_model(folder, log="fit_median_us = 500\nfit_sigma_ln = 0.3\n"):
    folder.mkdir(parents=True)
    lines = [f"{column},{row},0.9,1,{300e-6 + row * 1e-6},False,1.5,0.004,{300e-6 + row * 1e-6}\n"
             for column in range(plot.COLUMNS) for row in range(plot.ROWS)]
    (folder / "cells.csv").write_text(CELLS_HEADER + "".join(lines))
    (folder / "curve.csv").write_text("interval_s,bit_failure,macro_failure\n1e-06,1e-40,2.5e-38\n"
                                      "1e-05,1e-20,2.5e-18\n")
    (folder / "command.log").write_text(log)


def values(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(lines))


# whole script
def test_empty_run_names_every_missing_input(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(SystemExit) as stop:
        plot.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "out")])
    assert stop.value.code != 0
    printed = capsys.readouterr().err
    for name in ("cells.csv", "curve.csv", "read_access.raw", "values.csv"):
        assert name in printed
    assert not list((tmp_path / "out").glob("*.png"))


def test_run_without_spec_folder_stops(tmp_path):
    with pytest.raises(SystemExit, match="not a folder"):
        plot.main(["--run", str(tmp_path / "nothing"), "--out", str(tmp_path / "out")])


# model inputs
def test_fake_model_reads(tmp_path):
    fake_model(tmp_path / "model")
    assert len(plot.read_cells(tmp_path / "model")) == plot.COLUMNS * plot.ROWS
    assert plot.read_log(tmp_path / "model", ["fit_median_us", "fit_sigma_ln"])["fit_sigma_ln"] == 0.3
    assert plot.read_curve(tmp_path / "model").shape == (2, 3)


def test_missing_fit_line(tmp_path):
    fake_model(tmp_path / "model", log="fit_median_us = 500\n")
    with pytest.raises(plot.FigureError, match=r"command.log.*fit_sigma_ln"):
        plot.read_log(tmp_path / "model", ["fit_median_us", "fit_sigma_ln"])


def test_garbled_curve(tmp_path):
    fake_model(tmp_path / "model")
    curve = tmp_path / "model" / "curve.csv"
    curve.write_text(curve.read_text().replace("1e-20", "nan"))
    with pytest.raises(plot.FigureError, match="curve.csv: line 3"):
        plot.read_curve(tmp_path / "model")


def test_cell_missing_from_table(tmp_path):
    fake_model(tmp_path / "model")
    cells = tmp_path / "model" / "cells.csv"
    cells.write_text("".join(cells.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(plot.FigureError, match="cells.csv: expected each of the 128 cells"):
        plot.read_cells(tmp_path / "model")


def test_cut_raw_file(tmp_path):
    fake_model(tmp_path / "model")
    (tmp_path / "model" / "hold_gnd.raw").write_bytes(b"Title: cut\nFlags: real\n")
    with pytest.raises(plot.FigureError, match="hold_gnd.raw"):
        plot.read_hold(tmp_path / "model", "hold_gnd", [(0, 0)])


# pattern rows
def test_corner_without_low_supply_row(tmp_path):
    values(tmp_path, ["pattern,tt,0.0,,drawn\n", "pattern,ss_cold,0.0,,drawn\n",
                      "pattern_low_supply,tt vdd=1.3,0.0,,drawn\n"])
    with pytest.raises(plot.FigureError, match="values.csv: pattern at ss_cold has no row at vdd=1.3"):
        plot.read_values(tmp_path)


def test_error_count_that_is_not_a_number(tmp_path):
    values(tmp_path, ["pattern,tt,,,drawn\n", "pattern_low_supply,tt vdd=1.3,0.0,,drawn\n"])
    with pytest.raises(plot.FigureError, match="values.csv: line 2"):
        plot.read_values(tmp_path)


def test_pattern_rows_read(tmp_path):
    values(tmp_path, ["pattern_typical,tt,0.0,,drawn\n", "pattern,tt,0.0,,drawn\n",
                      "pattern,ff_hot,2.0,,drawn\n", "pattern_low_supply,tt vdd=1.3,0.0,,drawn\n",
                      "pattern_low_supply,ff_hot vdd=1.3,1.0,,drawn\n"])
    assert plot.read_values(tmp_path) == ({"tt": 0, "ff_hot": 2}, {"tt": 0, "ff_hot": 1})


# tracking power
def test_tracking_power_needs_every_figure(tmp_path):
    folder = tmp_path / "tracking" / "tt"
    folder.mkdir(parents=True)
    lines = {name: "1.5" for name in plot.TRACKING_FIGURES}
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))
    assert plot.load_track_power(tmp_path)["sweep_pj"] == 1.5
    del lines["sweep_pj"]
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))
    with pytest.raises(plot.FigureError, match="sweep_pj"):
        plot.load_track_power(tmp_path)

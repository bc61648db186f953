#!/usr/bin/env python3
# Draws the datasheet's figures from a sign-off run: make figures
# (or python3 doc/figures/plot.py --run build/signoff/coop --out doc/figures)

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FixedLocator, FuncFormatter, LogLocator, NullLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

LIMITS = ROOT / "signoff" / "coop.limits.toml"

# model folders, fast corner first
MODEL_RUNS = [
    ("model/ff_hot_vdd_1.4_sample_1", "ff_hot, 70 C, 1.4 V", "tab:red"),
    ("model_check/tt_sample_1", "tt, 27 C, 1.8 V", "tab:blue"),
]
COLUMNS = 8
ROWS = 16
CELL_FIELDS = ["column", "row", "level_v", "state", "retention_s", "censored", "sensitivity_per_v",
               "zero_s", "one_s"]
CURVE_FIELDS = ["interval_s", "bit_failure", "macro_failure"]
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]

REFRESH_INTERVAL_US = 5
FAILURE_LIMIT = 1e-6
FAILURE_FLOOR = 1e-30
LOW_SUPPLY = 1.3

READ_FOLDER = "read_access/ss_cold"
READ_WINDOW_NS = (44, 56)
READ_START_NS = 45
READ_SIGNALS = {
    "vdd": "v(vdd)",
    "rwl": "v(xcore.rwl5)",
    "sae": "v(xcore.sae)",
    "out": "v(out0)",
    "node": "v(xcore.xarray.xcolumn0.xcell5_sn)",
    "rbl": "v(xcore.xarray.rbl0)",
    "pre": "v(xcore.pre)",
}

TRACKING_FOLDER = "tracking/tt"
TRACKING_FIGURES = ("idle_power_uw", "check_read_pj", "sweep_pj", "t_monitor_zero_us", "static_power_uw",
                    "track_power_uw")
TRACK_POWER_LIMIT_UW = 0.5

SIZE = (6.4, 4.2)
DPI = 100


class FigureError(Exception):
    """An input of a figure that is missing or cannot be read."""


# readers
def read_table(path, fields):
    try:
        with open(path, newline="") as source:
            reader = csv.DictReader(source)
            if reader.fieldnames != fields:
                raise FigureError(f"{path}: columns are {reader.fieldnames}, expected {fields}")
            rows = list(reader)
    except OSError as error:
        raise FigureError(f"{path}: cannot read ({error.strerror})") from None
    except csv.Error as error:
        raise FigureError(f"{path}: not a readable table ({error})") from None
    for index, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise FigureError(f"{path}: line {index} does not have {len(fields)} fields")
    if not rows:
        raise FigureError(f"{path}: no rows")
    return rows


def number(path, where, text, allow_nan=False):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{path}: {where} holds {text!r}, not a number") from None
    if not math.isfinite(value) and not (allow_nan and math.isnan(value)):
        raise FigureError(f"{path}: {where} holds {text!r}, not a finite number")
    return value


def read_cells(folder):
    path = folder / "cells.csv"
    cells = []
    for index, row in enumerate(read_table(path, CELL_FIELDS), start=2):
        line = f"line {index}"
        flag = row["censored"]
        if flag not in ("True", "False"):
            raise FigureError(f"{path}: {line} has censored = {flag!r}, not True or False")
        censored = flag == "True"
        cell = {
            "column": number(path, line, row["column"]),
            "row": number(path, line, row["row"]),
            "level": number(path, line, row["level_v"]),
            "state": number(path, line, row["state"]),
            "retention": number(path, line, row["retention_s"]),
            "censored": censored,
            "zero": number(path, line, row["zero_s"]),
            "one": number(path, line, row["one_s"]),
        }
        number(path, line, row["sensitivity_per_v"], allow_nan=censored)
        if cell["state"] not in (0, 1):
            raise FigureError(f"{path}: {line} has state {row['state']!r}, not 0 or 1")
        if min(cell["retention"], cell["zero"], cell["one"]) <= 0:
            raise FigureError(f"{path}: {line} holds a retention time that is not positive")
        cells.append(cell)
    found = sorted((cell["column"], cell["row"]) for cell in cells)
    expected = [(column, row) for column in range(COLUMNS) for row in range(ROWS)]
    if found != expected:
        raise FigureError(f"{path}: expected each of the {COLUMNS * ROWS} cells once, "
                          f"found {len(cells)} rows that do not match")
    for cell in cells:
        cell["column"], cell["row"] = int(cell["column"]), int(cell["row"])
    return cells


def read_log(folder, names):
    path = folder / "command.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FigureError(f"{path}: expected one line '{name} = ...', found {len(found)}")
        values[name] = number(path, name, found[0])
        if values[name] <= 0:
            raise FigureError(f"{path}: {name} is {found[0]}, not positive")
    return values


def read_curve(folder):
    path = folder / "curve.csv"
    table = []
    for index, row in enumerate(read_table(path, CURVE_FIELDS), start=2):
        line = f"line {index}"
        table.append([number(path, line, row[field]) for field in CURVE_FIELDS])
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise FigureError(f"{path}: intervals are not positive and rising")
    if np.any(table[:, 1:] < 0) or np.any(table[:, 1:] > 1):
        raise FigureError(f"{path}: a probability lies outside 0 to 1")
    return table


def read_hold(folder, name, cells):
    path = folder / f"{name}.raw"
    try:
        raw = read_raw(path)
        time = raw.vector("time")
        nodes = {(column, row): raw.vector(f"v(xcol{column}.xcell{row}_sn)") for column, row in cells}
    except MeasurementError as error:
        raise FigureError(str(error)) from None
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise FigureError(f"{path}: time does not rise over at least three points")

    # Hold time counts from the first recorded point, as the retention bench times it.
    return time - time[0], nodes


def read_values(run):
    path = run / "values.csv"
    nominal, low = {}, {}
    for index, row in enumerate(read_table(path, VALUE_FIELDS), start=2):
        line = f"line {index}"
        if row["row"] not in ("pattern", "pattern_typical", "pattern_low_supply"):
            continue
        parts = row["where"].split()
        errors = number(path, line, row["value"])
        if errors < 0 or errors != int(errors):
            raise FigureError(f"{path}: {line} has {row['value']!r} errors, not a count")
        if row["row"] == "pattern_low_supply":
            if len(parts) != 2 or parts[1] != f"vdd={LOW_SUPPLY:g}":
                raise FigureError(f"{path}: {line} has where = {row['where']!r}, "
                                  f"expected a corner and vdd={LOW_SUPPLY:g}")
            table = low
        else:
            if len(parts) != 1:
                raise FigureError(f"{path}: {line} has where = {row['where']!r}, expected a corner")
            table = nominal
        corner = parts[0]
        if table.get(corner, errors) != errors:
            raise FigureError(f"{path}: two pattern rows at {row['where']!r} disagree")
        table[corner] = int(errors)
    if not nominal:
        raise FigureError(f"{path}: no pattern rows")
    for corner in sorted(nominal.keys() - low.keys()):
        raise FigureError(f"{path}: pattern at {corner} has no row at vdd={LOW_SUPPLY:g}")
    for corner in sorted(low.keys() - nominal.keys()):
        raise FigureError(f"{path}: pattern at {corner} vdd={LOW_SUPPLY:g} has no row at the corner's supply")
    return nominal, low


def corner_supplies():
    try:
        limits = tomllib.loads(LIMITS.read_text())
        return {corner["name"]: float(corner["vdd"]) for corner in limits["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise FigureError(f"{LIMITS}: cannot read the corners' supplies ({error})") from None


# loaders, one a figure
@dataclass
class Model:
    label: str
    color: str
    cells: list
    fit: dict
    folder: Path


def load_models(run, names=("fit_median_us", "fit_sigma_ln")):
    models = []
    for folder, label, color in MODEL_RUNS:
        folder = run / folder
        models.append(Model(label, color, read_cells(folder), read_log(folder, names), folder))
    return models


def load_decay(run):
    panels = []
    for model in load_models(run):
        by_one = sorted(model.cells, key=lambda cell: (cell["one"], cell["column"], cell["row"]))
        picked = [("median 1", by_one[(len(by_one) - 1) // 2]), ("shortest 1", by_one[0])]
        everyone = [(cell["column"], cell["row"]) for cell in model.cells]
        zero_time, zeros = read_hold(model.folder, "hold_vdd", everyone)

        # The 0s all outlast the hold, so the 0 that ends nearest its level is shown as well.
        nearest = max(model.cells, key=lambda cell: zeros[(cell["column"], cell["row"])][-1] - cell["level"])
        if all(cell is not nearest for _, cell in picked):
            picked.append(("0 nearest its level", nearest))
        one_time, ones = read_hold(model.folder, "hold_gnd", everyone)
        traces = []
        for role, cell in picked:
            key = (cell["column"], cell["row"])
            one = ones[key] if role.endswith("1") else None
            traces.append((role, cell["level"], one, zeros[key]))
        panels.append((model.label, zero_time, one_time, traces))
    return panels


def load_probability(run):
    models = load_models(run)
    check = read_log(run / MODEL_RUNS[1][0], ["model_median_us", "transistor_median_us"])
    return models, check


def load_failure(run):
    return [(label, color, read_curve(run / folder)) for folder, label, color in MODEL_RUNS]


def load_read(run):
    path = run / READ_FOLDER / "read_access.raw"
    try:
        raw = read_raw(path)
        time = raw.vector("time") * 1e9
        signals = {key: raw.vector(name) for key, name in READ_SIGNALS.items()}
    except MeasurementError as error:
        raise FigureError(str(error)) from None
    if time[0] > READ_WINDOW_NS[0] or time[-1] < READ_WINDOW_NS[1]:
        raise FigureError(f"{path}: time runs {time[0]:.1f} to {time[-1]:.1f} ns, "
                          f"short of {READ_WINDOW_NS[0]} to {READ_WINDOW_NS[1]} ns")
    keep = (time >= READ_WINDOW_NS[0]) & (time <= READ_WINDOW_NS[1])
    time = time[keep]
    signals = {key: values[keep] for key, values in signals.items()}

    # access from RWL at 50% to the output at 50%, as the bench measures it
    half = signals["vdd"] / 2
    start = int(np.argmax(time >= READ_START_NS))
    edges = []
    for key, direction in (("rwl", -1), ("out", 1)):
        beyond = direction * (signals[key] - half) > 0
        beyond[:start] = False
        if not beyond.any():
            raise FigureError(f"{path}: {READ_SIGNALS[key]} never crosses vdd/2 after {READ_START_NS} ns")
        k = int(np.argmax(beyond))
        if k == start:
            raise FigureError(f"{path}: {READ_SIGNALS[key]} is already past vdd/2 at {READ_START_NS} ns")
        share = (half[k - 1] - signals[key][k - 1]) / (signals[key][k] - signals[key][k - 1])
        edges.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return time, signals, edges


def load_pattern(run):
    nominal, low = read_values(run)
    supplies = corner_supplies()
    for corner in nominal:
        if corner not in supplies:
            raise FigureError(f"{LIMITS}: no corner named {corner}, which values.csv holds")
    return nominal, low, supplies


# drawing
def load_track_power(run):
    return read_log(run / TRACKING_FOLDER, TRACKING_FIGURES)


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def plain_log(axis, subs=(1,)):
    axis.set_major_locator(LogLocator(subs=subs))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_locator(NullLocator())


DECAY_COLORS = {"median 1": "tab:blue", "shortest 1": "tab:red", "0 nearest its level": "0.45"}


def draw_decay(panels):
    figure, axes = new_figure(1, 2)
    for axis, (label, zero_time, one_time, traces) in zip(axes, panels):
        for role, level, one, zero in traces:
            color = DECAY_COLORS[role]
            if one is not None:
                axis.plot(one_time[1:] * 1e6, one[1:], color=color, linewidth=1.6)
            axis.plot(zero_time[1:] * 1e6, zero[1:], color=color, linewidth=1)
            axis.axhline(level, color=color, linestyle="--", linewidth=0.9)
        axis.set_xscale("log")
        plain_log(axis.xaxis)
        axis.set_xlim(1, zero_time[-1] * 1e6)
        axis.set_xlabel("hold time (us)")
        axis.set_title(label, fontsize=9)
        axis.grid(True, which="major", alpha=0.3)
    axes[0].set_ylabel("storage node (V)")
    shown = {role for *_, traces in panels for role, *_ in traces}
    keys = [Line2D([], [], color=color, label=role if role.startswith("0") else f"{role}, and its 0")
            for role, color in DECAY_COLORS.items() if role in shown]
    keys.append(Line2D([], [], color="k", linestyle="--", linewidth=0.9, label="decision level of each cell"))
    figure.legend(handles=keys, loc="lower center", ncol=2, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.11, 1, 1))
    return figure


PERCENTS = [0.1, 1, 5, 10, 25, 50, 75, 90, 95, 99, 99.9]


def draw_probability(data):
    models, check = data
    figure, axis = new_figure()
    normal = NormalDist()
    for model in models:
        times = np.array([cell["retention"] for cell in model.cells]) * 1e6
        censored = np.array([cell["censored"] for cell in model.cells])
        order = np.argsort(times, kind="stable")
        times, censored = times[order], censored[order]
        quantiles = np.array([normal.inv_cdf((rank + 0.5) / len(times)) for rank in range(len(times))])
        axis.plot(times[~censored], quantiles[~censored], "o", markersize=3, color=model.color,
                  label=model.label)
        if censored.any():
            axis.plot(times[censored], quantiles[censored], "^", markersize=5, markerfacecolor="none",
                      color=model.color, label=f"{model.label}, outlasted the hold")
        median, sigma = model.fit["fit_median_us"], model.fit["fit_sigma_ln"]
        ends = np.array([quantiles[0] - 0.3, quantiles[-1] + 0.3])
        axis.plot(median * np.exp(sigma * ends), ends, color=model.color, linewidth=1,
                  label=f"fit, median {median:.0f} us, sigma {sigma:.3f}")
    axis.plot([check["transistor_median_us"]], [0], "x", color="k", markersize=7,
              label=f"transistor median, tt, {check['transistor_median_us']:.0f} us")
    axis.plot([check["model_median_us"]], [0], "+", color="k", markersize=8,
              label=f"model median, tt, {check['model_median_us']:.0f} us")
    # room on the right for the legend
    everything = [cell["retention"] * 1e6 for model in models for cell in model.cells]
    axis.set_xscale("log")
    axis.set_xlim(min(everything) / 1.5, max(everything) * 4)
    plain_log(axis.xaxis, (1, 2, 5))
    axis.set_xlabel("retention (us)")
    axis.set_ylabel("cumulative share of cells (%)")
    axis.yaxis.set_major_locator(FixedLocator([normal.inv_cdf(p / 100) for p in PERCENTS]))
    axis.yaxis.set_major_formatter(FuncFormatter(lambda z, _: f"{normal.cdf(z) * 100:.3g}"))
    axis.yaxis.set_minor_locator(NullLocator())
    axis.set_ylim(normal.inv_cdf(0.001), normal.inv_cdf(0.999))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    return figure


def draw_failure(curves):
    figure, axis = new_figure()
    for label, color, table in curves:
        interval = table[:, 0] * 1e6
        axis.plot(interval, table[:, 1], color=color, label=f"one bit, {label}")
        axis.plot(interval, table[:, 2], color=color, linestyle="--", label=f"256 bits, {label}")
    axis.axvline(REFRESH_INTERVAL_US, color="k", linestyle=":", linewidth=1)
    axis.axhline(FAILURE_LIMIT, color="k", linestyle=":", linewidth=1)
    axis.text(REFRESH_INTERVAL_US * 1.1, 0.1, f"{REFRESH_INTERVAL_US} us refresh", fontsize=8,
              transform=axis.get_xaxis_transform())
    axis.text(0.02, FAILURE_LIMIT * 4, "limit 1e-6", fontsize=8, transform=axis.get_yaxis_transform())
    axis.set_xscale("log")
    plain_log(axis.xaxis)
    axis.set_yscale("log")
    axis.set_xlim(min(table[0, 0] for *_, table in curves) * 1e6,
                  max(table[-1, 0] for *_, table in curves) * 1e6)
    axis.set_ylim(FAILURE_FLOOR, 2)
    axis.yaxis.set_major_locator(FixedLocator([10.0 ** -power for power in range(0, 31, 5)]))
    axis.yaxis.set_minor_locator(NullLocator())
    axis.set_xlabel("refresh interval (us)")
    axis.set_ylabel("failure probability (cut off below 1e-30)")
    axis.grid(True, which="major", alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    return figure


def draw_read(read):
    time, signals, (rwl_edge, out_edge) = read
    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    top.plot(time, signals["rwl"], label="RWL5", color="tab:blue")
    top.plot(time, signals["pre"], label="pre", color="0.5")
    top.plot(time, signals["sae"], label="SAE", color="tab:orange")
    bottom.plot(time, signals["rbl"], label="RBL0", color="tab:purple")
    bottom.plot(time, signals["node"], label="storage node, row 5", color="tab:green")
    bottom.plot(time, signals["out"], label="out0", color="tab:red")
    for axis in (top, bottom):
        axis.axvline(rwl_edge, color="k", linestyle=":", linewidth=0.8)
        axis.axvline(out_edge, color="k", linestyle=":", linewidth=0.8)
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="center right")
        axis.grid(True, alpha=0.3)
    top.annotate("", xy=(out_edge, 0.5), xytext=(rwl_edge, 0.5),
                 arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    top.text((rwl_edge + out_edge) / 2, 0.6, f"{out_edge - rwl_edge:.2f} ns", ha="center", fontsize=8)
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(*READ_WINDOW_NS)
    figure.tight_layout()
    return figure


def draw_pattern(pattern):
    nominal, low, supplies = pattern
    corners = list(nominal)
    figure, axis = new_figure()
    for y, corner in enumerate(corners):
        for x, errors in enumerate((nominal[corner], low[corner])):
            axis.add_patch(plt.Rectangle((x + 0.04, y + 0.06), 0.92, 0.88,
                                         color="#4caf50" if errors == 0 else "#e53935"))
            word = "pass" if errors == 0 else "fail"
            axis.text(x + 0.5, y + 0.5, f"{word}, {errors} error{'' if errors == 1 else 's'}",
                      ha="center", va="center", color="white", fontsize=10, fontweight="bold")
    axis.set_xlim(0, 2)
    axis.set_ylim(len(corners), 0)
    axis.set_xticks([0.5, 1.5], ["corner supply", f"{LOW_SUPPLY:g} V"])
    axis.xaxis.tick_top()
    axis.set_yticks([y + 0.5 for y in range(len(corners))],
                    [f"{corner}, {supplies[corner]:g} V" for corner in corners])
    axis.tick_params(length=0)
    for side in axis.spines.values():
        side.set_visible(False)
    figure.tight_layout()
    return figure


def draw_track_power(figures):
    from model.tracking import CHECK_PERIOD, CLOCK_PERIOD, STANDBY_MULTIPLE

    # the tracking bench's own sum, at each check period
    periods = np.logspace(np.log10(32), np.log10(65535), 200)
    standby = STANDBY_MULTIPLE * periods * CLOCK_PERIOD
    power = (figures["idle_power_uw"] + figures["check_read_pj"] * 1e-6 / standby
             + figures["sweep_pj"] / figures["t_monitor_zero_us"])
    figure, axis = new_figure()
    axis.loglog(periods, power, color="tab:blue", label="tracking mode, standby")
    axis.axhline(figures["static_power_uw"], color="tab:red", linestyle="--",
                 label="walker at the static interval safe at the worst crossing")
    axis.axhline(figures["static_power_uw"] / 4, color="tab:red", linestyle=":", label="a quarter of that")
    axis.axhline(TRACK_POWER_LIMIT_UW, color="black", linestyle=":", label="aim, 0.5 uW")
    axis.plot([CHECK_PERIOD], [figures["track_power_uw"]], "o", color="tab:blue")
    axis.annotate(f"P = {CHECK_PERIOD} cycles: {figures['track_power_uw']:.3g} uW",
                  (CHECK_PERIOD, figures["track_power_uw"]), textcoords="offset points", xytext=(8, 8), fontsize=8)
    axis.set_xlabel(f"check period P (cycles of 20 ns), standby check every {STANDBY_MULTIPLE} P")
    axis.set_ylabel("power from vdd (uW), tt, 27 C, 1.8 V")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    return figure


FIGURES = [
    ("decay.png", load_decay, draw_decay),
    ("retention_probability.png", load_probability, draw_probability),
    ("bit_failure.png", load_failure, draw_failure),
    ("read_ss_cold.png", load_read, draw_read),
    ("pattern.png", load_pattern, draw_pattern),
    ("track_power.png", load_track_power, draw_track_power),
]


def save(figure, target, run):
    # Write beside the target and rename, so a failed save never leaves half a PNG.
    partial = target.with_suffix(".partial.png")
    try:
        figure.savefig(partial, dpi=DPI, metadata={"Software": None,
                                                   "Comment": f"made by doc/figures/plot.py from {run}"})
        os.replace(partial, target)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's figures from a sign-off run.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/coop"),
                        help="run folder of signoff run signoff/coop.toml")
    parser.add_argument("--out", type=Path, default=Path("doc/figures"), help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    spec = arguments.run / "spec"
    if not spec.is_dir():
        sys.exit(f"figures: {spec} is not a folder; run signoff run signoff/coop.toml first")
    arguments.out.mkdir(parents=True, exist_ok=True)

    failed = []
    for name, load, draw in FIGURES:
        try:
            data = load(spec)
        except FigureError as error:
            print(f"figures: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
            continue
        save(draw(data), arguments.out / name, arguments.run)
        print(f"figures: wrote {arguments.out / name}")
    if failed:
        sys.exit(f"figures: {len(failed)} of {len(FIGURES)} not drawn ({', '.join(failed)})")


if __name__ == "__main__":
    main()

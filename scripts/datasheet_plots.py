#!/usr/bin/env python3
"""Plots of doc/datasheet.rst, drawn from the CSV tables in doc/plots."""

import csv
import dataclasses
import io
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import igurin_model as model  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "igurin.limits.toml"
RUN_TABLE = PLOTS / "run_33096fb.csv"
MODEL_TABLE = PLOTS / "model_values.csv"
STANDBY_TABLE = PLOTS / "standby_temperature.csv"
WAKE_TABLE = PLOTS / "wake_ss_cold.csv"
DEEP_TABLE = PLOTS / "deep_standby_temperature.csv"
OWN_ROWS = ROOT / "signoff" / "igurin.toml"

RUN_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_COLUMNS = ["corner", "name", "value"]
STANDBY_COLUMNS = ["corner", "temp_c", "idd_ua"]
WAKE_COLUMNS = ["time_ns", "sleep_v", "vddp_v", "wl15_v", "bl0_v", "block_v", "idd_ma"]
DEEP_COLUMNS = ["corner", "temp_c", "supply", "idd_ua"]

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SUPPLY_V = {"tt": 1.20, "ss_cold": 1.08, "ff_hot": 1.32, "sf_cold": 1.08, "fs_hot": 1.08}
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:purple", "fs_hot": "tab:orange"}
STYLES = {1.08: "-", 1.20: "--", 1.32: ":"}

RATE_FLOOR = 1e-30
FIGURE_SIZE = (6.4, 4.2)
DPI = 100


# tables

def read_table(path, columns, numeric):
    """Rows of a CSV file as dicts, with exactly `columns` in the header and every line complete."""
    path = Path(path)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise ValueError(f"{path}: header {header} is not {columns}")
        rows = []
        for line in reader:
            if not line:
                continue
            if len(line) != len(columns):
                raise ValueError(f"{path}:{reader.line_num}: {len(line)} fields, {len(columns)} expected")
            row = dict(zip(columns, line))
            for name in numeric:
                try:
                    row[name] = float(row[name])
                except ValueError:
                    raise ValueError(f"{path}:{reader.line_num}: {name} is not a number: {row[name]!r}") from None
                if not math.isfinite(row[name]):
                    raise ValueError(f"{path}:{reader.line_num}: {name} is not finite")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_run(path=RUN_TABLE):
    return read_table(path, RUN_COLUMNS, ["value"])


def read_model(path=MODEL_TABLE):
    figures = {}
    for row in read_table(path, MODEL_COLUMNS, ["value"]):
        corner = figures.setdefault(row["corner"], {})
        if row["name"] in corner:
            raise ValueError(f"{path}: {row['name']} given twice at {row['corner']}")
        corner[row["name"]] = row["value"]
    return figures


def read_standby(path=STANDBY_TABLE):
    return read_table(path, STANDBY_COLUMNS, ["temp_c", "idd_ua"])


def read_wake(path=WAKE_TABLE):
    return read_table(path, WAKE_COLUMNS, WAKE_COLUMNS)


def read_deep_standby(path=DEEP_TABLE):
    rows = read_table(path, DEEP_COLUMNS, ["temp_c", "idd_ua"])
    for row in rows:
        if row["supply"] not in ("vdd", "vretain"):
            raise ValueError(f"{path}: supply {row['supply']!r} is neither vdd nor vretain")
    return rows


def read_limits(path=LIMITS):
    with Path(path).open("rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return {spec["name"]: spec for spec in specs}


# run figures

def access_by_corner(rows):
    """Access times of the run as {corner: [(temp, ns), ...]}, sorted by temperature."""
    curves = {}
    for row in rows:
        if row["row"] != "access_time":
            continue
        corner, _, temp = row["where"].partition(" temp=")
        if not temp:
            raise ValueError(f"access_time row without a temperature: {row['where']!r}")
        curves.setdefault(corner, []).append((float(temp), row["value"]))
    return {corner: sorted(points) for corner, points in curves.items()}


def worst_access(rows):
    """Longest access time of the run and where it was met."""
    access = [row for row in rows if row["row"] == "access_time"]
    if not access:
        raise ValueError("no access_time rows")
    worst = max(access, key=lambda row: row["value"])
    return worst["value"], worst["where"]


# model figures

LINE_FIELDS = ["act_wl_ns", "act_sae_ns", "act_sae_margin_ns", "icell_ua", "cline_ff", "dv_sat_mv", "line_delay_ns"]


def read_path(figures):
    # the bench prints some times in ps, and fields that no plot uses are left NaN
    values = {}
    for field in dataclasses.fields(model.ReadPath):
        name = field.name
        if name in figures:
            values[name] = figures[name]
        elif name.endswith("_ns") and name[:-3] + "_ps" in figures:
            values[name] = figures[name[:-3] + "_ps"] / 1e3
        elif name in LINE_FIELDS:
            raise ValueError(f"the model table has no {name}, which the line differential needs")
        else:
            values[name] = math.nan
    return model.ReadPath(**values)


# plots

def new_axes():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, name):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 64-colour palette keeps each plot under 60 kB, where full RGB antialiasing does not
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(PLOTS / name, optimize=True)


def corner_label(corner):
    return f"{corner}, {SUPPLY_V[corner]:.2f} V"


def plot_access(rows, limits):
    curves = access_by_corner(rows)
    limit = limits["access_time"]["max"]
    worst, where = worst_access(rows)
    figure, axes = new_axes()
    for corner in CORNERS:
        temps, times = zip(*curves[corner])
        axes.plot(temps, times, STYLES[SUPPLY_V[corner]], marker="o", color=COLOURS[corner],
                  label=corner_label(corner))
    axes.axhline(limit, color="black", linewidth=1.0)
    axes.text(-40, limit - 0.08, f"limit {limit:.1f} ns", va="top", fontsize=8)
    axes.annotate(f"{worst:.2f} ns, {where}", (105, worst), xytext=(20, worst + 0.3), fontsize=8,
                  arrowprops={"arrowstyle": "-", "color": "0.4"})
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("CLK to Q (ns)")
    axes.set_ylim(0, limit + 0.5)
    axes.set_title("Read access time, run of 42a0fba (extracted pair)", fontsize=10)
    axes.legend(fontsize=8, loc="lower right", ncol=2)
    save(figure, "access_temperature.png")


def plot_differential(figures, limits):
    limit = limits["bitline_differential"]["min"]
    time_ns = np.linspace(0, 2.0, 401)
    figure, axes = new_axes()
    for corner in CORNERS:
        path = read_path(figures[corner])
        axes.plot(time_ns, model.line_differential_mv(time_ns, path), color=COLOURS[corner],
                  label=corner_label(corner))
        for tap, marker in ((path.act_sae_ns, "o"), (path.act_sae_margin_ns, "v")):
            axes.plot(tap, model.line_differential_mv(tap, path), marker, color=COLOURS[corner], markersize=6)
    axes.axhline(limit, color="black", linewidth=1.0)
    axes.text(1.98, limit + 15, f"limit {limit:.0f} mV", ha="right", fontsize=8)
    axes.plot([], [], "o", color="0.3", label="SAE, nominal")
    axes.plot([], [], "v", color="0.3", label="SAE, margin")
    axes.set_xlabel("time after ACT (ns)")
    axes.set_ylabel("data line differential (mV)")
    axes.set_xlim(0, 2.0)
    axes.set_ylim(0, None)
    axes.set_title("Data line differential, model bench run (model)", fontsize=10)
    axes.legend(fontsize=8, loc="upper left", ncol=2)
    save(figure, "line_differential.png")


def plot_error_rate(figures):
    delay_ns = np.linspace(0, 2.0, 401)
    figure, axes = new_axes()
    for corner in CORNERS:
        path = read_path(figures[corner])
        sigma = figures[corner]["offset_sigma_mv"]
        rate = np.clip(model.read_error_rate(delay_ns, path, sigma), RATE_FLOOR, None)
        axes.semilogy(delay_ns, rate, color=COLOURS[corner],
                      label=f"{corner_label(corner)}, {sigma:.1f} mV")
        for tap, style in ((path.act_sae_ns, "-"), (path.act_sae_margin_ns, ":")):
            axes.axvline(tap, color=COLOURS[corner], linestyle=style, linewidth=0.8)
    axes.plot([], [], "-", color="0.3", linewidth=0.8, label="SAE, nominal")
    axes.plot([], [], ":", color="0.3", linewidth=0.8, label="SAE, margin")
    axes.set_xlabel("sense delay after ACT (ns)")
    axes.set_ylabel(f"read error rate (floor {RATE_FLOOR:.0e})")
    axes.set_xlim(0, 2.0)
    axes.set_ylim(RATE_FLOOR / 10, 1)
    axes.set_title("Read error rate against sense delay, model bench run (model)", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, "error_rate.png")


def finish_current_plot(figure, axes, limit, limit_label, ylabel, title, name):
    """Limit line, labels and legend of a current against temperature on a log scale."""
    axes.axhline(limit, color="black", linewidth=1.0)
    axes.text(-40, limit * 0.8, limit_label, va="top", fontsize=8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(ylabel)
    axes.set_ylim(None, limit * 3)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, name)


def plot_standby(rows, limits):
    limit = limits["standby_current"]["max"]
    figure, axes = new_axes()
    for corner in [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]:
        points = sorted((row["temp_c"], row["idd_ua"]) for row in rows if row["corner"] == corner)
        temps, currents = zip(*points)
        axes.semilogy(temps, currents, STYLES[SUPPLY_V[corner]], marker="o", color=COLOURS[corner],
                      label=corner_label(corner))
    finish_current_plot(figure, axes, limit, f"limit {limit:.0f} uA", "standby current (uA)",
                        "Standby current, standby runs of 2026-12-24 (extracted pair)", "standby_temperature.png")


def plot_wake(rows):
    time = [row["time_ns"] for row in rows]
    figure, (volts, current) = plt.subplots(2, 1, sharex=True, figsize=(FIGURE_SIZE[0], 5.2), dpi=DPI,
                                            gridspec_kw={"height_ratios": [2, 1]})
    for name, label, colour in (("sleep_v", "SLEEP", "0.5"), ("vddp_v", "VDDP", "tab:red"),
                                ("bl0_v", "BL0", "tab:blue"), ("block_v", "block", "tab:green"),
                                ("wl15_v", "WL15", "black")):
        volts.plot(time, [row[name] for row in rows], color=colour, label=label)
    volts.set_ylabel("voltage (V)")
    volts.legend(fontsize=8, loc="center right")
    current.plot(time, [row["idd_ma"] for row in rows], color="tab:purple")
    current.set_ylabel("VDD current (mA)")
    current.set_xlabel("time (ns)")
    for axes in (volts, current):
        axes.grid(True, color="0.85", linewidth=0.6)
    volts.set_title("Wake from a collapsed VDDP, ss_cold -40 C, wake bench of 2975d29", fontsize=10)
    save(figure, "wake.png")


def plot_deep_standby(rows, limit):
    figure, axes = new_axes()
    for corner in [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]:
        for supply, style in (("vdd", "-"), ("vretain", "--")):
            points = sorted((row["temp_c"], row["idd_ua"]) for row in rows
                            if row["corner"] == corner and row["supply"] == supply)
            if not points:
                continue
            temps, currents = zip(*points)
            label = corner_label(corner) if supply == "vdd" else f"{corner}, 0.80 V"
            axes.semilogy(temps, currents, style, marker="o", color=COLOURS[corner], label=label)
    finish_current_plot(figure, axes, limit, f"limit {limit:.1f} uA", "deep standby bound (uA)",
                        "Deep standby, VDDP held at 0 V, bound runs of 9cbaa2c", "deep_standby_temperature.png")


def own_limit(name, path=OWN_ROWS):
    return read_limits(path)[name]["max"]


def main():
    limits = read_limits()
    plot_access(read_run(), limits)
    plot_standby(read_standby(), limits)
    plot_wake(read_wake())
    plot_deep_standby(read_deep_standby(), own_limit("deep_standby_bound"))
    figures = read_model()
    plot_differential(figures, limits)
    plot_error_rate(figures)


if __name__ == "__main__":
    main()

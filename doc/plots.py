#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gen_patterns  # noqa: E402
import measure  # noqa: E402
import read_measure  # noqa: E402

SOURCE = "extracted column, rest schematic"
ACCESS_WINDOW = (50e-9, 85e-9)  # the intact read of word 1 and the equalise after it
ACCESS_VECTORS = {"v(wl1)": "wl1", "v(sae)": "sae", "v(dout)": "dout", "v(xcol.a)": "A", "v(xcol.b)": "B"}
WAKE_BIAS = "@m.xcore.xbias.xout0.msky130_fd_pr__nfet_01v8[id]"
WAKE_VECTORS = {"v(rst_n)": "rst_n", "v(rd)": "rd", WAKE_BIAS: "column 0 bias"}
WAKE_PATTERN = 4  # word 0 at 13k and 30k
BOOT_VECTORS = ("v(pd)", "i(vsup)")
BOOT_PATTERN = 2  # all intact
FIGURE_SIZE = (8, 4.5)  # inches at 100 dpi
NOTE_STYLE = {"fontsize": 7, "color": "0.35"}


class PlotError(Exception):
    pass


# RUN DATA

def read_thresholds(path):
    """Values of the spec row threshold as {corner: [kOhm, ...]}, corners in file order."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = [fields for fields in csv.reader(handle) if fields]
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise PlotError(f"{path}: the header is not row,where,value,unit")

    corners = {}
    seen = set()
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(rows[0]):
            raise PlotError(f"{path}:{number}: {len(fields)} fields for {len(rows[0])} columns")
        row, where, value, unit = fields[:4]
        if row != "threshold":
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not match:
            raise PlotError(f"{path}:{number}: {where!r} is not a corner and a sample")
        if unit != "kohm":
            raise PlotError(f"{path}:{number}: unit {unit!r}, expected kohm")
        try:
            kohm = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: cannot read {value!r}") from None
        if not math.isfinite(kohm):
            raise PlotError(f"{path}:{number}: {value} is not a finite number")
        if where in seen:
            raise PlotError(f"{path}:{number}: {where} appears twice")
        seen.add(where)
        corners.setdefault(match.group(1), []).append(kohm)
    if not corners:
        raise PlotError(f"{path}: no values of the row threshold")
    return corners


def read_limits(path, row):
    path = Path(path)
    try:
        specification = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    for spec in specification.get("spec", []):
        if spec.get("name") == row:
            if "min" not in spec or "max" not in spec:
                raise PlotError(f"{path}: the row {row} lacks a min or a max")
            return spec["min"], spec["max"]
    raise PlotError(f"{path}: no row {row}")


def read_run(folder):
    """Corner and parameters that signoff writes at the head of a run's deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: no such file")
    lines = deck.read_text().splitlines()
    match = re.match(r"\* run at (\w+),", lines[0]) if lines else None
    if not match:
        raise PlotError(f"{deck}: the first line does not name the corner")
    parameters = {}
    for line in lines[1:]:
        if line.startswith(".include cells.spice"):
            break
        parameter = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
        if parameter:
            parameters[parameter.group(1)] = parameter.group(2)
    return match.group(1), parameters


def read_waves(path, names):
    """Time and the named vectors of a wrdata file, as arrays."""
    try:
        time_name, columns = read_measure.read_table(str(path))
        waves = {"time": np.array(columns[time_name])}
        for name in names:
            waves[name] = np.array(read_measure.column(columns, name))
    except read_measure.MeasureError as error:
        message = str(error)
        raise PlotError(message if message.startswith(str(path)) else f"{path}: {message}") from None
    if time_name != "time":
        raise PlotError(f"{path}: the first column is {time_name}, not time")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise PlotError(f"{path}: a value is not a finite number")
    if np.any(np.diff(waves["time"]) < 0):
        raise PlotError(f"{path}: time goes back")
    return waves


def read_seconds(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        return float(path.read_text())
    except ValueError:
        raise PlotError(f"{path}: cannot read a time") from None


def window(path, waves, start, stop):
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise PlotError(f"{path}: no data from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return {name: wave[inside] for name, wave in waves.items()}


def read_access(folder):
    corner, _ = read_run(folder)
    path = Path(folder) / "access_wave.txt"
    return corner, window(path, read_waves(path, ACCESS_VECTORS), *ACCESS_WINDOW)


def read_wake(folder):
    folder = Path(folder)
    corner, _ = read_run(folder)
    path = folder / "wake_wave.txt"
    waves = read_waves(path, WAKE_VECTORS)
    request = read_seconds(folder / "wake_request.txt")
    try:
        nodes = measure.read_vcd(folder / "wake.vcd")
        valid = measure.rise_time(measure.digital_node(nodes, "valid"))
        capture = measure.word_capture_time(nodes, gen_patterns.expected_words(WAKE_PATTERN)[0], valid)
    except measure.MeasureError as error:
        message = str(error)
        raise PlotError(message if message.startswith(str(folder)) else f"{folder}: {message}") from None
    if capture <= request:
        raise PlotError(f"{folder}: word 0 is captured before the request")

    # window around the wake-up
    margin = 0.1 * (capture - request)
    return corner, window(path, waves, request - margin, capture + margin), request, capture


def read_boot(folder):
    corner, parameters = read_run(folder)
    try:
        pattern = float(parameters.get("pattern", "nan"))
    except ValueError:
        pattern = math.nan
    if pattern != BOOT_PATTERN:
        raise PlotError(f"{folder}: pattern {parameters.get('pattern')}, expected {BOOT_PATTERN}")
    path = Path(folder) / "boot_wave.txt"
    waves = read_waves(path, BOOT_VECTORS)

    # window around the load, from pd falling to pd rising
    low = waves["v(pd)"] < waves["v(pd)"].max() / 2
    falls = np.flatnonzero(~low[:-1] & low[1:])
    if not falls.size:
        raise PlotError(f"{path}: pd never falls")
    rises = np.flatnonzero(low[:-1] & ~low[1:])
    rises = rises[rises > falls[0]]
    if not rises.size:
        raise PlotError(f"{path}: pd does not rise again after the load")
    start, stop = waves["time"][falls[0]], waves["time"][rises[0] + 1]
    margin = 0.05 * (stop - start)
    return corner, window(path, waves, start - margin, stop + margin)


# PLOTS

def note(figure, text):
    figure.text(0.01, 0.01, text, **NOTE_STYLE)


def plot_threshold(path, corners, limits, run_name):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for position, values in enumerate(corners.values()):
        spread = np.linspace(-0.25, 0.25, len(values)) if len(values) > 1 else np.zeros(1)
        axes.plot(position + spread, values, "o", markersize=3.5, color="tab:blue")
    for limit in limits:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.text(len(corners) - 0.5, limits[1], f"max {limits[1]:g} kOhm", ha="right", va="bottom", fontsize=8)
    axes.text(len(corners) - 0.5, limits[0], f"min {limits[0]:g} kOhm", ha="right", va="top", fontsize=8)

    axes.set_xticks(range(len(corners)), list(corners))
    axes.set_xlim(-0.5, len(corners) - 0.5)
    span = limits[1] - limits[0]
    low = min(limits[0], min(min(values) for values in corners.values()))
    high = max(limits[1], max(max(values) for values in corners.values()))
    axes.set_ylim(low - 0.1 * span, high + 0.1 * span)
    axes.set_xlabel("corner")
    axes.set_ylabel("read threshold (kOhm)")
    axes.grid(axis="y", linewidth=0.5, alpha=0.5)

    counts = sorted({len(values) for values in corners.values()})
    samples = f"{counts[0]} mismatch samples" if len(counts) == 1 else "mismatch samples"
    note(figure, f"{run_name}, {samples} at each corner, {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_read(path, corner, waves, run_name):
    figure, panels = plt.subplots(3, 1, sharex=True, figsize=FIGURE_SIZE,
                                  gridspec_kw={"height_ratios": (1, 1.6, 1)})
    time = waves["time"] * 1e9
    groups = (("v(wl1)", "v(sae)"), ("v(xcol.a)", "v(xcol.b)"), ("v(dout)",))
    for axes, names, place in zip(panels, groups, ("upper left", "upper left", "center right")):
        for name in names:
            axes.plot(time, waves[name], label=ACCESS_VECTORS[name])
        axes.legend(loc=place, fontsize=8)
        axes.grid(linewidth=0.5, alpha=0.5)

    figure.supylabel("voltage (V)", fontsize=10)
    panels[-1].set_xlabel("time (ns)")
    panels[-1].set_xlim(time[0], time[-1])

    note(figure, f"{run_name}, access bench at {corner}, intact fuse on word 1, {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_wake(path, corner, waves, request, capture, run_name):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    time = (waves["time"] - request) * 1e9
    for name in ("v(rst_n)", "v(rd)"):
        top.plot(time, waves[name], label=WAKE_VECTORS[name])
    bottom.plot(time, waves[WAKE_BIAS] * 1e6, label=WAKE_VECTORS[WAKE_BIAS], color="tab:green")

    wake = (capture - request) * 1e9
    for axes in (top, bottom):
        axes.axvline(wake, color="0.3", linestyle="--", linewidth=1)
        axes.grid(linewidth=0.5, alpha=0.5)
        axes.legend(loc="center left", fontsize=8)
    top.text(wake, 1.02, f"word 0 captured, {wake:.1f} ns", transform=top.get_xaxis_transform(),
             ha="right", va="bottom", fontsize=8)
    top.set_ylabel("voltage (V)")
    bottom.set_ylabel("bias current (uA)")
    bottom.set_xlabel("time from the rst_n release (ns)")
    bottom.set_xlim(time[0], time[-1])

    note(figure, f"{run_name}, wake bench at {corner}, {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_load_current(path, corner, waves, run_name):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE,
                                         gridspec_kw={"height_ratios": (1, 3)})
    time = waves["time"] * 1e9
    top.plot(time, waves["v(pd)"], color="tab:gray")
    # ngspice gives a source that delivers current a negative current.
    bottom.plot(time, -waves["i(vsup)"] * 1e3, color="tab:blue", linewidth=0.8)

    top.set_ylabel("pd (V)")
    bottom.set_ylabel("vdda supply current (mA)")
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(time[0], time[-1])
    for axes in (top, bottom):
        axes.grid(linewidth=0.5, alpha=0.5)

    note(figure, f"{run_name}, boot bench at {corner}, pattern {BOOT_PATTERN} (all intact), {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff runs")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run")
    parser.add_argument("--access", required=True, help="run folder of the access bench")
    parser.add_argument("--wake", required=True, help="run folder of the wake bench")
    parser.add_argument("--boot", required=True, help="run folder of the boot bench, pattern 2")
    parser.add_argument("--run-name", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "skifuse.limits.toml"))
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    # Every input is read before the first plot, so a bad input leaves no plot behind.
    try:
        thresholds = read_thresholds(arguments.values)
        limits = read_limits(arguments.limits, "threshold")
        access = read_access(arguments.access)
        wake = read_wake(arguments.wake)
        boot = read_boot(arguments.boot)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_threshold(out / "threshold.png", thresholds, limits, arguments.run_name)
    plot_read(out / "read_waveform.png", *access, arguments.run_name)
    plot_wake(out / "wake.png", *wake, arguments.run_name)
    plot_load_current(out / "load_current.png", *boot, arguments.run_name)
    return 0


if __name__ == "__main__":
    sys.exit(main())

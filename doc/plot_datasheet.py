#!/usr/bin/env python3
"""Plots of the datasheet from recorded runs: the code sweep of the model and the
transistors, the drain and gate at tt, output power and PAE over supply and temperature,
and the block diagram."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from top_figures import MeasureError, read_waveforms  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
SWEEP_COLUMNS = ["corner", "code", "peak_v", "pout_dbm", "pae_pct", "psupply_mw"]
RECORD_COLUMNS = ["revision", "corner", "vdd_v", "temp_c", "cal_code", "cal_done", "cal_error",
                  "pout_dbm", "pae_pct", "view"]
PEAK_TARGET = 2.2
F0 = 2.4e9
DPI = 100


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return value


def read_csv(path, columns):
    """Rows of a CSV record whose comment lines start with #."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no record {path}")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
        missing = sorted(set(columns) - set(reader.fieldnames or []))
        raise PlotError(f"{path} lacks the columns {', '.join(missing)}")
    rows = list(reader)
    if not rows:
        raise PlotError(f"{path} holds no row")
    return rows


def record_origin(path):
    """The run that wrote a record, from its first comment line up to the first colon."""
    with open(path) as handle:
        first = handle.readline()
    if not first.startswith("#"):
        raise PlotError(f"{path} does not name the run that wrote it on a comment line")
    return first[1:].split(":")[0].strip()


def corner_supplies(path=ROOT / "signoff" / "corners.toml"):
    with open(path, "rb") as handle:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}


def sweep_series(rows, where, min_points=1):
    """Curves of a code sweep by corner, each sorted by code: code, peak, power, PAE."""
    series = {}
    for index, row in enumerate(rows):
        label = f"{where} row {index + 1}"
        if row["corner"] not in CORNERS:
            raise PlotError(f"{label}: unknown corner {row['corner']!r}")
        code = number(row["code"], label)
        if code != int(code) or not 0 <= code <= 15:
            raise PlotError(f"{label}: code {row['code']!r} is not 0 to 15")
        values = [code] + [number(row[name], label) for name in ("peak_v", "pout_dbm", "pae_pct")]
        if "view" in row:
            values.append(row["view"])
        series.setdefault(row["corner"], []).append(values)
    for corner, points in series.items():
        points.sort(key=lambda point: point[0])
        codes = [point[0] for point in points]
        if len(set(codes)) != len(codes):
            raise PlotError(f"{where}: {corner} holds a code twice")
        if len(points) < min_points:
            raise PlotError(f"{where}: {corner} holds {len(points)} codes, expected {min_points}")
    return series


def plot_sweep(model_path, transistor_path, output):
    supplies = corner_supplies()
    model = sweep_series(read_csv(model_path, SWEEP_COLUMNS), model_path, min_points=16)
    transistors = sweep_series(read_csv(transistor_path, SWEEP_COLUMNS + ["view"]), transistor_path)
    if set(model) != set(CORNERS):
        raise PlotError(f"{model_path} lacks corners {sorted(set(CORNERS) - set(model))}")

    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.4), dpi=DPI)
    titles = ["Drain peak over VDD", "Output power (dBm)", "PAE (%)"]
    for corner in CORNERS:
        colour = COLOURS[corner]
        codes = [point[0] for point in model[corner]]
        peaks = [point[1] / supplies[corner] for point in model[corner]]
        axes[0].plot(codes, peaks, color=colour, label=corner)
        for panel in (1, 2):
            axes[panel].plot(codes, [point[panel + 1] for point in model[corner]], color=colour)
        for point in transistors.get(corner, []):
            filled = point[4] == "extracted"
            style = dict(color=colour, marker="o", markersize=5, linestyle="none",
                         markerfacecolor=colour if filled else "white")
            axes[0].plot(point[0], point[1] / supplies[corner], **style)
            axes[1].plot(point[0], point[2], **style)
            axes[2].plot(point[0], point[3], **style)
    axes[0].axhline(PEAK_TARGET, color="black", linestyle="--", linewidth=0.8)
    for axis, title in zip(axes, titles):
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Bank code")
        axis.set_xticks(range(0, 16, 3))
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.text(0.01, 0.01, "lines: model, dots: transistors (filled extracted, open schematic), "
                + record_origin(model_path), fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def last_periods(time, values, periods, f0=F0):
    """The last whole periods of waveforms, with time in ps from the start of the cut."""
    start = time[-1] - periods / f0
    if start < time[0]:
        raise PlotError(f"the run holds less than {periods} periods")
    keep = time >= start
    return (time[keep] - start) * 1e12, {name: value[keep] for name, value in values.items()}


def plot_waveform(folder, vdd, code, revision, output, periods=3):
    path = Path(folder) / "core_window.txt"
    try:
        data = read_waveforms(path, ["time", "drain", "gate"])
    except MeasureError as error:
        raise PlotError(str(error)) from None
    time, waves = last_periods(data["time"], {"drain": data["drain"], "gate": data["gate"]}, periods)

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=DPI)
    axis.plot(time, waves["drain"], color="tab:blue", label="drain")
    axis.plot(time, waves["gate"], color="tab:orange", label="gate")
    axis.axhline(PEAK_TARGET * vdd, color="black", linestyle="--", linewidth=0.8,
                 label=f"{PEAK_TARGET} VDD")
    axis.axhline(vdd, color="grey", linestyle=":", linewidth=0.8, label="VDD")
    axis.set_xlabel("Time (ps)")
    axis.set_ylabel("Voltage (V)")
    axis.grid(alpha=0.3)
    axis.set_ylim(top=PEAK_TARGET * vdd * 1.2)
    axis.legend(fontsize=8, loc="upper center", ncol=4)
    figure.text(0.01, 0.01, f"core bench, tt, code {code}, revision {revision}, drawn blocks extracted",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def record_points(rows, where):
    """Supply and temperature points of the record: vdd, temp, code, power, PAE."""
    points = []
    revisions = set()
    for index, row in enumerate(rows):
        label = f"{where} row {index + 1}"
        if row["cal_done"] not in ("1", "1.0") or row["cal_error"] not in ("0", "0.0"):
            raise PlotError(f"{label}: calibration did not end with done high and cal_err low")
        points.append([number(row[name], label) for name in
                       ("vdd_v", "temp_c", "cal_code", "pout_dbm", "pae_pct")])
        revisions.add(row["revision"])
    views = {row["view"] for row in rows}
    return points, revisions, views


def plot_supply(record, output, nominal_vdd=1.2, nominal_temp=27.0):
    points, revisions, views = record_points(read_csv(record, RECORD_COLUMNS), record)
    over_vdd = sorted((point for point in points if point[1] == nominal_temp), key=lambda p: p[0])
    over_temp = sorted((point for point in points if point[0] == nominal_vdd), key=lambda p: p[1])
    if len(over_vdd) < 2 or len(over_temp) < 2:
        raise PlotError(f"{record} needs two supplies at {nominal_temp} C and two temperatures "
                        f"at {nominal_vdd} V")

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=DPI)
    for axis, series, column, label in ((axes[0], over_vdd, 0, "VDD (V)"),
                                        (axes[1], over_temp, 1, "Temperature (C)")):
        x = [point[column] for point in series]
        axis.plot(x, [point[3] for point in series], color="tab:blue", marker="o")
        axis.set_xlabel(label)
        axis.set_ylabel("Output power (dBm)", color="tab:blue")
        twin = axis.twinx()
        twin.plot(x, [point[4] for point in series], color="tab:red", marker="s")
        twin.set_ylabel("PAE (%)", color="tab:red")
        for point in series:
            axis.annotate(f"code {int(point[2])}", (point[column], point[3]), fontsize=7,
                          textcoords="offset points", xytext=(0, 7), ha="center")
        axis.margins(x=0.1, y=0.15)
        twin.margins(y=0.15)
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"top bench, tt, revision {', '.join(sorted(revisions))}, "
                f"{', '.join(sorted(views))}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)
    plt.close(figure)


# block diagram: name, x, y, width, height, colour
BLOCKS = [
    ("renvar_cal", 0.2, 0.45, 1.5, 0.8, "#e8e8e8"),
    ("dig_if", 2.3, 0.45, 1.3, 0.8, "#dde8f5"),
    ("cmp_latch", 4.3, 0.45, 1.4, 0.8, "#dde8f5"),
    ("det_peak\n(divider, hold,\nladder)", 6.4, 0.45, 1.4, 0.8, "#dde8f5"),
    ("bias", 2.9, 2.0, 1.0, 0.7, "#dde8f5"),
    ("gate_bias", 4.3, 2.0, 1.4, 0.7, "#dde8f5"),
    ("pa_bank", 6.4, 2.0, 1.4, 0.7, "#f7dede"),
    ("drv_pre", 2.3, 3.2, 1.3, 0.7, "#dde8f5"),
    ("drv_last\n(Cc, Rb)", 4.3, 3.2, 1.4, 0.7, "#f7dede"),
    ("pa_switch", 6.4, 3.2, 1.4, 0.7, "#f7dede"),
    ("Lf, Cs, Ls, Cp\n(Q 10)", 8.7, 3.15, 1.5, 0.8, "#fff3d6"),
]

# wires: points of the polyline, label, label position; each ends in an arrow
WIRES = [
    ([(1.0, 3.55), (2.3, 3.55)], "rf_in", (1.6, 3.63)),
    ([(3.6, 3.55), (4.3, 3.55)], None, None),
    ([(5.7, 3.55), (6.4, 3.55)], "gate", (6.05, 3.63)),
    ([(7.8, 3.55), (8.7, 3.55)], "drain", (8.0, 3.63)),
    ([(8.3, 3.55), (8.3, 2.35), (7.8, 2.35)], None, None),
    ([(8.3, 2.35), (8.3, 0.85), (7.8, 0.85)], None, None),
    ([(10.2, 3.55), (10.8, 3.55)], "rf_out", (10.5, 3.63)),
    ([(9.45, 4.45), (9.45, 3.95)], "vdd_pa", (9.85, 4.2)),
    ([(5.0, 2.7), (5.0, 3.2)], "vgb", (5.2, 2.9)),
    ([(3.9, 2.35), (4.3, 2.35)], None, None),
    ([(3.4, 2.0), (3.4, 1.8), (6.8, 1.8), (6.8, 1.25)], "nbias", (4.1, 1.86)),
    ([(3.0, 1.25), (3.0, 1.6), (7.4, 1.6), (7.4, 2.0)], "b[3:0]", (6.2, 1.45)),
    ([(2.55, 1.25), (2.55, 3.2)], "drv_off", (2.2, 2.2)),
    ([(6.4, 0.85), (5.7, 0.85)], "peak, ref", (6.05, 0.93)),
    ([(4.3, 0.6), (3.6, 0.6)], "cmp_out", (3.95, 0.35)),
    ([(3.6, 1.05), (4.3, 1.05)], "cmp_clk", (3.95, 1.13)),
    ([(3.3, 0.45), (3.3, 0.2), (7.1, 0.2), (7.1, 0.45)], "det_rst, ref_sel", (5.2, 0.05)),
    ([(1.7, 1.0), (2.3, 1.0)], None, None),
    ([(2.3, 0.7), (1.7, 0.7)], None, None),
    ([(0.5, 1.75), (0.5, 1.25)], "clk, rst_n,\nstart, pd", (0.5, 1.8)),
    ([(0.5, 0.45), (0.5, 0.0)], "done, cal_err", (1.05, 0.1)),
    ([(2.75, 0.0), (2.75, 0.45)], "pd", (2.6, 0.05)),
]


def plot_diagram(output):
    figure, axis = plt.subplots(figsize=(8.6, 3.9), dpi=DPI)
    for name, x, y, width, height, colour in BLOCKS:
        axis.add_patch(plt.Rectangle((x, y), width, height, facecolor=colour, edgecolor="black",
                                     linewidth=0.8))
        axis.text(x + width / 2, y + height / 2, name, ha="center", va="center", fontsize=8)
    for points, label, position in WIRES:
        xs, ys = zip(*points)
        axis.plot(xs[:-1], ys[:-1], color="black", linewidth=0.8)
        axis.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops=dict(arrowstyle="->", linewidth=0.8, shrinkA=0, shrinkB=0))
        if label:
            axis.text(*position, label, ha="center", fontsize=7)
    axis.text(1.45, 1.32, "code, det_rst,\nref_sel, cmp_clk", fontsize=6, ha="center", va="bottom")
    axis.text(2.0, 0.65, "cmp", fontsize=6, ha="center", va="top")
    axis.text(0.95, 3.55, "2.4 GHz", fontsize=7, ha="right", va="center")
    axis.text(10.9, 3.55, "50 ohm", fontsize=7, va="center")
    axis.text(0.2, 4.5, "red: drawn and extracted, yellow: lumped inductors and output network",
              fontsize=7)
    axis.set_xlim(0, 11.6)
    axis.set_ylim(-0.05, 4.75)
    axis.set_axis_off()
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("sweep")
    sweep.add_argument("model")
    sweep.add_argument("transistors")
    waveform = commands.add_parser("waveform")
    waveform.add_argument("folder", help="run folder of the core bench")
    waveform.add_argument("--vdd", type=float, default=1.2)
    waveform.add_argument("--code", type=int, required=True)
    waveform.add_argument("--revision", required=True)
    supply = commands.add_parser("supply")
    supply.add_argument("record")
    commands.add_parser("diagram")
    for command in (sweep, waveform, supply, commands.choices["diagram"]):
        command.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "sweep":
            plot_sweep(args.model, args.transistors, args.output)
        elif args.command == "waveform":
            plot_waveform(args.folder, args.vdd, args.code, args.revision, args.output)
        elif args.command == "supply":
            plot_supply(args.record, args.output)
        else:
            plot_diagram(args.output)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
#  plot_datasheet.py    datasheet plots from one sign-off run
# ============================================================================
"""Usage: python3 doc/plot_datasheet.py [RUN] [--only icrit vret wake margin] [--sweep RUN ...] [--out FOLDER]"""

import argparse
import csv
import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HEADER         = ["row", "where", "value", "unit", "netlist"]
ICRIT_ROW      = "critical_current"
ICRIT_LIMIT    = 50.0
RAIL_ROW       = "sleep_rail"
WAKE_CORNER    = "ss"
WAKE_FILE      = "wake_waves.txt"
WAKE_COLUMNS   = ["time", "v(sleep)", "v(xmacro.xcore.vdda)", "v(xmacro.xcore.vddp)",
                  "v(ready)", "v(q0)"]
# margin against the rail, from runs at tt with the supply moved
MARGIN_CORNER  = "tt"
MARGIN_BENCHES = {"icrit": "icrit_na", "icrit_clamp": "icrit_na", "tcrit": "tcrit_ns"}
# tcrit's rail comes from the extracted array, a few mV off the schematic one
RAIL_AGREEMENT = 5e-3
FIGURE_SIZE    = (6.0, 4.0)
DPI            = 100
JITTER_SEED    = 1


class PlotInputError(ValueError):
    """A sign-off output that is missing, incomplete or garbled."""


# ----------------------------------------------------------------------------
#  values.csv
# ----------------------------------------------------------------------------

def read_values(path):
    """Every line of a values.csv as (row, where, value, unit, netlist)."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            text = handle.read()
        lines = list(csv.reader(text.splitlines()))
    except FileNotFoundError as error:
        raise PlotInputError(f"{path}: no such file") from error
    except (UnicodeDecodeError, csv.Error) as error:
        raise PlotInputError(f"{path}: unreadable: {error}") from error
    if not text.endswith("\n"):
        raise PlotInputError(f"{path}: last line is cut off")

    if not lines or lines[0] != HEADER:
        raise PlotInputError(f"{path}: first line is not {','.join(HEADER)}")

    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise PlotInputError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not row or not where:
            raise PlotInputError(f"{path}:{number}: empty row or place")
        try:
            value = float(text)
        except ValueError as error:
            raise PlotInputError(f"{path}:{number}: not a number: {text!r}") from error
        if not math.isfinite(value):
            raise PlotInputError(f"{path}:{number}: not finite: {text!r}")
        records.append((row, where, value, unit, netlist))
    return records


def row_records(records, row, unit):
    """The lines of one row, which must be there and carry the given unit."""
    found = [record for record in records if record[0] == row]
    if not found:
        raise PlotInputError(f"row {row} is not in values.csv")
    for record in found:
        if record[3] != unit:
            raise PlotInputError(f"row {row} at {record[1]}: unit {record[3]!r}, expected {unit!r}")
    return found


def corner_of(where):
    return where.split()[0].rstrip(",")


def critical_currents(records):
    """Mismatch samples of the critical current in nA, by corner in run order."""
    by_corner = {}
    seen = set()
    for _, where, value, _, _ in row_records(records, ICRIT_ROW, "nA"):
        words = where.split()
        if len(words) < 2 or words[-2] != "sample" or not words[-1].isdigit():
            raise PlotInputError(f"row {ICRIT_ROW} at {where!r}: no sample number")
        if where in seen:
            raise PlotInputError(f"row {ICRIT_ROW} at {where!r}: given twice")
        seen.add(where)
        by_corner.setdefault(corner_of(where), []).append(value)
    return {corner: np.array(values) for corner, values in by_corner.items()}


def rail_voltages(records):
    """Retention rail in V, one value per corner in run order."""
    rails = {}
    for _, where, value, _, _ in row_records(records, RAIL_ROW, "V"):
        corner = corner_of(where)
        if corner in rails:
            raise PlotInputError(f"row {RAIL_ROW}: corner {corner} given twice")
        rails[corner] = value
    return rails


def read_text(path, encoding, missing=""):
    """A whole text file, whose last line must be complete."""
    try:
        with open(path, encoding=encoding) as handle:
            text = handle.read()
    except FileNotFoundError as error:
        raise PlotInputError(f"{path}: no such file{missing}") from error
    except UnicodeDecodeError as error:
        raise PlotInputError(f"{path}: not {encoding}") from error
    if text and not text.endswith("\n"):
        raise PlotInputError(f"{path}: last line is cut off")
    return text


def read_figures(path):
    """The 'name = number' lines of a command bench's log, comments skipped."""
    text = read_text(path, "utf-8")
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name:
            raise PlotInputError(f"{path}:{number}: not a figure: {line!r}")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise PlotInputError(f"{path}:{number}: not a number: {value!r}") from error
        if not math.isfinite(figures[name]):
            raise PlotInputError(f"{path}:{number}: not finite: {value!r}")
    return figures


def margin_sweep(runs, corner=MARGIN_CORNER):
    """Nominal margins at one corner against the rail its clamp sets, by supply.

    Each run folder holds runs of the icrit, icrit_clamp and tcrit benches
    at the corner with the supply moved (spec/BENCH/CORNER_vdd_V). Every
    supply must carry all three, on the same rail.
    """
    points = {}
    for run in runs:
        for bench in MARGIN_BENCHES:
            pattern = os.path.join(run, "spec", bench, f"{corner}_vdd_*", "command.log")
            for path in glob.glob(pattern):
                supply_text = os.path.basename(os.path.dirname(path))[len(corner) + 5:]
                try:
                    supply = float(supply_text)
                except ValueError as error:
                    raise PlotInputError(f"{path}: supply {supply_text!r} is not a number") from error
                point = points.setdefault(supply, {})
                if bench in point:
                    raise PlotInputError(f"{bench} at {corner}, {supply} V: given twice")
                figures = read_figures(path)
                missing = [name for name in ("rail_v", MARGIN_BENCHES[bench]) if name not in figures]
                if missing:
                    raise PlotInputError(f"{path}: no figure {', '.join(missing)}")
                point[bench] = (figures["rail_v"], figures[MARGIN_BENCHES[bench]])

    incomplete = sorted(supply for supply, point in points.items() if len(point) != len(MARGIN_BENCHES))
    if incomplete:
        raise PlotInputError(f"supplies {incomplete} at {corner} lack a run of {', '.join(MARGIN_BENCHES)}")
    if len(points) < 3:
        raise PlotInputError(f"{len(points)} supplies at {corner}, a curve needs at least 3")

    table = {name: [] for name in ("supply", "rail", *MARGIN_BENCHES)}
    for supply in sorted(points):
        rails = [rail for rail, _ in points[supply].values()]
        if max(rails) - min(rails) > RAIL_AGREEMENT:
            raise PlotInputError(f"{corner}, {supply} V: the benches found rails of {min(rails)} to {max(rails)} V")
        table["supply"].append(supply)
        table["rail"].append(points[supply]["icrit"][0])
        for bench, (_, value) in points[supply].items():
            table[bench].append(value)
    return {name: np.array(values) for name, values in table.items()}


# ----------------------------------------------------------------------------
#  Wake waveforms
# ----------------------------------------------------------------------------

def read_waves(path, columns=WAKE_COLUMNS, min_rows=10):
    """Named columns of an ngspice wrdata file written under wr_vecnames."""
    text = read_text(path, "ascii", "; the wake run writes it")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise PlotInputError(f"{path}: empty")

    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise PlotInputError(f"{path}: no column {', '.join(missing)} (has {' '.join(lines[0])})")

    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(names):
            raise PlotInputError(f"{path}:{number}: {len(tokens)} columns, expected {len(names)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError as error:
            raise PlotInputError(f"{path}:{number}: not a number") from error
        if not all(map(math.isfinite, values)):
            raise PlotInputError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise PlotInputError(f"{path}: {len(rows)} rows, expected at least {min_rows}")

    table = np.array(rows)
    waves = {name: table[:, names.index(name)] for name in columns}
    if np.any(np.diff(waves["time"]) <= 0):
        raise PlotInputError(f"{path}: time does not rise")
    return waves


# ----------------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------------

def plot_icrit(samples, output):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    jitter = np.random.default_rng(JITTER_SEED)

    for position, (corner, values) in enumerate(samples.items()):
        spread = jitter.uniform(-0.18, 0.18, len(values))
        axes.plot(position + spread, values, "o", markersize=3, alpha=0.6, color="C0")
        axes.plot([position - 0.3, position + 0.3], [values.min()] * 2, color="C3", linewidth=1.2)
        axes.annotate(f"{values.min():.0f}", (position + 0.32, values.min()),
                      va="center", fontsize=8, color="C3")

    axes.axhline(ICRIT_LIMIT, color="black", linestyle="--", linewidth=1.0)
    axes.annotate(f"limit {ICRIT_LIMIT:.0f} nA", (-0.45, ICRIT_LIMIT), xytext=(0, 4),
                  textcoords="offset points", fontsize=8)
    counts = sorted({len(values) for values in samples.values()})
    labels = [corner for corner in samples]
    axes.set_xticks(range(len(labels)), labels)
    axes.set_xlim(-0.5, len(labels) - 0.2)
    axes.set_ylim(0.0, 1.08 * max(values.max() for values in samples.values()))
    axes.set_xlabel("corner, 1.08 V")
    axes.set_ylabel("critical current (nA)")
    axes.set_title(f"Critical current, {'/'.join(map(str, counts))} mismatch samples per corner",
                   fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    _save(figure, output)


def plot_vret(rails, output):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    corners = list(rails)
    values = [rails[corner] for corner in corners]

    axes.bar(range(len(corners)), values, width=0.55, color="C0")
    for position, value in enumerate(values):
        axes.annotate(f"{value:.3f}", (position, value), xytext=(0, 3),
                      textcoords="offset points", ha="center", fontsize=8)

    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylim(0.0, 1.0)
    axes.set_xlabel("corner, own supply and temperature")
    axes.set_ylabel("VDDA in sleep (V)")
    axes.set_title("Retention rail set by the clamp", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    _save(figure, output)


def plot_wake(waves, output):
    time = waves["time"] * 1e9
    panels = [
        ("SLEEP", [("v(sleep)", "SLEEP")]),
        ("rails", [("v(xmacro.xcore.vdda)", "VDDA"), ("v(xmacro.xcore.vddp)", "VDDP")]),
        ("READY", [("v(ready)", "READY")]),
        ("Q0", [("v(q0)", "Q0")]),
    ]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI)

    for panel, (label, traces) in zip(axes, panels):
        for column, name in traces:
            panel.plot(time, waves[column], linewidth=1.0, label=name)
        panel.set_ylabel(f"{label} (V)", fontsize=8)
        panel.tick_params(labelsize=8)
        panel.grid(True, linewidth=0.3)
        if len(traces) > 1:
            panel.legend(fontsize=7, loc="lower right")

    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Wake sequence", fontsize=10)
    _save(figure, output)


def plot_margin(sweep, rails, output):
    figure, current_axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    time_axes = current_axes.twinx()

    current_axes.semilogy(sweep["rail"], sweep["icrit"], "o-", color="C0", markersize=4,
                          label="critical current, rail held")
    current_axes.semilogy(sweep["rail"], sweep["icrit_clamp"], "s-", color="C1", markersize=4,
                          label="critical current, rail on its clamp")
    time_axes.plot(sweep["rail"], sweep["tcrit"], "^-", color="C2", markersize=4,
                   label="critical time, rail on its clamp")
    current_axes.axhline(ICRIT_LIMIT, color="black", linestyle="--", linewidth=0.8)
    time_axes.axhline(1.0, color="C2", linestyle=":", linewidth=0.8)

    # rail that each corner's clamp sets at its own supply
    for index, (corner, rail) in enumerate(sorted(rails.items(), key=lambda item: item[1])):
        current_axes.axvline(rail, color="grey", linewidth=0.6)
        current_axes.annotate(corner, (rail, 1.0), xycoords=("data", "axes fraction"),
                              xytext=(2, -10 - 9 * (index % 2)), textcoords="offset points",
                              fontsize=7, color="grey")

    current_axes.set_xlabel(f"VDDA in sleep at {MARGIN_CORNER} (V), supply "
                            f"{sweep['supply'].min():.2f} to {sweep['supply'].max():.2f} V")
    current_axes.set_ylabel("critical current (nA)")
    time_axes.set_ylabel("critical time (ns)")
    time_axes.set_ylim(0.0, 1.15 * sweep["tcrit"].max())
    lines = current_axes.get_legend_handles_labels()
    more = time_axes.get_legend_handles_labels()
    current_axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="center left")
    current_axes.set_title(f"Retention margin against the rail, nominal cell at {MARGIN_CORNER}", fontsize=10)
    current_axes.grid(True, which="both", linewidth=0.3)
    _save(figure, output)


def _save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

PLOTS = ("icrit", "vret", "wake", "margin")


def main(argv=None):
    here = os.path.dirname(os.path.abspath(__file__))
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/tyrsleepram")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--out", default=here)
    parser.add_argument("--wake-corner", default=WAKE_CORNER)
    parser.add_argument("--wake-file", help="waveform file in place of the run's own")
    parser.add_argument("--sweep", nargs="+", default=[],
                        help="runs of icrit, icrit_clamp and tcrit at tt with the supply moved, for margin")
    arguments = parser.parse_args(argv)
    if "margin" in arguments.only and not arguments.sweep:
        parser.error("the margin plot needs --sweep")

    # Every input is read before any plot is drawn, so a failed run leaves
    # the committed pictures as they were.
    samples = rails = waves = sweep = None
    try:
        if {"icrit", "vret", "margin"} & set(arguments.only):
            records = read_values(os.path.join(arguments.run, "spec", "values.csv"))
            if "icrit" in arguments.only:
                samples = critical_currents(records)
            if {"vret", "margin"} & set(arguments.only):
                rails = rail_voltages(records)
        if "margin" in arguments.only:
            sweep = margin_sweep(arguments.sweep)
        if "wake" in arguments.only:
            path = arguments.wake_file or os.path.join(
                arguments.run, "spec", "wake", arguments.wake_corner, WAKE_FILE)
            waves = read_waves(path)
    except PlotInputError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    if samples is not None:
        plot_icrit(samples, os.path.join(arguments.out, "icrit_distribution.png"))
    if rails is not None and "vret" in arguments.only:
        plot_vret(rails, os.path.join(arguments.out, "vret_corners.png"))
    if sweep is not None:
        plot_margin(sweep, rails, os.path.join(arguments.out, "margin_rail.png"))
    if waves is not None:
        plot_wake(waves, os.path.join(arguments.out, "wake_sequence.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_FROM = "build/signoff/rodlin"
CORNERS = ("tt_027C_1v80", "ss_n20C_1v65", "ff_085C_1v95")
COLOURS = {"tt_027C_1v80": "tab:blue", "ss_n20C_1v65": "tab:orange", "ff_085C_1v95": "tab:red"}

TARGET_V = 5.5
SETTLED_V = 5.39
EN_THRESHOLD_V = 0.9
RISE_LIMIT_US = 20
RIPPLE_LIMIT_MV = 100
TRIM_LIMIT_PCT = 8

# Measurement window of benches/regulation.sp
WINDOW_FROM_US = 2.0
WINDOW_TO_US = 8.0

# Waveform files written by the start-up and regulation decks, with their columns
WAVES = {
    "startup": ("startup_vout.txt", ("time", "vout", "en")),
    "regulation": ("regulation_vout.txt", ("time", "vout")),
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SIZE_INCHES = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def say(text):
    print(text, flush=True)


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_folder_name(where):
    """Return the folder name that signoff gives a run, such as ss_n20C_1v65_sample_3."""
    return re.sub(r"[^\w.+-]", "_", where)


def bench_output(folders, bench):
    """Return the output folder that holds the runs of a bench.

    A sign-off run keeps every bench under FOLDER/spec, while signoff sim
    leaves each bench in its own FOLDER.sim.BENCH beside it, so both are tried.
    """
    tried = []
    for folder in map(Path, folders):
        for candidate in (folder, folder.with_name(f"{folder.name}.sim.{bench}")):
            tried.append(candidate)
            if (candidate / "spec" / bench).is_dir():
                return candidate
    raise PlotError(f"no runs of bench {bench}: none of {', '.join(show(path / 'spec' / bench) for path in tried)} exists")


def read_values(output):
    """Return {row: {where: value}} from the output folder's spec/values.csv."""
    path = output / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {show(path)}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{show(path)} does not begin with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise PlotError(f"{show(path)}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value = line[:3]
        try:
            values.setdefault(row, {})[where] = float(value)
        except ValueError:
            raise PlotError(f"{show(path)}, line {number}: {value!r} is not a number") from None
    return values


def read_wave(path, columns):
    """Return {column: [values]} of a wrdata file with a header line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {show(path)}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PlotError(f"{show(path)} is not text") from None
    if not lines or len(lines[0].split()) != len(columns) or not lines[0].split()[0].endswith("time"):
        raise PlotError(f"{show(path)} has no header of {len(columns)} columns beginning with the time")
    data = {column: [] for column in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{show(path)}, line {number}: not a row of numbers") from None
        if len(numbers) != len(columns) or not all(map(math.isfinite, numbers)):
            raise PlotError(f"{show(path)}, line {number}: {len(numbers)} values, not {len(columns)} finite ones")
        if data["time"] and numbers[0] <= data["time"][-1]:
            raise PlotError(f"{show(path)}, line {number}: the time does not increase")
        for column, value in zip(columns, numbers):
            data[column].append(value)
    if len(data["time"]) < 10:
        raise PlotError(f"{show(path)} holds {len(data['time'])} points, too few for a plot")
    return data


def bench_waves(folders, bench):
    """Return the output folder, its values and {corner: wave} of a bench at every corner."""
    name, columns = WAVES[bench]
    output = bench_output(folders, bench)
    values = read_values(output)
    waves = {}
    for corner in CORNERS:
        path = output / "spec" / bench / corner / name
        waves[corner] = read_wave(path, columns)
        say(f"  {bench} {corner}: {len(waves[corner]['time'])} points from {show(path.parent)}")
    return output, values, waves


def trim_thresholds(folders):
    """Return {corner: (code 0 values, code 31 values)} of every mismatch sample."""
    output = bench_output(folders, "trimrange")
    values = read_values(output)
    spread = {}
    for corner in CORNERS:
        pattern = re.compile(rf"{re.escape(corner)}( sample \d+)?")
        found = []
        for row in ("trim_range_low", "trim_range_high"):
            found.append({where: value for where, value in values.get(row, {}).items() if pattern.fullmatch(where)})
        if not found[0] or found[0].keys() != found[1].keys():
            raise PlotError(f"{show(output / 'spec' / 'values.csv')} lacks code 0 and code 31 values of the same runs at {corner}")
        for where in found[0]:
            folder = output / "spec" / "trimrange" / run_folder_name(where)
            if not folder.is_dir():
                raise PlotError(f"{show(folder)}, the run folder of {where}, is missing")
        spread[corner] = (list(found[0].values()), list(found[1].values()))
        say(f"  trimrange {corner}: {len(found[0])} runs in {show(output / 'spec' / 'trimrange')}")
    return spread


def crossing_time(time, values, level):
    """Return the first time that values rises through level, interpolated."""
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def figure_label(corner, value, text):
    return f"{corner}, {text.format(value)}" if value is not None else corner


def new_figure(pyplot):
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.grid(True, color="0.88", linewidth=0.6)
    return figure, axes


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    say(f"wrote {show(path)} ({path.stat().st_size // 1024} kB)")


def plot_startup(pyplot, folders, path):
    say("start-up")
    output, values, waves = bench_waves(folders, "startup")
    figure, axes = new_figure(pyplot)
    start_us, end_us = 0.0, RISE_LIMIT_US
    for corner, wave in waves.items():
        enabled = crossing_time(wave["time"], wave["en"], EN_THRESHOLD_V)
        if enabled is None:
            raise PlotError(f"EN never rises through {EN_THRESHOLD_V} V in the start-up run at {corner}")
        time_us = [(time - enabled) * 1e6 for time in wave["time"]]
        start_us, end_us = min(start_us, time_us[0]), max(end_us, time_us[-1])
        rise = values.get("rise_time", {}).get(corner)
        if rise is None:
            say(f"  startup {corner}: no rise time in {show(output / 'spec' / 'values.csv')}")
        axes.plot(time_us, wave["vout"], color=COLOURS[corner], linewidth=1.0, label=figure_label(corner, rise, "rise {:.1f} us"))
    axes.axhline(SETTLED_V, color="0.3", linestyle="--", linewidth=0.8, label=f"{SETTLED_V} V, 2 % below {TARGET_V} V")
    axes.axvline(RISE_LIMIT_US, color="0.3", linestyle=":", linewidth=1.0, label=f"{RISE_LIMIT_US} us limit")
    axes.set_xlim(start_us, end_us)
    axes.set_ylim(0, 6)
    axes.set_xlabel("time from EN (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Start-up into 2 pF")
    axes.legend(loc="lower right", fontsize=8)
    save(pyplot, figure, path)


def plot_ripple(pyplot, folders, path):
    say("regulation")
    output, values, waves = bench_waves(folders, "regulation")
    figure, panels = pyplot.subplots(len(CORNERS), 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI)
    limit_v = RIPPLE_LIMIT_MV / 1000
    for axes, (corner, wave) in zip(panels, waves.items()):
        window = [(time * 1e6, vout) for time, vout in zip(wave["time"], wave["vout"]) if WINDOW_FROM_US <= time * 1e6 <= WINDOW_TO_US]
        if len(window) < 10 or window[-1][0] < WINDOW_TO_US - 0.01:
            raise PlotError(f"the regulation run at {corner} does not cover {WINDOW_FROM_US} to {WINDOW_TO_US} us")
        time_us, vout = zip(*window)
        ripple = values.get("ripple", {}).get(corner)
        if ripple is None:
            say(f"  regulation {corner}: no ripple in {show(output / 'spec' / 'values.csv')}")

        # Shade the limit as a band from the lowest point, so VOUT must stay inside it
        lowest = min(vout)
        axes.axhspan(lowest, lowest + limit_v, color="0.92", linewidth=0)
        axes.plot(time_us, vout, color=COLOURS[corner], linewidth=0.8, label=figure_label(corner, ripple, "{:.0f} mV p-p"))
        axes.set_ylim(lowest - 0.1 * limit_v, lowest + 1.25 * limit_v)
        axes.yaxis.set_major_locator(pyplot.MultipleLocator(0.05))
        axes.grid(True, color="0.85", linewidth=0.5)
        axes.legend(loc="upper left", fontsize=8, frameon=False, ncol=2, handlelength=1.2)
    panels[0].set_title(f"VOUT in regulation, 2 pF (grey: {RIPPLE_LIMIT_MV} mV p-p limit)")
    panels[-1].set_xlabel("time (us)")
    panels[-1].set_xlim(WINDOW_FROM_US, WINDOW_TO_US)
    figure.supylabel("VOUT (V)", fontsize=9)
    save(pyplot, figure, path)


def plot_trim_spread(pyplot, folders, path):
    say("trim range")
    spread = trim_thresholds(folders)
    figure, axes = new_figure(pyplot)
    for position, (corner, (code0, code31)) in enumerate(spread.items()):
        # Spread the samples across the corner's column in their order
        offsets = [0.6 * (index + 0.5) / len(code0) - 0.3 for index in range(len(code0))]
        columns = [position + offset for offset in offsets]
        axes.scatter(columns, code31, color=COLOURS[corner], marker="^", s=16, label="code 31" if position == 0 else None)
        axes.scatter(columns, code0, color=COLOURS[corner], marker="v", s=16, label="code 0" if position == 0 else None)
        say(f"  trimrange {corner}: code 0 from {min(code0):.2f} to {max(code0):.2f} %, code 31 from {min(code31):.2f} to {max(code31):.2f} %")
    for limit in (TRIM_LIMIT_PCT, -TRIM_LIMIT_PCT):
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
        axes.annotate(f"{limit:+d} % limit", (len(spread) - 0.5, limit), xytext=(-3, 4 if limit > 0 else -11),
                      textcoords="offset points", ha="right", fontsize=8, color="0.3")
    highest = max(abs(value) for pair in spread.values() for values in pair for value in values)
    axes.set_ylim(-highest - 2, highest + 2)
    axes.set_xlim(-0.5, len(spread) - 0.5)
    axes.set_xticks(range(len(spread)), [f"{corner}\n{len(pair[0])} samples" for corner, pair in spread.items()])
    axes.grid(False, axis="x")
    axes.set_xlabel("corner")
    axes.set_ylabel(f"threshold against {TARGET_V} V (%)")
    axes.set_title("Untrimmed thresholds at codes 0 and 31, mismatch samples")
    legend = axes.legend(loc="center left", fontsize=8)
    for handle in legend.legend_handles:
        handle.set_color("0.3")
    save(pyplot, figure, path)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("folders", nargs="*", default=[DEFAULT_FROM],
                        help=f"sign-off output folders, searched in order (default {DEFAULT_FROM})")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    args = parser.parse_args()
    try:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        say(f"error: {sys.executable} has no matplotlib (install python3-matplotlib)")
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    pyplot.rcParams.update({"font.size": 9, "axes.titlesize": 10})
    try:
        plot_startup(pyplot, args.folders, out / "startup.png")
        plot_ripple(pyplot, args.folders, out / "ripple.png")
        plot_trim_spread(pyplot, args.folders, out / "trim_spread.png")
    except PlotError as error:
        say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

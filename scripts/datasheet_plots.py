#!/usr/bin/env python3
"""Draws the datasheet's plots from recorded signoff sim runs and the flip-worth run."""

import argparse
import math
import pathlib
import re
import sys

import flip_worth

CORNER_TEMP = {"ss": -40.0, "tt": 25.0, "ff": 105.0}
COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}
SLOW_VDD = (0.9, 1.08, 1.2, 1.32)
FAST_VDD = (1.08, 1.2, 1.32)
AGREE = 0.005             # two runs of one point must agree this closely
SIZE = (7.2, 3.3)
DPI = 100


class RunError(ValueError):
    pass


# RECORDED RUNS

def conditions(name):
    """Corner and settings of a run folder, such as ss_temp_-40_tsel_0.0_vdd_0.9."""
    corner, *rest = name.split("_")
    if len(rest) % 2:
        raise RunError(f"run folder {name!r} does not name its settings in pairs")
    return corner, dict(zip(rest[::2], rest[1::2]))


def figure(log, name):
    """A figure that the run printed exactly once as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", pathlib.Path(log).read_text(), re.M)
    if len(found) != 1:
        raise RunError(f"{log}: {name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise RunError(f"{log}: {name} = {found[0]!r}") from None


def runs(folder, bench):
    """(corner, settings, run folder) for every run of a bench in a recorded signoff sim folder."""
    where = pathlib.Path(folder) / "spec" / bench
    if not where.is_dir():
        raise RunError(f"{folder} holds no runs of {bench}")
    for run in sorted(where.iterdir()):
        yield (*conditions(run.name), run)


def sweep(folders, bench, name, expected, optional=()):
    """A figure at each (corner, tsel, vdd), at the corner's own temperature. A point recorded twice must
    agree, every expected point must be there, and optional points are kept where they were run."""
    points = {}
    for folder in folders:
        for corner, settings, run in runs(folder, bench):
            if corner not in CORNER_TEMP or float(settings.get("temp", CORNER_TEMP[corner])) != CORNER_TEMP[corner]:
                continue
            key = (corner, round(float(settings["tsel"])), float(settings["vdd"]))
            value = figure(run / "run.log", name)
            if key in points and abs(points[key][0] - value) > AGREE * abs(value):
                raise RunError(f"{name} at {key}: {points[key][0]} in {points[key][1]}, {value} in {folder}")
            points.setdefault(key, (value, str(folder)))
    missing = sorted(set(expected) - set(points))
    if missing:
        raise RunError(f"{name}: no run at {missing}")
    return {key: points[key] for key in [*expected, *optional] if key in points}


def sweep_keys(corners=tuple(CORNER_TEMP), fast=tuple(CORNER_TEMP)):
    return ([(corner, 0, vdd) for corner in corners for vdd in SLOW_VDD]
            + [(corner, 1, vdd) for corner in fast for vdd in FAST_VDD])


def temperature(log):
    found = re.findall(r"^Doing analysis at TEMP = (\S+)", pathlib.Path(log).read_text(), re.M)
    if not found:
        raise RunError(f"{log}: no analysis temperature")
    return float(found[0])


def samples(folder, bench, corner, vdd, name):
    """Every sample's figure at one corner and supply, and the temperature that they ran at."""
    found = [run for corner_found, settings, run in runs(folder, bench)
             if corner_found == corner and float(settings["vdd"]) == vdd and "sample" in settings]
    if len(found) < 2:
        raise RunError(f"{folder}: {len(found)} samples of {bench} at {corner}, {vdd} V")
    temps = {temperature(run / "run.log") for run in found}
    if len(temps) != 1:
        raise RunError(f"{folder}: samples of {bench} at {corner} ran at {sorted(temps)} C")
    return [figure(run / "run.log", name) for run in found], temps.pop()


def recorded_row(folder, row, where):
    """The lower figure of a 3-sigma row in the run's values.csv, for the given conditions."""
    lines = (pathlib.Path(folder) / "spec" / "values.csv").read_text().splitlines()
    found = [float(line.rsplit(",", 3)[1]) for line in lines if line.startswith(f"{row},") and f'"{where}' in line]
    if not found:
        raise RunError(f"{folder}: no {row} at {where}")
    return min(found)


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, fig, out, sources):
    fig.text(0.01, 0.01, "Runs: " + ", ".join(sources), fontsize=5.5, color="0.35", wrap=True)
    fig.savefig(out, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def sources_of(points):
    return sorted({folder for _, folder in points.values()})


def plot_sweep(access_folders, energy_folders, out):
    access = sweep(access_folders, "access", "access_ns", sweep_keys())
    # Fast-timing energy is required at tt alone, where the specification states the row.
    energy = sweep(energy_folders, "energy", "read_pj", sweep_keys(fast=("tt",)), optional=sweep_keys(corners=(), fast=("ss", "ff")))
    plt = pyplot()
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.9, bottom=0.27, wspace=0.28)
    for axis, points, label in ((axes[0], access, "read access (ns)"), (axes[1], energy, "read energy (pJ)")):
        for corner in CORNER_TEMP:
            for tsel, vdds, style, timing in ((0, SLOW_VDD, "o-", "slow"), (1, FAST_VDD, "s--", "fast")):
                vdds = [vdd for vdd in vdds if (corner, tsel, vdd) in points]
                axis.plot(vdds, [points[corner, tsel, vdd][0] for vdd in vdds], style, color=COLOURS[corner],
                          markersize=3.5, linewidth=1, label=f"{corner}, {timing} timing")
        axis.set_xlabel("VDD (V)")
        axis.set_ylabel(label)
    axes[0].plot([0.9], [10], "kv", markersize=5, label="limit, slow timing at ss")
    axes[0].plot([1.08], [4], "k^", markersize=5, label="limit, fast timing at ss")
    axes[0].set_ylim(0, 11)
    axes[1].axhline(2.0, color="k", linestyle=":", linewidth=1, label="limit at tt, 1.2 V")
    axes[0].legend(fontsize=5.5, ncol=2, loc="upper right")
    axes[1].legend(fontsize=5.5, ncol=2, loc="lower right", handles=axes[1].get_legend_handles_labels()[0][-1:])
    axes[0].set_title("Access, clock at the pin to the last Q", fontsize=8)
    axes[1].set_title("Energy of one read in which every Q toggles", fontsize=8)
    save(plt, fig, out, sources_of(access) + [folder for folder in sources_of(energy) if folder not in sources_of(access)])
    return access, energy


def plot_leakage(folders, out):
    series = {}
    for folder in folders:
        for corner, settings, run in runs(folder, "leak"):
            label = f"{corner}, {float(settings['vdd']):g} V"
            series.setdefault(label, []).append((float(settings["temp"]), figure(run / "run.log", "leak_na_per_bit")))
    if not series:
        raise RunError("no leakage runs")
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(SIZE[0] * 0.6, SIZE[1]))
    fig.subplots_adjust(left=0.15, right=0.97, top=0.9, bottom=0.27)
    for label, points in sorted(series.items()):
        points.sort()
        axis.plot(*zip(*points), "o-", markersize=3.5, linewidth=1, label=label,
                  color=COLOURS.get(label.split(",")[0], "0.3"))
    axis.plot([105], [30], "kv", markersize=5, label="limit at ff, 1.32 V, 105 C")
    axis.set_yscale("log")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("standby current per bit (nA)")
    axis.set_title("Standby leakage, clock low, CE low", fontsize=8)
    axis.legend(fontsize=6)
    save(plt, fig, out, [str(folder) for folder in folders])
    return series


def plot_margins(folder, out):
    snm, snm_temp = samples(folder, "snm", "ff", 0.9, "read_snm_mv")
    trip, trip_temp = samples(folder, "write", "sf", 0.9, "trip_mv")
    rows = [(row, where, values, recorded_row(folder, row, where))
            for row, where, values in (("read_snm", "ff vdd=0.9", snm), ("write_margin", "sf vdd=0.9", trip))]
    plt = pyplot()
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.9, bottom=0.27, wspace=0.25)
    for axis, (row, where, values, recorded), limit, title in zip(
            axes, rows, (50, 100), (f"Read SNM at ff, 0.9 V, {snm_temp:g} C", f"Write trip at sf, 0.9 V, {trip_temp:g} C")):
        axis.hist(values, bins=20, color="0.6", edgecolor="0.3", linewidth=0.5)
        axis.axvline(recorded, color="tab:blue", linewidth=1.2, label=f"mean - 3 sigma {recorded:.1f} mV")
        axis.axvline(limit, color="k", linestyle=":", linewidth=1.2, label=f"limit {limit} mV")
        axis.set_xlabel("mV")
        axis.set_ylabel(f"samples of {len(values)}")
        axis.set_title(title, fontsize=8)
        axis.legend(fontsize=6, loc="upper left")
    save(plt, fig, out, [str(folder)])
    return {row: recorded for row, _, _, recorded in rows}


def butterfly_curves(path):
    """(xl, yl, xr, yr) of every point of the butterfly run's wrdata table."""
    points = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 8:
            raise RunError(f"{path}:{number}: expected 8 columns")
        points.append(tuple(float(fields[k]) for k in (1, 3, 5, 7)))
    if len(points) < 100:
        raise RunError(f"{path}: {len(points)} points")
    return points


def lobes(points, vdd):
    """For each lobe, the largest square between the curves: its side and its two corners."""
    best = {}
    for xl, yl, xr, yr in points:
        if not (0 <= xl <= vdd and 0 <= yr <= vdd):
            continue
        side = ((xl + yl) - (xr + yr)) / 2
        lobe = "upper" if side > 0 else "lower"
        if abs(side) > best.get(lobe, (0,))[0]:
            best[lobe] = (abs(side), (xl, yl), (xr, yr))
    if set(best) != {"upper", "lower"}:
        raise RunError("the butterfly has only one lobe")
    return best


def plot_butterfly(folder, out):
    found = [(corner, settings, run) for corner, settings, run in runs(folder, "butterfly")]
    if len(found) != 1:
        raise RunError(f"{folder}: {len(found)} butterfly runs")
    corner, settings, run = found[0]
    vdd = float(settings["vdd"])
    points = butterfly_curves(run / "butterfly.txt")
    squares = lobes(points, vdd)
    snm_mv = 1000 * min(side for side, _, _ in squares.values())
    printed = figure(run / "run.log", "read_snm_mv")
    if abs(snm_mv - printed) > 0.5:
        raise RunError(f"{run}: squares give {snm_mv:.1f} mV, the deck printed {printed:.1f} mV")
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(SIZE[0] * 0.5, SIZE[1] * 1.1))
    fig.subplots_adjust(left=0.17, right=0.95, top=0.9, bottom=0.25)
    inside = [point for point in points if 0 <= point[0] <= vdd and 0 <= point[3] <= vdd]
    axis.plot([p[0] for p in inside], [p[1] for p in inside], color="tab:blue", linewidth=1, label="q against qb")
    axis.plot([p[2] for p in inside], [p[3] for p in inside], color="tab:red", linewidth=1, label="qb against q")
    for side, first, second in squares.values():
        x0, y0 = min(first[0], second[0]), min(first[1], second[1])
        axis.add_patch(plt.Rectangle((x0, y0), side, side, fill=False, edgecolor="0.3", linewidth=0.8))
    axis.set_xlim(0, vdd)
    axis.set_ylim(0, vdd)
    axis.set_aspect("equal")
    axis.set_xlabel("qb (V)")
    axis.set_ylabel("q (V)")
    temp = temperature(run / "run.log")
    axis.set_title(f"Read butterfly, nominal cell, {corner}, {vdd:g} V, {temp:g} C\nsmaller square {snm_mv:.1f} mV",
                   fontsize=7)
    axis.legend(fontsize=6, loc="upper right")
    save(plt, fig, out, [str(folder)])
    return snm_mv


def plot_flip(folder, out):
    figures = flip_worth.summary(folder)
    cycles, ones = flip_worth.load_counts(pathlib.Path(folder) / "cells.txt")
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(SIZE[0] * 0.7, SIZE[1]))
    fig.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.27)
    bins = [k * 2.5 for k in range(41)]
    for name, colour, label in (("plain", "0.55", "without flipping"), ("flipped", "tab:blue", "with flipping")):
        shares = [100 * share for share in flip_worth.shares(cycles, ones[name])]
        axis.hist(shares, bins=bins, histtype="stepfilled" if name == "plain" else "step", color=colour,
                  linewidth=1.2, alpha=0.8,
                  label=f"{label}, worst {figures[f'worst_{name}_pct']:.1f}% ({figures[f'worst_{name}_cell']})")
    axis.axvline(50, color="k", linestyle=":", linewidth=1)
    axis.set_ylim(0, axis.get_ylim()[1] * 1.3)
    axis.set_xlim(0, 100)
    axis.set_xlabel("share of time at 1 (%)")
    axis.set_ylabel("cells of 256")
    axis.set_title(f"Synthetic trace of {figures['accesses']:,} accesses, model", fontsize=8)
    axis.legend(fontsize=6, loc="upper left")
    save(plt, fig, out, [str(folder)])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    command = commands.add_parser("sweep", help="access and read energy against VDD")
    command.add_argument("--access", nargs="+", required=True)
    command.add_argument("--energy", nargs="+", required=True)
    for name, help_text in (("leakage", "standby leakage against temperature"), ("margins", "read SNM and write trip samples"),
                            ("butterfly", "the read butterfly"), ("flip", "share of time at 1 of every cell")):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("runs", nargs="+" if name == "leakage" else None)
    for command in commands.choices.values():
        command.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        if arguments.plot == "sweep":
            plot_sweep(arguments.access, arguments.energy, arguments.out)
        elif arguments.plot == "leakage":
            plot_leakage(arguments.runs, arguments.out)
        else:
            {"margins": plot_margins, "butterfly": plot_butterfly, "flip": plot_flip}[arguments.plot](arguments.runs, arguments.out)
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")
    size = pathlib.Path(arguments.out).stat().st_size
    print(f"{arguments.out}: {size // 1024} kB")


if __name__ == "__main__":
    main()

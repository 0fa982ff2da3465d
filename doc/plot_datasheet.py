#!/usr/bin/env python3
"""Datasheet plots.

Generates doc/threshold_light.png, doc/photoreceptor_dc.png, doc/step_response.png,
doc/threshold_histogram.png and doc/fan_events.png from one whole sign-off run
(default build/signoff/lervia). Each plot's title names the run folder it came from.
The rows come from the run's spec/values.csv; the curves are the figures that the
model bench printed at each corner (spec/model/CORNER/command.log) and the mismatch
samples of the threshold bench (spec/threshold/tt_sample_N/run.log).
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
BACKGROUNDS = [2e-11, 6.3e-11, 2e-10, 6.3e-10, 2e-9, 6.3e-9, 2e-8, 6.3e-8, 2e-7]
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.eE+-]+)$")
SAMPLE = re.compile(r"^(on|off)\s*=\s*(-?[0-9.eE+-]+)")


class PlotError(Exception):
    pass


def figures(run, bench, corner):
    path = run / "spec" / bench / corner / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    values = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise PlotError(f"{path} holds no figures")
    return values


def rows(run):
    path = run / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            return list(csv.DictReader(file))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")


def need(values, name, where):
    if name not in values:
        raise PlotError(f"{where} has no figure {name}")
    return values[name]


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


# Photoreceptor DC transfer at each corner
def plot_dc(run, label, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        values = figures(run, "model", corner)
        levels = [need(values, f"dc_{i}_mv", f"model at {corner}") for i in range(len(BACKGROUNDS))]
        axis.semilogx(BACKGROUNDS, levels, STYLES[corner], marker="o", markersize=3, label=corner)
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("photoreceptor output (mV)")
    axis.set_title(f"Photoreceptor DC transfer, {label}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, out)


# Both thresholds against photocurrent at each corner
def plot_thresholds(run, label, out):
    found = {}
    for row in rows(run):
        if row["row"] not in ("threshold_on", "threshold_off"):
            continue
        where = row["where"].split()
        if len(where) != 2 or not where[1].startswith("background="):
            raise PlotError(f"values.csv: threshold row at '{row['where']}' names no background")
        key = (row["row"], where[0])
        found.setdefault(key, []).append((float(where[1].split("=")[1]), float(row["value"])))
    fig, axis = plt.subplots(figsize=(5.5, 3.6))
    axis.axhspan(0.16, 0.24, color="0.9", zorder=0)
    colours = {"threshold_on": "tab:red", "threshold_off": "tab:blue"}
    for name, colour in colours.items():
        for corner in CORNERS:
            points = sorted(found.get((name, corner), []))
            if len(points) < 2:
                raise PlotError(f"values.csv has fewer than two backgrounds of {name} at {corner}")
            currents, values = zip(*points)
            axis.semilogx(currents, values, STYLES[corner], color=colour, marker="o",
                          markersize=3, label=f"{name.split('_')[1].upper()} {corner}")
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("contrast threshold (ln I)")
    axis.set_ylim(0.14, 0.26)
    axis.set_title(f"Thresholds over the light range, {label}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(fig, out)


# Photoreceptor response to a step of 1.32 at three backgrounds
def plot_steps(run, label, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.6))
    colours = {"20pa": "tab:blue", "200pa": "tab:orange", "2na": "tab:green"}
    names = {"20pa": "20 pA", "200pa": "200 pA", "2na": "2 nA"}
    for corner in CORNERS:
        values = figures(run, "model", corner)
        for key, colour in colours.items():
            points = sorted((int(name.split("_")[2][:-2]), value) for name, value in values.items()
                            if name.startswith(f"step_{key}_"))
            if not points:
                raise PlotError(f"model at {corner} has no step figures for {names[key]}")
            times, shares = zip(*points)
            axis.plot(times, shares, STYLES[corner], color=colour,
                      label=f"{names[key]}" if corner == "tt" else None)
    axis.set_xlabel("time after the step (us)")
    axis.set_ylabel("share of the settled change")
    axis.set_title(f"Photoreceptor step of 1.32, tt solid, ss_cold dashed, ff_hot dotted\n{label}",
                   fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, out)


# Thresholds of the mismatch samples at tt
def plot_histogram(run, label, out):
    samples = {"on": [], "off": []}
    folders = sorted((run / "spec" / "threshold").glob("tt_sample_*"))
    if not folders:
        raise PlotError(f"{run} has no mismatch samples of the threshold bench")
    for folder in folders:
        found = {}
        for line in (folder / "run.log").read_text().splitlines():
            match = SAMPLE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
        if set(found) != {"on", "off"}:
            raise PlotError(f"{folder / 'run.log'} lacks the on or off threshold")
        for key, value in found.items():
            samples[key].append(value)
    fig, axis = plt.subplots(figsize=(5.5, 3.6))
    bins = [0.14 + 0.005 * i for i in range(25)]
    for key, colour in (("on", "tab:red"), ("off", "tab:blue")):
        data = samples[key]
        mean = sum(data) / len(data)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in data) / (len(data) - 1))
        axis.hist(data, bins=bins, alpha=0.6, color=colour,
                  label=f"{key.upper()}: mean {mean:.3f}, sigma {sigma:.4f}")
    axis.axvspan(0.16, 0.24, color="0.9", zorder=-1)
    axis.set_xlabel("contrast threshold (ln I)")
    axis.set_ylabel(f"samples of {len(folders)}")
    axis.set_title(f"Threshold mismatch at tt, 2 nA, {label}", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, out)


# Events per wedge of the fan for each polarity and corner
def plot_fan(run, label, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.6))
    width = 0.13
    highest = 0
    for index, corner in enumerate(CORNERS):
        values = figures(run, "model", corner)
        for offset, polarity, hatch in ((0, "on", None), (1, "off", "//")):
            counts = [need(values, f"fan_wedge{w}_{polarity}", f"model at {corner}") for w in range(6)]
            position = [w + (2 * index + offset - 2.5) * width for w in range(6)]
            highest = max(highest, max(counts))
            axis.bar(position, counts, width, hatch=hatch, color=f"C{index}", edgecolor="k",
                     linewidth=0.4, label=f"{corner} {polarity.upper()}")
    axis.set_ylim(0, highest * 1.45)
    axis.set_xticks(range(6))
    axis.set_xlabel("wedge entered (its leading border)")
    axis.set_ylabel("requests in one revolution")
    axis.set_title(f"Fan of six wedges, shades 1.0 to 0.1, 10 rev/s, 2 nA, 8 x 8 model array\n{label}",
                   fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    save(fig, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/lervia",
                        help="folder of a whole signoff run")
    parser.add_argument("--label", default="signoff run of signoff/lervia.toml",
                        help="how the plots name their run")
    args = parser.parse_args()
    run = Path(args.run)
    rows(run)
    plots = [("threshold_light.png", plot_thresholds),
             ("photoreceptor_dc.png", plot_dc), ("step_response.png", plot_steps),
             ("threshold_histogram.png", plot_histogram), ("fan_events.png", plot_fan)]
    for name, plot in plots:
        print(f"plot_datasheet: writing doc/{name}")
        plot(run, args.label, Path("doc") / name)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)

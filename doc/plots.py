#!/usr/bin/env python3
"""Writes the datasheet's plots from a sign-off run: ring frequency against corner, counts before and after
tuning, and tuning trials over the model dies.

    python3 doc/plots.py [RUN]    RUN: the folder that signoff run left, build/signoff/auroraring by default
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = Path(__file__).resolve().parent
SIZE = (5.0, 3.0)
MODEL_RUN = "ss_cold_sample_1"


class PlotError(Exception):
    pass


def values(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    with open(path) as table:
        return list(csv.DictReader(table))


def at(rows, row, where):
    found = [float(item["value"]) for item in rows if item["row"] == row and item["where"] == where]
    if len(found) != 1:
        raise PlotError(f"{len(found)} values of {row} at {where}")
    return found[0]


def ring_frequency(rows, target):
    frequency = [at(rows, "ring_frequency_zero", corner) for corner in CORNERS]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(CORNERS, frequency, color="#4a78b0")
    axes.axhline(500, color="#c03030", linewidth=1, label="specification, 500 MHz")
    axes.axhline(245, color="#808080", linewidth=1, linestyle="--", label="8 Mb/s at a mean of 85, 245 MHz")
    axes.set_ylabel("ring node frequency (MHz)")
    axes.set_title("all-zero configuration, extracted core, nominal devices", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def counts(folder, target):
    untuned = np.loadtxt(folder / "dies/own.untuned", dtype=int, ndmin=1)
    tuned = np.loadtxt(folder / "dies/own.samples", dtype=int, ndmin=1)
    figure, axes = plt.subplots(figsize=SIZE)
    low = int(min(untuned.min(), tuned.min(), 70)) - 3
    top = int(max(untuned.max(), tuned.max(), 85)) + 3
    bins = np.arange(low, top + 1)
    axes.hist(untuned, bins=bins, color="#a0a0a0", label=f"all-zero configuration, {len(untuned)} samples")
    axes.hist(tuned[:4096], bins=bins, color="#4a78b0", alpha=0.8, label="tuned, first 4,096 samples")
    axes.axvspan(70, 85, color="#40a040", alpha=0.15, label="window, 70 to 85")
    axes.set_xlabel("count (ring cycles to collapse)")
    axes.set_ylabel("samples")
    axes.set_title("model, ss_cold, die of mismatch sample 1", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def trials(folder, target):
    log = (folder / "command.log").read_text()
    found = re.findall(r"^# die die\d+: trials (\d+), accepted (\d)", log, re.M)
    if not found:
        raise PlotError(f"no die in {folder / 'command.log'}")
    taken = np.array([int(count) for count, accepted in found if accepted == "1"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(taken, bins=np.arange(0, taken.max() + 5, 2), color="#4a78b0")
    axes.set_xlabel("trials to an accepted configuration")
    axes.set_ylabel("dies")
    axes.set_title(f"model, ss_cold, {len(found)} dies of mismatch sample 1, {len(taken)} accepted", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def main(arguments):
    run = Path(arguments[0] if arguments else "build/signoff/auroraring")
    try:
        rows = values(run)
        ring_frequency(rows, OUT / "ring_frequency.png")
        folder = run / "spec/model" / MODEL_RUN
        counts(folder, OUT / "counts.png")
        trials(folder, OUT / "tuning_trials.png")
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

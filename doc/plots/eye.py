#!/usr/bin/env python3
"""Generates the PNG of the summer-output eye from the lane's eye table.

The table is a CSV file with the header "trace,time_ps,summer_mv,bit" and one row a point:
  trace      index of the sampled bit that the point belongs to, so its points form one line
  time_ps    time from that bit's sampling instant in ps (0 is the slicer's clock edge)
  summer_mv  differential summer output (outp - outn) in mV
  bit        the bit of that sampling instant, 0 or 1
rxlane writes it as eye.csv in the lane bench's work folder, with both phases in one table.

Usage: eye.py EYE_CSV OUTPUT_PNG [--title TEXT]
"""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HEADER = ["trace", "time_ps", "summer_mv", "bit"]
COLOURS = {0: "tab:blue", 1: "tab:red"}


def read_table(path):
    traces = {}
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != HEADER:
            sys.exit(f"eye.py: {path} does not start with {','.join(HEADER)}")
        for number, row in enumerate(reader, start=2):
            if not row:
                continue
            try:
                trace, time_ps, value_mv, bit = int(row[0]), float(row[1]), float(row[2]), int(row[3])
            except (ValueError, IndexError):
                sys.exit(f"eye.py: {path}:{number} is not a row of the eye table")
            if bit not in (0, 1):
                sys.exit(f"eye.py: {path}:{number} has bit {bit}")
            entry = traces.setdefault(trace, {"bit": bit, "time": [], "value": []})
            entry["time"].append(time_ps)
            entry["value"].append(value_mv)
    if not traces:
        sys.exit(f"eye.py: {path} holds no points")
    return traces


def main():
    parser = argparse.ArgumentParser(description="Plot the summer-output eye from eye.csv")
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", default="Summer output eye")
    options = parser.parse_args()

    traces = read_table(options.table)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)

    # traces and their values at the sampling instant
    at_instant = {0: [], 1: []}
    for entry in traces.values():
        time = np.array(entry["time"])
        value = np.array(entry["value"])
        order = np.argsort(time)
        time, value = time[order], value[order]
        axes.plot(time, value, color=COLOURS[entry["bit"]], linewidth=0.6, alpha=0.35)
        if time[0] <= 0.0 <= time[-1]:
            at_instant[entry["bit"]].append(np.interp(0.0, time, value))

    # sampling instant and inner eye
    axes.axvline(0.0, color="black", linestyle="--", linewidth=1.0)
    axes.annotate("sampling instant", xy=(0.0, 0.0), xycoords=("data", "axes fraction"),
                  xytext=(4, 4), textcoords="offset points", fontsize=9)
    if at_instant[0] and at_instant[1]:
        upper = min(at_instant[1])
        lower = max(at_instant[0])
        axes.plot([0.0, 0.0], [lower, upper], color="black", linewidth=3.0, solid_capstyle="butt")
        for level in (lower, upper):
            axes.axhline(level, color="grey", linestyle=":", linewidth=0.8)
        axes.annotate(f"inner eye {upper - lower:.1f} mV", xy=(0.0, 0.5 * (upper + lower)),
                      xytext=(8, 0), textcoords="offset points", va="center", fontsize=9,
                      bbox={"boxstyle": "round", "facecolor": "white", "alpha": 0.8})

    axes.plot([], [], color=COLOURS[1], label="bit 1")
    axes.plot([], [], color=COLOURS[0], label="bit 0")
    axes.legend(loc="lower right", fontsize=9)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("summer output, outp - outn (mV)")
    axes.set_title(f"{options.title} ({len(traces)} bits)")
    axes.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(options.output)

    # A palette of 64 colours keeps the committed plot small
    from PIL import Image
    Image.open(options.output).convert("RGB").quantize(colors=64).save(options.output, optimize=True)


if __name__ == "__main__":
    main()

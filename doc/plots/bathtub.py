#!/usr/bin/env python3
"""Bathtub of the trained model: estimated error rate against the sampling phase, per link.

Reads model_bathtub.csv from the model bench (header link,phase_ps,offset_ui,rate_even,rate_odd,rate).
Usage: bathtub.py MODEL_BATHTUB_CSV OUTPUT_PNG [--title TEXT]
"""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["link", "phase_ps", "offset_ui", "rate_even", "rate_odd", "rate"]
LABELS = {"cable": "cable", "board_short": "board hop, short mode"}
TARGET = 1e-12
FLOOR = 1e-30


def read_table(path):
    links = {}
    try:
        with open(path, newline="") as file:
            reader = csv.reader(file)
            if next(reader, None) != HEADER:
                sys.exit(f"bathtub.py: {path} does not start with {','.join(HEADER)}")
            for number, row in enumerate(reader, start=2):
                try:
                    link = row[0]
                    values = [float(value) for value in row[1:6]]
                except (ValueError, IndexError):
                    sys.exit(f"bathtub.py: {path}:{number} is not a bathtub row")
                if link not in LABELS or len(row) != 6:
                    sys.exit(f"bathtub.py: {path}:{number} is not a bathtub row")
                columns = links.setdefault(link, {name: [] for name in HEADER[1:]})
                for name, value in zip(HEADER[1:], values):
                    columns[name].append(value)
    except OSError as error:
        sys.exit(f"bathtub.py: {error}")
    if not links:
        sys.exit(f"bathtub.py: {path} holds no rows")
    return links


def main():
    parser = argparse.ArgumentParser(description="Plot the model's bathtubs")
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", default="Bathtub of the trained link (model, statistical eye)")
    options = parser.parse_args()

    links = read_table(options.table)
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for (link, columns), colour in zip(links.items(), ["tab:blue", "tab:orange"]):
        offset = columns["offset_ui"]
        axes.semilogy(offset, [max(v, FLOOR) for v in columns["rate"]], color=colour, label=LABELS[link])
        axes.semilogy(offset, [max(v, FLOOR) for v in columns["rate_even"]], color=colour, linewidth=0.6,
                      linestyle=":")
        axes.semilogy(offset, [max(v, FLOOR) for v in columns["rate_odd"]], color=colour, linewidth=0.6,
                      linestyle="--")

    axes.axhline(TARGET, color="black", linewidth=0.8)
    axes.annotate("1e-12", xy=(0.0, TARGET), xycoords=("axes fraction", "data"), xytext=(4, 3),
                  textcoords="offset points", fontsize=9)
    axes.axvline(0.0, color="grey", linestyle="--", linewidth=0.8)
    axes.plot([], [], color="grey", linewidth=0.6, linestyle=":", label="even summer")
    axes.plot([], [], color="grey", linewidth=0.6, linestyle="--", label="odd summer")
    axes.set_ylim(FLOOR, 1.0)
    axes.set_xlabel("sampling phase from the lane's clock phase (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(options.title, fontsize=10)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.output)

    # A palette of 64 colours keeps the committed plot small
    from PIL import Image
    Image.open(options.output).convert("RGB").quantize(colors=64).save(options.output, optimize=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Training trace of the Verilated logic on the model: CTLE code, taps, dLev and margin against words.

Reads model_training.csv from the model bench.
Usage: training.py MODEL_TRAINING_CSV OUTPUT_PNG [--title TEXT]
"""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["link", "words", "state", "boost", "tap1_e", "tap2_e", "tap3_e", "tap1_o", "tap2_o", "tap3_o",
          "thr_ee", "thr_eo", "dlev_even_mv", "dlev_odd_mv", "margin_codes"]
LABELS = {"cable": "cable", "board_short": "board hop, short mode"}


def read_table(path):
    links = {}
    try:
        with open(path, newline="") as file:
            reader = csv.reader(file)
            if next(reader, None) != HEADER:
                sys.exit(f"training.py: {path} does not start with {','.join(HEADER)}")
            for number, row in enumerate(reader, start=2):
                if len(row) != len(HEADER) or row[0] not in LABELS:
                    sys.exit(f"training.py: {path}:{number} is not a training row")
                try:
                    values = [float(value) for value in row[1:]]
                except ValueError:
                    sys.exit(f"training.py: {path}:{number} is not a training row")
                columns = links.setdefault(row[0], {name: [] for name in HEADER[1:]})
                for name, value in zip(HEADER[1:], values):
                    columns[name].append(value)
    except OSError as error:
        sys.exit(f"training.py: {error}")
    if not links:
        sys.exit(f"training.py: {path} holds no rows")
    return links


def main():
    parser = argparse.ArgumentParser(description="Plot the model's training traces")
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", default="Training of the Verilated logic on the model")
    options = parser.parse_args()

    links = read_table(options.table)
    figure, axes = plt.subplots(4, len(links), figsize=(8, 7), dpi=100, sharex="col", squeeze=False)
    for column, (link, trace) in enumerate(links.items()):
        words = trace["words"]
        code_axis, tap_axis, level_axis, margin_axis = axes[:, column]
        code_axis.step(words, trace["boost"], where="post", color="black")
        code_axis.set_title(LABELS[link], fontsize=10)
        for tap, colour in zip(["tap1", "tap2", "tap3"], ["tab:blue", "tab:orange", "tab:green"]):
            tap_axis.step(words, trace[f"{tap}_e"], where="post", color=colour, label=f"{tap} even")
            tap_axis.step(words, trace[f"{tap}_o"], where="post", color=colour, linestyle="--", linewidth=0.8)
        level_axis.step(words, trace["dlev_even_mv"], where="post", color="tab:purple", label="even")
        level_axis.step(words, trace["dlev_odd_mv"], where="post", color="tab:purple", linestyle="--", label="odd")
        margin_axis.step(words, trace["margin_codes"], where="post", color="tab:red")
        margin_axis.axhline(0, color="grey", linewidth=0.8)
        margin_axis.set_xlabel("words from start")
        if column == 0:
            code_axis.set_ylabel("CTLE code")
            tap_axis.set_ylabel("tap code")
            level_axis.set_ylabel("dLev (mV)")
            margin_axis.set_ylabel("margin (codes)")
            tap_axis.legend(fontsize=7, loc="lower right")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)

    figure.suptitle(options.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(options.output)

    # A palette of 64 colours keeps the committed plot small
    from PIL import Image
    Image.open(options.output).convert("RGB").quantize(colors=64).save(options.output, optimize=True)


if __name__ == "__main__":
    main()

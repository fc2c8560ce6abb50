# Generates doc/plots/dft.png, the DFT of the sampled pulse before and after post-cursor removal, from the dft bench's dft.csv
import csv
import math
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

here = Path(__file__).resolve().parent
if len(sys.argv) > 1:
    source = Path(sys.argv[1])
elif os.environ.get("SIGNOFF_DIR"):
    source = Path(os.environ["SIGNOFF_DIR"]) / "dft.csv"
else:
    raise SystemExit("usage: dft.py DFT.CSV [PNG], or set SIGNOFF_DIR")
target = Path(sys.argv[2]) if len(sys.argv) > 2 else here / "dft.png"

channels = [("bessel", "25th-order Bessel, 28 dB slope"), ("cable", "Cable"), ("board", "Board hop")]


def read_columns(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    with path.open(newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    wanted = ["frequency_over_baud"] + [f"{name}_{state}_db" for name, _ in channels for state in ("before", "after")]
    missing = [name for name in wanted if name not in rows[0]]
    if missing:
        raise SystemExit(f"{path}: missing columns {', '.join(missing)}")
    columns = {}
    for name in wanted:
        try:
            columns[name] = [float(row[name]) for row in rows]
        except (TypeError, ValueError):
            raise SystemExit(f"{path}: column {name} holds a value that is not a number")
        if not all(math.isfinite(value) for value in columns[name]):
            raise SystemExit(f"{path}: column {name} holds a value that is not finite")
    return columns


def at(frequencies, values, where):
    index = min(range(len(frequencies)), key=lambda i: abs(frequencies[i] - where))
    if abs(frequencies[index] - where) > 1e-9:
        raise SystemExit(f"no bin at {where} of the baud rate")
    return values[index]


columns = read_columns(source)
frequency = columns["frequency_over_baud"]

figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), dpi=90)
for axis, (name, title) in zip(axes, channels):
    before = columns[f"{name}_before_db"]
    after = columns[f"{name}_after_db"]
    axis.plot(frequency, before, color="tab:blue", label="sampled response")
    axis.plot(frequency, after, color="tab:orange", label="post-cursors removed")
    for where in (0.25, 0.5):
        axis.axvline(where, color="grey", linestyle=":", linewidth=0.8)
    slope_before = at(frequency, before, 0.25) - at(frequency, before, 0.5)
    slope_after = at(frequency, after, 0.25) - at(frequency, after, 0.5)
    axis.set_title(f"{title}\nNyquist over half-Nyquist {slope_before:.1f} dB, then {slope_after:.1f} dB", fontsize=9)
    axis.set_xlabel("Frequency (fraction of the baud rate)")
    axis.set_xlim(0, 0.5)
    axis.grid(True, alpha=0.3)
axes[0].set_ylabel("DFT magnitude (dB against DC)")
axes[0].legend(fontsize=7, loc="lower left")

figure.suptitle("Model, analytic responses, dft bench", fontsize=8, x=0.99, ha="right")
figure.tight_layout()
figure.savefig(target)

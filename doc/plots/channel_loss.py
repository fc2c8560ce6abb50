# Generates doc/plots/channel_loss.png from the tables of `rxchannel --loss` (build/plots/cable.loss, build/plots/board.loss)
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

here = Path(__file__).resolve().parent
tables = sys.argv[1:3] if len(sys.argv) >= 3 else ["build/plots/cable.loss", "build/plots/board.loss"]


def read_table(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return [list(map(float, column)) for column in zip(*rows)]


figure, (loss_axis, fext_axis) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)

for path, label, colour in zip(tables, ["cable", "board hop"], ["tab:blue", "tab:orange"]):
    f_hz, loss_db, analytic_db, fext2_db, fext3_db, analytic_fext_db = read_table(path)
    f_ghz = [f / 1e9 for f in f_hz]
    loss_axis.semilogx(f_ghz, [-v for v in loss_db], color=colour, label=f"{label}, netlist")
    loss_axis.semilogx(f_ghz, [-v for v in analytic_db], color=colour, linestyle="--", label=f"{label}, analytic")
    fext_axis.semilogx(f_ghz, fext2_db, color=colour, label=f"{label}, pair 2")
    fext_axis.semilogx(f_ghz, fext3_db, color=colour, linestyle=":", label=f"{label}, pair 3")

for axis, title, target in [(loss_axis, "Differential insertion loss", [-16, -4]),
                            (fext_axis, "FEXT into the victim", [-32, -24])]:
    axis.plot([0.8] * 2, target, "kx")
    axis.set_title(title, fontsize=10)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_xlim(0.01, 3)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)

figure.tight_layout()
figure.savefig(here / "channel_loss.png")

#!/usr/bin/env python3
"""Known offsets applied after the trim of a nominal offset chain run, which the deck must read back."""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURES = ("resid_data_mv", "resid_error_mv", "offset_residual_mv")

# summer gain at tt from the block runs, for an offset placed behind the summer
SUMMER_GAIN = 1.19


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def after_cal(deck, line):
    marker = "alter vcal dc = 0\n"
    if deck.count(marker) != 1:
        raise ValueError("the deck has no single release of cal")
    return deck.replace(marker, marker + line + "\n")


def with_source(deck, old, new):
    if deck.count(old) != 1:
        raise ValueError(f"the deck has no single line {old.strip()!r}")
    return deck.replace(old, new)


def summer_offset(deck, volts):
    deck = with_source(deck, "vofp cp sp dc 0\n", "vofp cpk sp dc 0\nvknown cp cpk dc 0\n")
    return after_cal(deck, f"alter vknown dc = {volts}")


def slicer_offset(deck, instance, volts):
    old = f"{instance} op on "
    if deck.count(old) != 1:
        raise ValueError(f"the deck has no single slicer {instance} on op and on")
    deck = deck.replace(old, f"vknown op opk dc 0\n{instance} opk on ")
    return after_cal(deck, f"alter vknown dc = {volts}")


def out_of_range(deck):
    if deck.count("\n.end") < 1:
        raise ValueError("the deck has no .end")
    head, _, tail = deck.rpartition("\n.end")
    return head + "\n.param trained_tap1e = 40\n.end" + tail


def run(scratch, cells, init, name, deck):
    work = scratch / name
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(cells, work / "cells.spice")
    (work / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="sky130A")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    return name, figures(done.stdout)


def near(value, expected, tolerance):
    return value is not None and abs(value - expected) <= tolerance


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of signoff sim of offset_chain at tt with --samples 0")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    root = Path(args.run)
    folder = root / "spec" / "offset_chain" / "tt"
    init = root / "spice"
    try:
        deck = (folder / "run.sp").read_text()
        base = figures((folder / "run.log").read_text())
        if not (init / ".spiceinit").is_file():
            raise ValueError(f"no {init}/.spiceinit")
        if missing := [name for name in FIGURES if name not in base]:
            raise ValueError(f"the nominal run printed no {', '.join(missing)}")
        cases = {
            "summer_plus": summer_offset(deck, 0.01),
            "summer_minus": summer_offset(deck, -0.01),
            "error_only": slicer_offset(deck, "xse", 0.01),
            "data_only": slicer_offset(deck, "xsd", 0.01),
            "tap1_out_of_range": out_of_range(deck),
        }
    except (OSError, ValueError) as error:
        sys.exit(f"offset_chain_known: {error}")

    scratch = folder / "known"
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        read = dict(pool.map(lambda item: run(scratch, folder / "cells.spice", init, *item), cases.items()))

    data, error = base["resid_data_mv"], base["resid_error_mv"]
    behind = 10 / SUMMER_GAIN
    checks = []
    for name, shift in (("summer_plus", 10), ("summer_minus", -10)):
        got = read[name]
        checks.append((name, near(got.get("resid_data_mv"), data + shift, 1) and
                       near(got.get("resid_error_mv"), error + shift, 1) and
                       near(got.get("offset_residual_mv"), max(abs(data + shift), abs(error + shift)), 1)))
    for name, moved, still in (("error_only", "resid_error_mv", "resid_data_mv"),
                               ("data_only", "resid_data_mv", "resid_error_mv")):
        got = read[name]
        checks.append((name, near(got.get(moved), base[moved] + behind, 0.2 * behind) and
                       near(got.get(still), base[still], 0.5) and
                       near(got.get("offset_residual_mv"), abs(got.get(moved, 0)), 0.01)))
    checks.append(("tap1_out_of_range", "offset_residual_mv" not in read["tap1_out_of_range"]))

    for name, passed in checks:
        got = read[name]
        print(f"{name}: {'pass' if passed else 'FAIL'} ({', '.join(f'{key} {got.get(key)}' for key in FIGURES)})")
    sys.exit(0 if all(passed for _, passed in checks) else 1)


if __name__ == "__main__":
    main()

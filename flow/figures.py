#!/usr/bin/env python3
"""Figures of a finished flow run, from its report folder."""
import re
import sys
from pathlib import Path

CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
CHECKS = ("setup", "hold", "recovery", "removal")
LINE = re.compile(r"^([a-z_0-9]+) = (-?[0-9]+(?:\.[0-9]+)?)$")


class Missing(Exception):
    pass


def read_values(path):
    if not path.is_file():
        raise Missing(f"no {path}")
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    if not any(line.startswith("# Written by flow/") for line in header):
        raise Missing(f"{path} has no header line")
    values = {}
    for line in lines:
        if line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise Missing(f"unparsed line in {path}: {line!r}")
        values[match.group(1)] = float(match.group(2))
    return " ".join(header), values


def take(values, name, path):
    if name not in values:
        raise Missing(f"no {name} in {path}")
    return values[name]


def corner_slack(folder, corner):
    path = folder / f"slack_{corner}.rpt"
    header, values = read_values(path)
    if f"at the {corner} corner" not in header or CORNERS[corner] not in header:
        raise Missing(f"{path} is not from the {corner} corner ({CORNERS[corner]})")
    slack = {}
    for check in CHECKS:
        if take(values, f"{check}_endpoints", path) < 1:
            raise Missing(f"{path} has no {check} checks")
        slack[check] = take(values, f"{check}_slack_ns", path)
    return slack


def route_violations(folder):
    # The router lists each violation with a "violation type:" line; no line means none
    path = folder / "5_route_drc.rpt"
    if not path.is_file():
        raise Missing(f"no {path}")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


def figures(folder):
    rows = [("route_violations", route_violations(folder))]
    design_path = folder / "design.rpt"
    _, design = read_values(design_path)
    rows.append(("antenna_violations", int(take(design, "antenna_violations", design_path))))
    for corner in CORNERS:
        slack = corner_slack(folder, corner)
        rows += [(f"{check}_slack_{corner}_ns", f"{slack[check]:.3f}") for check in CHECKS]
    rows.append(("cells", int(take(design, "cells", design_path))))
    rows += [(name, f"{take(design, name, design_path):.0f}")
             for name in ("cell_area_um2", "core_area_um2")]
    return rows


def main():
    if len(sys.argv) != 2:
        print("usage: figures.py REPORT_FOLDER")
        return 2
    try:
        rows = figures(Path(sys.argv[1]))
    except Missing as reason:
        print(f"flow figures: {reason}")
        return 1
    for name, value in rows:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

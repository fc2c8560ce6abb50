"""Prints every row's figure at every corner in two signoff runs, side by side, as an rst table.

usage: compare_runs.py BEFORE_BUILD AFTER_BUILD   (each a build/signoff folder holding rx and summer)
"""
import csv
import pathlib
import sys

CONFIGS = ("rx", "summer")


def read_values(folder):
    """{(config, row, where): value}, mismatch samples folded into their worst at the corner."""
    values = {}
    for config in CONFIGS:
        path = folder / config / "spec" / "values.csv"
        if not path.is_file():
            sys.exit(f"compare_runs: {path} is missing")
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                sys.exit(f"compare_runs: {path} has no row, where and value columns")
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    sys.exit(f"compare_runs: {path}:{number}: unreadable value")
                where = line["where"]
                if " sample " in where:
                    where = where.split(" sample ")[0] + " samples"
                values.setdefault((config, line["row"], where), []).append(value)
    return values


def change_text(before, after):
    if before == after:
        return "0"
    if before == 0:
        return f"{after - before:+.4g}"
    return f"{100 * (after - before) / abs(before):+.2f} %"


def span_text(found):
    """One value, or the span of a corner's mismatch samples."""
    if len(found) == 1:
        return f"{found[0]:.6g}"
    return f"{min(found):.6g} to {max(found):.6g}"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    before = read_values(pathlib.Path(sys.argv[1]))
    after = read_values(pathlib.Path(sys.argv[2]))
    keys = list(dict.fromkeys(list(before) + list(after)))

    print(".. list-table::\n   :header-rows: 1\n")
    for cells in [("Row", "Where", "Before", "After", "Change")] + [
            (f"{row}" if config == "rx" else f"{row} ({config})", where,
             span_text(before[key]) if key in before else "–",
             span_text(after[key]) if key in after else "–",
             change_text(before[key][0], after[key][0])
             if key in before and key in after and len(before[key]) == len(after[key]) == 1 else "")
            for key in keys for config, row, where in [key]]:
        print("   * - " + "\n     - ".join(cell if cell else " " for cell in cells))


if __name__ == "__main__":
    main()

"""Prints the wall and CPU time of each bench run from a signoff run folder."""
import json
import pathlib
import sys


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py RUN_FOLDER")
    folder = pathlib.Path(sys.argv[1])
    report = folder / "report.json"
    if not report.is_file():
        sys.exit(f"bench_times: no report at {report}")
    data = json.loads(report.read_text())
    print(f"== signoff verdict: {data.get('verdict')}")
    print(f"== spec check: {data['checks']['spec'].get('seconds')} s wall in all")


if __name__ == "__main__":
    main()

"""Prints the wall time of each bench run in a signoff run folder, and the lane's own CPU time."""
import pathlib
import sys


def run_times(spec):
    """Wall seconds of every run folder, from its command file to its last write."""
    times = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        commands = list(folder.glob("*.cmd"))
        if not commands:
            continue
        start = min(path.stat().st_mtime for path in commands)
        end = max(path.stat().st_mtime for path in folder.iterdir())
        bench, run = folder.parent.name, folder.name
        times.setdefault(bench, []).append((run, end - start))
    return times


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py RUN_FOLDER")
    spec = pathlib.Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_times: no spec folder in {sys.argv[1]}")

    times = run_times(spec)
    if not times:
        sys.exit(f"bench_times: no bench runs in {spec}")
    print("== bench times (wall, from the run folders)")
    for bench, runs in times.items():
        longest = max(runs, key=lambda run: run[1])
        total = sum(seconds for _, seconds in runs)
        print(f"{bench:10s} {len(runs):3d} runs  {total:8.0f} s in all  longest {longest[1]:6.0f} s ({longest[0]})")

    # The lane program measures its own processor time, children included
    for log in sorted(spec.glob("lane/*/command.log")):
        for line in log.read_text().splitlines():
            if line.startswith("cpu_s ="):
                print(f"lane {log.parent.name}: {float(line.split('=')[1]):.0f} s CPU")


if __name__ == "__main__":
    main()

"""Prints the wall and CPU time of each bench in a signoff run folder, from its run folders."""
import pathlib
import re
import sys

# Every deck includes benches/cpu_seconds.inc and every command bench prints the same figure
CPU_LINE = re.compile(r"^cpu_s\s*=\s*([0-9]+(?:\.[0-9]*)?)\s*$")


def run_cpu(folder):
    """CPU seconds that the run printed, or None when it printed none."""
    for name in ("run.log", "command.log"):
        log = folder / name
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = CPU_LINE.match(line)
            if match:
                return float(match.group(1))
    return None


def run_times(spec):
    """Wall seconds (command file to last write) and printed CPU seconds of every run folder."""
    times = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        commands = list(folder.glob("*.cmd"))
        if not commands:
            continue
        start = min(path.stat().st_mtime for path in commands)
        end = max(path.stat().st_mtime for path in folder.iterdir())
        bench, run = folder.parent.name, folder.name
        times.setdefault(bench, []).append((run, end - start, run_cpu(folder)))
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
    print("== bench times (wall from the run folders, CPU as each run printed it)")
    total_cpu = 0.0
    missing = []
    for bench, runs in times.items():
        longest = max(runs, key=lambda run: run[1])
        wall = sum(run[1] for run in runs)
        cpus = [run[2] for run in runs if run[2] is not None]
        missing += [f"{bench}/{run[0]}" for run in runs if run[2] is None]
        cpu = sum(cpus)
        total_cpu += cpu
        print(f"{bench:12s} {len(runs):3d} runs  wall {wall:7.0f} s  CPU {cpu:7.0f} s  "
              f"longest {longest[1]:6.0f} s ({longest[0]})")
    print(f"{'spec check':12s}            CPU {total_cpu:7.0f} s in the runs above")

    # A run that printed no CPU is a run that did not finish or a bench that lost its print
    if missing:
        print("bench_times: no cpu_s in " + ", ".join(missing))
        sys.exit(1)


if __name__ == "__main__":
    main()

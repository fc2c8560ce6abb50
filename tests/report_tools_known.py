#!/usr/bin/env python3
"""Known answers and bad inputs for tools/bench_times.py and tools/compare_runs.py."""
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import bench_times  # noqa: E402

failures = 0


def expect(condition, what):
    global failures
    print(f"  {'ok' if condition else 'FAIL'}: {what}")
    failures += not condition


def run_folder(root, bench, run, log_name, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / f"{log_name}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log_name).write_text(text)
    return folder


def values_file(root, config, lines):
    folder = root / config / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def compare(before, after):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "compare_runs.py"), str(before), str(after)],
                          capture_output=True, text=True)


with tempfile.TemporaryDirectory() as scratch:
    root = pathlib.Path(scratch)

    # CPU as a deck prints it (no spaces) and as a command bench prints it
    deck = run_folder(root / "a", "stage_a", "tt", "run.log", "min_margin_ps = 439\ncpu_s=98\n")
    command = run_folder(root / "a", "lane", "ff", "command.log", "errors = 0\ncpu_s = 2447.95\n")
    expect(bench_times.run_cpu(deck) == 98.0, "deck's cpu_s=98 read as 98 s")
    expect(bench_times.run_cpu(command) == 2447.95, "command's cpu_s = 2447.95 read as 2447.95 s")

    garbled = run_folder(root / "a", "slicer", "tt", "run.log", "cpu_s = lots\n")
    expect(bench_times.run_cpu(garbled) is None, "garbled cpu_s gives no CPU")
    times = bench_times.run_times(root / "a" / "spec")
    expect(sorted(times) == ["lane", "slicer", "stage_a"], "every run folder found")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_times.py"), str(root / "a")],
                            capture_output=True, text=True)
    expect(result.returncode != 0 and "slicer/tt" in result.stdout, "a run with no CPU fails the report")

    # Rows side by side, samples folded into their span, a change given in per cent
    for name, value in (("b", 100.0), ("c", 101.0)):
        values_file(root / name, "rx", [f"stage_a_margin,tt,{value},ps,schematic",
                                         "offset_chain_trimmed,tt sample 1,0.5,mV,schematic",
                                         "offset_chain_trimmed,tt sample 2,3.5,mV,schematic"])
        values_file(root / name, "summer", ["tap1_range_extracted,tt,192.5,mV,extracted"])
    result = compare(root / "b", root / "c")
    expect(result.returncode == 0, "two whole runs compare")
    expect("+1.00 %" in result.stdout, "100 to 101 printed as +1.00 %")
    expect("0.5 to 3.5" in result.stdout, "mismatch samples given as their span")
    expect("tap1_range_extracted (summer)" in result.stdout, "the summer configuration's rows named")

    result = compare(root / "b", root / "missing")
    expect(result.returncode != 0 and "missing" in result.stderr, "a missing run fails")
    values_file(root / "d", "rx", ["stage_a_margin,tt,wide,ps,schematic"])
    values_file(root / "d", "summer", [])
    result = compare(root / "b", root / "d")
    expect(result.returncode != 0 and "unreadable" in result.stderr, "an unreadable value fails")

print(f"report tools: {failures} failed")
sys.exit(1 if failures else 0)

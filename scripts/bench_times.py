#!/usr/bin/env python3
"""CPU time of every bench of a configuration at each corner its rows use, one signoff sim each.

Writes a Markdown table for the README's run-time section; a run that fails is listed as failed.
"""
import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def load(path):
    config = tomllib.loads(Path(path).read_text())
    merged = {"bench": [], "spec": [], "corner": []}
    for name in [config.get("include")] if config.get("include") else []:
        for key, value in load(name).items():
            merged.setdefault(key, [])
            merged[key] += value if isinstance(value, list) else []
    for key in merged:
        merged[key] += config.get(key, []) if isinstance(config.get(key, []), list) else []
    return merged


def runs(config):
    """(bench, corner, samples) for every corner a row asks; signoff sim adds each row's `at` points itself."""
    corners = [corner["name"] for corner in config["corner"]]
    wanted = {}
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        for corner in row.get("corners", corners):
            wanted[bench, corner] = max(wanted.get((bench, corner), 0), row.get("samples", 0))
    known = {bench["name"] for bench in config["bench"]}
    return [(bench, corner, samples) for (bench, corner), samples in sorted(wanted.items()) if bench in known]


def measure(config_path, out, bench, corner, samples):
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", config_path, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples)]
    with open(str(folder) + ".log", "w") as log:
        child = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    return usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--out", default="build/bench_times")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--only", nargs="*", help="these benches only")
    options = parser.parse_args()

    config = load(options.config)
    minutes = {bench["name"]: bench.get("minutes") for bench in config["bench"]}
    todo = [run for run in runs(config) if not options.only or run[0] in options.only]
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda run: measure(options.config, out, *run), todo))

    lines = ["| Bench | Run | Samples | CPU (s) | Status |", "|---|---|---|---|---|"]
    slowest = {}
    for (bench, corner, samples), (seconds, status) in zip(todo, results):
        lines.append(f"| {bench} | {corner} | {samples or ''} | {seconds:.0f} | {'ran' if status == 0 else f'exit {status}'} |")
        slowest[bench] = max(slowest.get(bench, 0), seconds)
    lines += ["", "| Bench | Slowest run (CPU min) | minutes set | Twice the slowest |", "|---|---|---|---|"]
    for bench, seconds in sorted(slowest.items()):
        set_minutes = minutes.get(bench)
        enough = "yes" if set_minutes and set_minutes * 60 >= 2 * seconds else "NO"
        lines.append(f"| {bench} | {seconds / 60:.1f} | {set_minutes} | {enough} |")
    lines.append("")
    lines.append(f"Total: {sum(seconds for seconds, _ in results) / 60:.1f} CPU-minutes in {len(results)} runs.")
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    print(text)
    return 0 if all(status == 0 for _, status in results) else 1


if __name__ == "__main__":
    sys.exit(main())

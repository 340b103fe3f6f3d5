#!/usr/bin/env python3
"""Prints the slowest bench runs and checks of the last sign-off runs, for CI's log."""

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNOFF = os.path.join(ROOT, "build", "signoff")
STARTS = ("run.sp", "command.log.cmd")


def run_times(config):
    """(seconds, bench, run) for each run folder under spec/, from its first and last files."""
    spec = os.path.join(SIGNOFF, config, "spec")
    times = []
    for bench in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            path = os.path.join(folder, run)
            starts = [os.path.join(path, name) for name in STARTS if os.path.exists(os.path.join(path, name))]
            if not starts:
                continue
            start = min(os.path.getmtime(name) for name in starts)
            end = max(os.path.getmtime(os.path.join(path, name)) for name in os.listdir(path))
            times.append((end - start, bench, run))
    return times


def check_times(config):
    report = os.path.join(SIGNOFF, config, "report.json")
    if not os.path.exists(report):
        return []
    with open(report) as handle:
        checks = json.load(handle).get("checks", {})
    return [(check.get("seconds", 0.0), name) for name, check in checks.items()]


def main(count=12):
    if not os.path.isdir(SIGNOFF):
        print("slowest: no sign-off runs under build/signoff", file=sys.stderr)
        return 1
    configs = [name for name in sorted(os.listdir(SIGNOFF)) if ".sim." not in name and ".extract." not in name]
    runs = []
    for config in configs:
        runs += [(seconds, f"{config} {bench} {run}") for seconds, bench, run in run_times(config)]
        for seconds, check in check_times(config):
            print(f"check {config} {check}: {seconds:.0f} s")
    print(f"slowest bench runs ({len(runs)} runs, {sum(seconds for seconds, _ in runs) / 60:.0f} run-minutes in all):")
    for seconds, name in sorted(runs, reverse=True)[:count]:
        print(f"  {seconds:7.0f} s  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

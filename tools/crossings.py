#!/usr/bin/env python3
"""Runs each block's shortest testbench at the crossings of the ranges and writes doc/crossings.rst."""

import csv
import datetime
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
PARALLEL = 4


@dataclass(eq=False)
class Block:
    title: str
    config: str
    bench: str
    shown: list


BLOCKS = [
    Block("Comparator", "crossrect", "comparator", ["t_off_ns", "t_on_ns", "i_ua", "big_mv", "code"]),
    Block("Gate drive", "crossrect", "gate_drive",
          ["lead_off_ns", "main_off_ns", "min_on_ns_low", "min_on_ns_high", "edge_errors"]),
    Block("Bias", "crossrect", "bias", ["t_settle_us", "i_unit_ua", "ivccd_ua", "t_ok_us", "ok_margin_us"]),
    Block("Power-on detector", "crossrect", "detector_thresholds",
          ["v_rise_v", "v_fall_v", "hysteresis_mv", "idet_ua", "por_early_v"]),
    Block("Level shifters (ls_up, ls_dn)", "crossrect", "level_shift",
          ["up_delay_ns_1v5", "up_delay_ns_5v0", "dn_delay_ns_1v5", "dn_delay_ns_5v0", "act_edge_ns",
           "static_na"]),
    Block("Calibration logic and its buffers", "crossrect", "cosim_check",
          ["code_a", "code_b", "code_a_second", "code_b_second", "reset_no_clock_ok", "stopped_clock_ok",
           "pass"]),
    Block("Trim DAC (drawn)", "trim_dac", "trim_dac_steps", ["dnl_lsb", "lsb_na", "offset_units"]),
    Block("Bridge (drawn)", "bridge", "bridge_passive", ["vr_passive_v", "pin_peak_v", "pin_current_peak_ma"]),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


@dataclass
class Run:
    block: Block
    corner: str
    returncode: int = 0
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    log: str = ""


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return tomllib.load(handle)["corner"]


def pending_rows():
    rows = set()
    path = ROOT / "signoff" / "pending"
    if path.exists():
        for line in path.read_text().splitlines():
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec":
                rows.add((parts[0], parts[2]))
    return rows


def simulate(run):
    folder = OUT / run.block.bench / run.corner
    command = ["signoff", "sim", CONFIG, run.block.bench, "-D", f"config={run.block.config}",
               "--corner", run.corner, "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        run.returncode, output = result.returncode, result.stdout + result.stderr
    except OSError as error:
        run.returncode, output = -1, str(error)
    run.seconds = time.monotonic() - start
    (OUT / run.block.bench).mkdir(parents=True, exist_ok=True)
    (OUT / run.block.bench / f"{run.corner}.out").write_text(output)
    run.log = str(folder / "spec" / run.block.bench / run.corner / "run.log")

    # signoff's verdict on the run
    head = f"{run.block.bench} {run.corner}: "
    heads = [line[len(head):] for line in output.splitlines() if line.startswith(head)]
    if not heads:
        tail = " / ".join(output.strip().splitlines()[-3:]) or "no output"
        run.problems.append(f"signoff sim gave no result for the run (exit {run.returncode}): {tail}")
    elif not re.match(r"^[\w.]+=", heads[0]):
        run.problems.append("the run failed: " + heads[0].replace(f"{ROOT}/", ""))

    for line in output.splitlines():
        match = ROW_LINE.match(line)
        if match:
            name, status, detail = match.groups()
            detail = re.sub(rf" at {re.escape(run.corner)}$", "", detail)
            run.rows[name] = (status.split(" on the ")[0], detail)
            if run.rows[name][0] not in ("met", "missed"):
                run.problems.append(f"row {name} was {status}: {detail}")

    # figures as the deck printed them, only from a run that signoff accepted
    log = Path(run.log)
    if not run.problems and log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                run.figures[match.group(1)] = match.group(2)
    if not run.problems:
        if not run.figures:
            run.problems.append("the run printed no figure")
        missing = [name for name in run.block.shown if name not in run.figures]
        if missing:
            run.problems.append("not printed: " + ", ".join(missing))
    if not run.problems and run.returncode != 0 and all(row[0] == "met" for row in run.rows.values()):
        run.problems.append(f"signoff sim exited with {run.returncode} although every row was met")
    return run


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def paragraph(text):
    return textwrap.wrap(text, 96) + [""]


def table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def git_state():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)

    commit = git("rev-parse", "--short", "HEAD").stdout.strip() or "unknown"
    changed = git("diff", "--quiet", "HEAD").returncode != 0
    untracked = bool(git("ls-files", "--others", "--exclude-standard").stdout.strip())
    return commit, changed or untracked


def failures_of(block, block_runs, pending):
    failures = []
    for run in block_runs:
        for problem in run.problems:
            log = Path(run.log).relative_to(ROOT)
            failures.append(f"{block.title} at {run.corner}: {problem} (log in {log}).")

    # missed rows, one line a row over all corners
    missed = {}
    for run in block_runs:
        for name, (status, detail) in run.rows.items():
            if status == "missed":
                match = re.match(r"^(.*) \((.*)\)$", detail)
                value, limit = match.groups() if match else (detail, "")
                missed.setdefault(name, (limit, []))[1].append(f"{value} at {run.corner}")
    for name, (limit, cases) in missed.items():
        where = "a crossing" if len(cases) == 1 else "crossings"
        if len(cases) == len(block_runs):
            where = "every crossing"
        text = f"{block.title} misses {name} ({limit}) at {where}: {', '.join(cases)}."
        if (block.config, name) in pending:
            text += " The row is already open at the sign-off corners."
        failures.append(text)
    return failures


def write_doc(corner_list, skipped, runs, minutes, pending):
    commit, dirty = git_state()
    when = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    tree = f"commit {commit}" + (" with uncommitted changes in the tree" if dirty else "")

    text = [".. Written by tools/crossings.py (make crossings). Edit the script, not this file.", "",
            "Corner crossings", "================", ""]
    text += paragraph(
        "The four sign-off corners move process, supply, temperature and the passives together in the "
        "direction that usually hurts. The specification's ranges also let them cross, and a block can "
        "fail at a crossing that no sign-off corner reaches (a split process, fast devices at the low "
        "supply, or resistors that go one way while the transistors go the other). Before the corners "
        "count as closed, the shortest testbench of each block runs once at each crossing below. A block "
        "that stops working or misses a row there is mended and the case kept as a row, or the case is "
        "listed as open.")
    text += paragraph(
        "These runs are outside CI. ``make crossings`` runs ``signoff sim`` on benches/crossings.toml, "
        "which adds the crossings to signoff/crossrect.toml and, for the drawn cells, to their own "
        "configurations. The rows that sign off each testbench therefore judge it here too. Every run "
        "keeps its deck and log under build/crossings, and build/crossings/figures.csv holds every "
        "figure printed.")
    text += ["Crossings", "---------", ""]
    text += paragraph(
        "The split corners take the typical passives. Both passives crossings run at 1.62 V. Fast devices "
        "with high resistors and capacitors run hot, where the bias current is smallest against the "
        "largest leakage. Slow devices with low resistors and capacitors run cold, where the largest bias "
        "current meets the highest thresholds.")
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]),
             corner.get("res", "typical")] for corner in corner_list]
    text += table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"], rows)

    text += ["Results", "-------", ""]
    text += paragraph(
        f"The results below are from {when}, on {tree}. The run took {minutes:.1f} minutes with "
        f"{PARALLEL} simulations at a time. Figures are shown as the testbenches print them, with the "
        "unit in the name. Each row is met or missed against its limit in the configuration named, and "
        "(pending) marks a row that is already open at the sign-off corners.")
    failures = []
    for block in BLOCKS:
        text += [block.title, "~" * len(block.title), ""]
        if block in skipped:
            text += [f"Not run, because {skipped[block]}.", ""]
            failures.append(f"{block.title} was not run, because {skipped[block]}.")
            continue
        block_runs = [run for run in runs if run.block is block]
        text += [f"Testbench ``{block.bench}``, rows of signoff/{block.config}.toml.", ""]
        row_names = []
        for run in block_runs:
            row_names += [name for name in run.rows if name not in row_names]
        rows = []
        for run in block_runs:
            cells = [run.corner]
            cells += [number(run.figures[name]) if name in run.figures else "none" for name in block.shown]
            for name in row_names:
                status = run.rows.get(name, ("none", ""))[0]
                if status == "missed" and (block.config, name) in pending:
                    status = "missed (pending)"
                cells.append(status)
            rows.append(cells)
        text += table(["Corner"] + block.shown + row_names, rows)
        failures += failures_of(block, block_runs, pending)

    text += ["Failures", "--------", ""]
    if failures:
        text += paragraph("Each case below must be mended and kept as a row, or listed as open.")
        for failure in failures:
            text += textwrap.wrap(failure, 96, initial_indent="- ", subsequent_indent="  ")
    else:
        text += ["Every block worked and met its rows at every crossing."]
    DOC.write_text("\n".join(text).rstrip() + "\n")


def main():
    corner_list = corners()
    pending = pending_rows()
    OUT.mkdir(parents=True, exist_ok=True)

    # blocks whose configuration is not there yet
    skipped = {}
    for block in BLOCKS:
        if not (ROOT / "signoff" / f"{block.config}.toml").exists():
            skipped[block] = f"signoff/{block.config}.toml does not exist yet"

    # one corner per call, so each row line belongs to exactly one corner
    runs = [Run(block, corner["name"]) for block in BLOCKS if block not in skipped for corner in corner_list]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for run in pool.map(simulate, runs):
            missed = [name for name, row in run.rows.items() if row[0] == "missed"]
            state = "; ".join(run.problems) or (f"missed {', '.join(missed)}" if missed else "rows met")
            print(f"{run.block.bench} {run.corner}: {run.seconds:.0f} s, {state}", flush=True)
    minutes = (time.monotonic() - start) / 60

    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value"])
        for run in runs:
            for name, value in run.figures.items():
                writer.writerow([run.block.bench, run.corner, name, value])

    write_doc(corner_list, skipped, runs, minutes, pending)
    broken = [run for run in runs if run.problems]
    print(f"wrote {os.path.relpath(DOC, ROOT)} in {minutes:.1f} min; {len(broken)} of {len(runs)} runs failed")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

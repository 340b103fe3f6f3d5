#!/usr/bin/env python3
"""Writes the results table of the datasheet and the README from one sign-off run of crossrect.

Usage: results_table.py VALUES_CSV RUN_NAME

VALUES_CSV is spec/values.csv of `signoff run signoff/crossrect.toml`. The table goes to
doc/results.rst and between the results markers of README.md, and the open items of
signoff/pending to doc/pending.rst.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARK_START = "<!-- results: written by tools/results_table.py, do not edit -->"
MARK_END = "<!-- end of results -->"

# what each bench simulates
NETLIST = {
    "startup": "extracted core", "active": "extracted core", "reverse": "extracted core",
    "detector": "extracted core", "brownout": "extracted core", "powerup": "extracted core",
    "comparator": "extracted comparator and DAC", "comparator_ramp": "extracted comparator and DAC",
    "trim": "extracted comparator and DAC",
    "bias": "schematic", "detector_thresholds": "schematic", "level_shift": "schematic",
    "gate_drive": "schematic", "cosim_check": "schematic and RTL", "logic": "RTL in Icarus",
    "flow": "routed layout", "model": "model and extracted core",
}


class TableError(Exception):
    pass


def rows():
    """Every [[spec]] row of the locked limits and the configuration, in their order."""
    found = []
    for name in ("crossrect.limits.toml", "crossrect.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts) or "reported"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def values(path):
    by_row = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError) as error:
                raise TableError(f"{path}: unreadable record {record}") from error
            by_row.setdefault(record["row"], []).append((record["where"], value))
    return by_row


def worst(row, measured):
    """The value farthest on the failing side: lowest for a min, highest for a max."""
    if "max" in row and "min" not in row:
        return max(measured, key=lambda item: item[1])
    if "min" in row and "max" not in row:
        return min(measured, key=lambda item: item[1])
    middle = 0.5 * (row.get("min", 0.0) + row.get("max", 0.0))
    return max(measured, key=lambda item: abs(item[1] - middle))


def held(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def number(value, unit):
    text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def table(run_name, by_row):
    lines = []
    for row in rows():
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        measured = by_row.get(row["name"], [])
        if not measured:
            lines.append((row["name"], limit_text(row), "not measured", "", NETLIST.get(bench, bench)))
            continue
        # at tt alone, or the worst sample at tt
        typical = [(where, value) for where, value in measured if re.match(r"tt($|,| )", where)]
        typical_text = number(worst(row, typical)[1], unit) if typical else ""
        where, value = worst(row, measured)
        verdict = "" if held(row, value) or "max" not in row and "min" not in row else ", not met"
        lines.append((row["name"], limit_text(row), typical_text, f"{number(value, unit)} ({where}){verdict}",
                      NETLIST.get(bench, bench)))
    return lines


def write_rst(run_name, lines):
    text = [".. Written by tools/results_table.py from " + run_name + "; do not edit.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - row", "     - limit", "     - tt", "     - worst (where)", "     - netlist"]
    for line in lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    (ROOT / "doc" / "results.rst").write_text("\n".join(text) + "\n")


def write_readme(run_name, lines):
    path = ROOT / "README.md"
    readme = path.read_text()
    if readme.count(MARK_START) != 1 or readme.count(MARK_END) != 1:
        raise TableError("README.md must hold the results markers once each")
    head, rest = readme.split(MARK_START)
    _, tail = rest.split(MARK_END)
    body = [MARK_START, f"From {run_name}.", "", "| row | limit | tt | worst (where) | netlist |",
            "|---|---|---|---|---|"]
    body += ["| " + " | ".join(line) + " |" for line in lines]
    path.write_text(head + "\n".join(body) + "\n" + MARK_END + tail)


def write_pending():
    """The open items of signoff/pending as a list for the datasheet."""
    text = [".. Written by tools/results_table.py from signoff/pending; do not edit.", ""]
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise TableError(f"signoff/pending: {key} has no reason")
        text.append(f"- ``{key}``: {reason.strip()}")
    (ROOT / "doc" / "pending.rst").write_text("\n".join(text) + "\n")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines = table(argv[2], values(argv[1]))
        write_rst(argv[2], lines)
        write_readme(argv[2], lines)
        write_pending()
    except (OSError, TableError, KeyError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

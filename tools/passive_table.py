#!/usr/bin/env python3
"""Runs the whole circuit in passive and in active mode at 2.5 and 3.3 V peak, 1 mA, at tt, and
writes doc/passive.rst (make passive)."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PEAKS = ("2.5", "3.3")
FIGURES = (("ratio", "ratio", "{:.3f}"), ("efficiency_pct", "efficiency (%)", "{:.1f}"),
           ("qrev_pct", "reverse charge (%)", "{:.1f}"), ("vr_mean", "mean VR (V)", "{:.3f}"))


class TableError(Exception):
    pass


def run(bench):
    """Figures by input peak, from the lines that signoff sim prints for each run."""
    command = ["signoff", "sim", "benches/passive.toml", bench, "--corner", "tt", "--at", "vpk=" + ",".join(PEAKS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(rf"{bench} tt vpk=([0-9.]+): (.*)$", line.strip())
        if found:
            pairs = dict(item.split("=", 1) for item in found.group(2).split(", ") if "=" in item)
            figures[found.group(1)] = {name: float(value) for name, value in pairs.items()}
    for peak in PEAKS:
        if peak not in figures or any(name not in figures[peak] for name, _, _ in FIGURES):
            raise TableError(f"no figures of the {bench} bench at {peak} V peak in signoff's output")
    return figures


def main():
    try:
        passive, active = run("passive"), run("active")
    except TableError as error:
        print(f"passive_table.py: {error}", file=sys.stderr)
        return 1
    text = [".. Written by tools/passive_table.py (make passive), from signoff sim of the passive and",
            "   active benches at tt, 1 mA, extracted core; do not edit.", "",
            ".. list-table::", "   :header-rows: 1", "", "   * - figure"]
    for peak in PEAKS:
        text += [f"     - passive, {peak} V", f"     - active, {peak} V"]
    for name, title, style in FIGURES:
        text.append(f"   * - {title}")
        for peak in PEAKS:
            text += [f"     - {style.format(passive[peak][name])}", f"     - {style.format(active[peak][name])}"]
    (ROOT / "doc" / "passive.rst").write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

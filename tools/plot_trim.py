#!/usr/bin/env python3
"""Plots each comparator's trip point against its trim code from one trim bench run.

Usage: plot_trim.py TRIM_CODES_LOG PNG [LABEL]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
import trim_bench  # noqa: E402


def main(source, target, label):
    with open(source) as handle:
        trips_a, trips_b = trim_bench.code_trips(handle.read())
    codes = range(len(trips_a))
    figure, axes = plt.subplots(figsize=(5, 3), dpi=80)
    axes.plot(codes, trips_a, "o-", markersize=3, label="comparator a")
    axes.plot(codes, trips_b, "s-", markersize=3, label="comparator b")
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point, pin over rail (mV)")
    axes.set_title(label, fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else ""))

#!/usr/bin/env python3
"""Start-up bench: the whole circuit from an empty output into active mode, then the trip points that its search left.

The start-up deck runs the whole circuit until active mode is entered and prints the codes
that the logic's search ended on. The trip deck then holds the same comparators and DACs at
those codes at DC, on the settled active rail of the same input (a 2.5 V peak at 20 uA unless
the row's `at` sets vpk and iload), and finds each comparator's trip point there. The corner and the mismatch are those of the start-up run, so the trip
points are the residual offset that the whole circuit's own search leaves in active mode.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from trim_bench import CODES, START_ACTIVE_RAIL, START_5V0_ACTIVE_RAIL, BenchError, checked_trips, printed, run_deck, trip_points  # noqa: E402


# the inputs at which the start is run, and the settled active rail of each (V)
ACTIVE_RAILS = {(2.5, 20e-6): START_ACTIVE_RAIL, (5.0, 100e-6): START_5V0_ACTIVE_RAIL}


def codes_of(values):
    codes = []
    for name in ("code_a", "code_b"):
        code = values[name]
        if code != int(code) or not 0 <= code < CODES:
            raise BenchError(f"{name} = {code} is no trim code")
        codes.append(int(code))
    return codes


def active_rail(vpk, iload):
    """The settled active rail of an input at which the trip points are read."""
    for (peak, load), rail in ACTIVE_RAILS.items():
        if abs(vpk - peak) < 1e-6 and abs(iload - load) < 1e-12:
            return rail
    raise BenchError(f"no active rail is known for {vpk} V peak at {iload * 1e6:g} uA")


def residual(trips):
    checked_trips(trips)
    return max(abs(trips["trip_a_mv"]), abs(trips["trip_b_mv"]))


def main():
    # a row's `at` reaches a command bench as SIGNOFF_<NAME>
    params = {}
    for name in ("vpk", "iload"):
        if os.environ.get(f"SIGNOFF_{name.upper()}"):
            params[name] = float(os.environ[f"SIGNOFF_{name.upper()}"])
    try:
        rail = active_rail(params.get("vpk", 2.5), params.get("iload", 20e-6))
        started = printed(run_deck("startup", "benches/startup.sp", params),
                          ["t_active_us", "code_a", "code_b"], "start-up")
        code_a, code_b = codes_of(started)
        trips = trip_points(code_a, code_b, rail)
        figures = {"t_active_us": started["t_active_us"], "code_a": code_a, "code_b": code_b,
                   "trip_a_mv": trips["trip_a_mv"], "trip_b_mv": trips["trip_b_mv"],
                   "residual_mv": residual(trips)}
    except (BenchError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"startup_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

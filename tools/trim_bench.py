#!/usr/bin/env python3
"""Trim bench: input noise, trip points at every code, then searches by the calibration logic, on one sample.

The noise deck finds the comparator's input-referred noise by .noise at its trip point. The
code and search decks hold the same transistors in the same order (benches/lib/trim_rig.spice,
then the logic's kit buffers), so one seed gives them all the same mismatch, and the noise deck
places its comparator and DAC first, so that they are comparator a's. The code deck sweeps each
code with the bench setting the DAC and applies the search's rule at DC. The search deck lets
cal_ctrl search with that noise at the comparator inputs on the calibration rail of a 3.3 V
peak, then ramps the pins slowly through the rail to find the trip point that the search left,
at the calibration rail and at the active one. The start deck searches on the passive rail of
a 2.5 V peak start at 20 uA, and again on that of a 5.0 V peak start at 100 uA, each with its
droop and ripple, and the trip deck reads the trip points at the codes each search found at
that input's active rail, at DC.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import trim_figures  # noqa: E402

CODES = 32

# The whole circuit's passive rail during the search at a 2.5 V peak and 20 uA from an empty
# output (start-up deck, extracted core, one run at each corner): its mean over the first and
# the last half cycle of the search, and the largest swing within a half cycle, most of which
# falls within about 100 ns. The active rail is the settled one at tt (the same deck run on to
# 45 us), 2.415 V. The ripple values are rounded up. The phase of the ripple against the clock
# takes one of eight steps of 62.5 ns from the sample's seed, because the field's phase
# against the chip's clock is anyone's, and the whole circuit's search once ended two codes
# apart from one step to the next. The steps sit half a step (31.25 ns) off the multiples of
# 62.5 ns: a ripple that starts on a multiple of 250 or 375 ns stops ngspice at its start with
# a time step too small at the logic's output bridge.
START_RAILS = {
    "tt": {"start_rail": 2.29, "end_rail": 2.11, "ripple": 0.11},
    "ss_cold": {"start_rail": 2.46, "end_rail": 2.33, "ripple": 0.26},
    "ss_hot": {"start_rail": 2.18, "end_rail": 2.14, "ripple": 0.08},
    "ff_hot": {"start_rail": 2.10, "end_rail": 2.11, "ripple": 0.16},
}
START_ACTIVE_RAIL = 2.415

# The same at a 5.0 V peak and 100 uA (start-up deck at that input, extracted core, one run at
# each corner). There the passive bridge draws the rail down by a few hundred millivolts in
# about 150 ns near each zero crossing of the input and the rail then recovers; the largest
# swing within a half cycle is again the ripple. The active rail is the settled one at tt
# (the same deck run on to 45 us).
START_5V0_RAILS = {
    "tt": {"start_rail": 4.40, "end_rail": 4.39, "ripple": 0.47},
    "ss_cold": {"start_rail": 4.50, "end_rail": 4.52, "ripple": 0.57},
    "ss_hot": {"start_rail": 4.27, "end_rail": 4.27, "ripple": 0.27},
    "ff_hot": {"start_rail": 4.32, "end_rail": 4.32, "ripple": 0.31},
}
START_5V0_ACTIVE_RAIL = 4.86

# the starts that the trim bench runs: figure prefix, rails of the search, active rail
STARTS = (("start", START_RAILS, START_ACTIVE_RAIL), ("start_5v0", START_5V0_RAILS, START_5V0_ACTIVE_RAIL))
PHASE_STEPS = 8
PHASE_STEP_S = 62.5e-9
# a trip point beyond the trip deck's coarse sweep is no crossing at all
TRIP_LIMIT_MV = 40


class BenchError(Exception):
    pass


def inline(path, seen=()):
    """A deck body with the project's own includes read in and $ROOT resolved."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                if words[1] in seen:
                    raise BenchError(f"{words[1]} includes itself")
                lines.extend(inline(words[1], seen + (words[1],)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


# ngspice's ivlng reads a co-simulation path with a dot in a folder's name as no module at all
# (no ports, the logic held in reset), so each run gets its own copy of the compiled logic
LOGIC = "build/rtl/cal_ctrl.vvp"


def local_logic(lines, folder):
    """The deck's lines with the compiled logic's path moved to a copy in the run folder."""
    source = os.path.join(ROOT, LOGIC)
    if not any(source in line for line in lines):
        return lines
    if not os.path.isfile(source):
        raise BenchError(f"{LOGIC} is missing (make rtl)")
    shutil.copyfile(source, os.path.join(folder, "cal_ctrl.vvp"))
    return [line.replace(source, "./cal_ctrl.vvp") for line in lines]


def run_deck(name, body, params=None):
    folder = os.environ["SIGNOFF_DIR"]
    lines = local_logic(inline(body), folder)
    deck = [lines[0], f'.include "{os.environ["SIGNOFF_HEADER"]}"\n', f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n']
    body_lines = lines[1:]
    while body_lines and body_lines[-1].strip().lower() in ("", ".end"):
        body_lines.pop()
    deck += body_lines
    deck += [f".param {key}={value:.6g}\n" for key, value in (params or {}).items()]
    deck.append(".end\n")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.writelines(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(bad[:3])}")
    return log


def code_trips(log):
    """Trip points (mV) of both comparators at every code, from the sweep's echo lines."""
    trips = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "code_trip":
            trips[int(words[1])] = (float(words[2]) * 1e3, float(words[3]) * 1e3)
    if sorted(trips) != list(range(CODES)):
        raise BenchError(f"code sweep gave {len(trips)} of {CODES} codes")
    for code, pair in trips.items():
        if any(abs(value) > 100 for value in pair):
            raise BenchError(f"no trip point found at code {code}")
    return [trips[code][0] for code in range(CODES)], [trips[code][1] for code in range(CODES)]


def printed(log, needed, deck):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in needed:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"the {deck} deck did not give {', '.join(missing)}")
    return values


def search_results(log):
    needed = ["search_code_a", "search_code_b", "search_trip_a_mv", "search_trip_b_mv",
              "search_active_trip_a_mv", "search_active_trip_b_mv", "search_t_active_us"]
    return printed(log, needed, "search")


def start_codes(log):
    """The codes that the start deck's search ended on."""
    values = printed(log, ["start_code_a", "start_code_b"], "start")
    codes = []
    for name in ("start_code_a", "start_code_b"):
        code = values[name]
        if code != int(code) or not 0 <= code < CODES:
            raise BenchError(f"{name} = {code} is no trim code")
        codes.append(int(code))
    return codes


def start_rails(corner, seed, rails=START_RAILS):
    if corner not in rails:
        raise BenchError(f"no passive rail of this start is known for corner {corner}")
    return dict(rails[corner], ripple_delay=((seed - 1) % PHASE_STEPS + 0.5) * PHASE_STEP_S)


def trip_points(code_a, code_b, rail, name="start_trip"):
    """Both comparators' trip points (mV) at DC at the given codes and rail, from the trip deck."""
    trips = printed(run_deck(name, "benches/start_trip.sp",
                             {"code_a": code_a, "code_b": code_b, "vrail": rail}),
                    ["trip_a_mv", "trip_b_mv"], "trip")
    return checked_trips(trips)


def checked_trips(trips):
    for name, value in trips.items():
        if abs(value) >= TRIP_LIMIT_MV:
            raise BenchError(f"{name} = {value} mV: no trip point found")
    return trips


def quiet_code(trips):
    """The search's rule at DC on the swept trip points: a trial bit stays while the pins at
    the rail lie above its trip point, so that raw reads 1."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if trips[code + bit] < 0:
            code += bit
    return code


def active_results(log):
    """Trip points (mV) at the 5.0 V peak's active rail with the codes of its calibration rail."""
    active = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "active_trip_5v0":
            active = (float(words[1]) * 1e3, float(words[2]) * 1e3)
    if active is None:
        raise BenchError("the code deck did not give the trip points at the active rail")
    if any(abs(value) > 20 for value in active):
        raise BenchError("no trip point found at the active rail")
    return active


def main():
    try:
        noise = printed(run_deck("trim_noise", "benches/trim_noise.sp"), ["noise_in_mv"], "noise")["noise_in_mv"]
        codes_log = run_deck("trim_codes", "benches/trim_codes.sp")
        trips_a, trips_b = code_trips(codes_log)
        quiet = {"quiet_code_a": quiet_code(trips_a), "quiet_code_b": quiet_code(trips_b)}
        active_5v0 = active_results(codes_log)
        search_log = run_deck("trim_search", "benches/trim_search.sp", {"noise_sigma": noise * 1e-3})
        search = search_results(search_log)
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = int(os.environ.get("SIGNOFF_SEED", "1"))
        starts = {}
        for name, rails, active_rail in STARTS:
            start_params = dict(start_rails(corner, seed, rails), noise_sigma=noise * 1e-3)
            code_a, code_b = start_codes(run_deck(f"trim_{name}", "benches/trim_start.sp", start_params))
            trips = trip_points(code_a, code_b, active_rail, f"{name}_trip")
            starts[name] = {"start_code_a": code_a, "start_code_b": code_b, "start_trip_a_mv": trips["trip_a_mv"],
                            "start_trip_b_mv": trips["trip_b_mv"]}
        figures = trim_figures.figures(trips_a, trips_b, search, quiet, active_5v0, noise, starts["start"],
                                       starts["start_5v0"])
    except (BenchError, trim_figures.FigureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

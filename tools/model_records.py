#!/usr/bin/env python3
"""Records too long for CI, from the real-number model with one model bench run's parameters."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_bench  # noqa: E402
from trim_bench import BenchError  # noqa: E402

PEAKS = (2.5, 3.0, 3.3, 3.5, 4.0, 4.5, 5.0)
LOADS = (20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3)
# a light load's rail settles slowly, so a run that still drifts is repeated longer
RUN_CYCLES = (60, 120, 240)

# Untrimmed offset sigma and trim step of the trim bench at tt, from the README's results:
# 3.35 mV sigma over 30 samples, and a largest step of 1.39 mV, rounded up to the plan's 1.5 mV.
SIGMA_MV = 3.4
STEP_MV = 1.5
LIMIT_MV = 3.0


class RecordError(Exception):
    pass


# ---- parameter file ------------------------------------------------------------------------

def read_parameters(path):
    """The parameter file as a dict, and the corner named on its first line."""
    values, corner = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if number == 1:
                match = re.search(r"corner (\w+)", text)
                corner = match.group(1) if match else None
            if not text or text.startswith("#"):
                continue
            match = re.match(r"(\w+) = (\S+)$", text)
            if not match:
                raise RecordError(f"{path}:{number}: garbled line '{text}'")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {error}") from error
    if corner is None:
        raise RecordError(f"{path} does not name its corner on its first line")
    return values, corner


# ---- statistics ----------------------------------------------------------------------------

def distribution(values, limit):
    """Mean, sigma, the value of largest magnitude (with its sign) and the share within limit."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RecordError("a distribution needs two or more finite values")
    worst = values[np.argmax(np.abs(values))]
    return {
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "worst": float(worst),
        "within_pct": 100.0 * float(np.mean(np.abs(values) <= limit)),
    }


def parse_calibration(text, draws):
    """Codes and trip points (mV) of every draw, from the calibration top's output."""
    rows = []
    failures = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "draw":
            try:
                rows.append((int(words[1]), int(words[2]), int(words[3]), float(words[4]), float(words[5])))
            except ValueError as error:
                raise RecordError(f"garbled draw '{line.strip()}'") from error
        elif words[:2] == ["failures", "="] and len(words) == 3:
            failures = int(words[2])
    if failures is None:
        raise RecordError("the calibration run did not finish")
    if failures or len(rows) != draws or [row[0] for row in rows] != list(range(draws)):
        raise RecordError(f"{failures} failed and {len(rows)} of {draws} draws reported")
    table = np.array(rows, float)
    return table[:, 1:3].astype(int), table[:, 3:5]


# ---- runs ----------------------------------------------------------------------------------

def sweep_point(runtime, image, base_path, folder, vpk, iload):
    """Figures of one operating point, run longer while the rail still drifts."""
    for cycles in RUN_CYCLES:
        name = os.path.join(folder, f"point_{vpk:g}_{iload * 1e6:g}u_{cycles}.params")
        with open(base_path) as source, open(name, "w") as handle:
            handle.write(source.read())
            handle.write(f"vpk = {vpk:.9g}\niload = {iload:.9g}\nrun_cycles = {cycles}\n")
        try:
            figures, cpu = model_bench.run_model(runtime, image, name, timeout=3600)
            return figures, cpu, cycles
        except BenchError as error:
            if "still moves" not in str(error) or cycles == RUN_CYCLES[-1]:
                raise RecordError(f"{vpk:g} V, {iload * 1e6:g} uA: {error}") from error
    raise RecordError("unreachable")


def sweep(runtime, image, base_path, folder, jobs):
    points = [(vpk, iload) for vpk in PEAKS for iload in LOADS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep_point, runtime, image, base_path, folder, *point): point for point in points}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def calibration(folder, values, draws, sigma_mv, step_mv, seed):
    compiler, runtime = model_bench.icarus()
    image = os.path.join(folder, "crossrect_calibration.vvp")
    sources = [os.path.join(ROOT, "model", "comparator_model.sv"), os.path.join(ROOT, "model", "crossrect_model.sv"),
               os.path.join(ROOT, "rtl", "cal_ctrl.sv")]
    result = subprocess.run([compiler, "-g2012", "-s", "crossrect_calibration", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"iverilog: {result.stderr.strip()}")
    offsets = np.random.default_rng(seed).normal(0.0, sigma_mv, size=(draws, 2))
    offset_file = os.path.join(folder, "offsets.txt")
    np.savetxt(offset_file, offsets, fmt="%.6f")
    timing = [f"+{name}={values[name]:.9g}" for name in
              ("delay_on_ns", "delay_off_ns", "charge_on_mv_ns", "charge_off_mv_ns")]
    result = subprocess.run([runtime, "-n", image, f"+offsets={offset_file}", f"+step_mv={step_mv:.9g}"] + timing,
                            capture_output=True, text=True, timeout=3600)
    if result.returncode != 0:
        raise RecordError(f"the calibration run failed: {result.stdout.strip().splitlines()[-1:]}")
    codes, trips = parse_calibration(result.stdout, draws)
    return offsets, codes, trips


# ---- output --------------------------------------------------------------------------------

def plots(results, folder, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = f"model, parameters from the model bench at {corner}"
    for figure_name, key, label in (("model_efficiency.png", "efficiency_pct", "efficiency (%)"),
                                    ("model_ratio.png", "ratio", "conversion ratio")):
        fig, axis = plt.subplots(figsize=(6, 4))
        for iload in LOADS:
            axis.plot(PEAKS, [results[(vpk, iload)][0][key] for vpk in PEAKS], marker="o",
                      label=f"{iload * 1e6:g} uA")
        axis.set_xlabel("pin peak (V)")
        axis.set_ylabel(label)
        axis.set_title(f"{label.split(' (')[0].capitalize()} over input and load ({run})", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, title="load", title_fontsize=7)
        fig.tight_layout()
        fig.savefig(os.path.join(folder, figure_name), dpi=100)
        plt.close(fig)

    fig, axis = plt.subplots(figsize=(6, 4))
    for vpk in PEAKS:
        loads = [iload * 1e6 for iload in LOADS]
        shares = [results[(vpk, iload)][0]["qrev_pct"] for iload in LOADS]
        line, = axis.semilogx(loads, shares, label=f"{vpk:g} V")
        joined = [main_joined(results[(vpk, iload)][0]) for iload in LOADS]
        axis.plot([x for x, j in zip(loads, joined) if j], [y for y, j in zip(shares, joined) if j], "o",
                  color=line.get_color())
        axis.plot([x for x, j in zip(loads, joined) if not j], [y for y, j in zip(shares, joined) if not j], "o",
                  markerfacecolor="none", color=line.get_color())
    axis.text(0.02, 0.97, "filled: main segment joined, open: lead alone", transform=axis.transAxes,
              fontsize=7, va="top")
    axis.axhline(10, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("reverse charge (% of forward)")
    axis.set_title(f"Reverse charge against load ({run})", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, title="pin peak", title_fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "model_reverse.png"), dpi=100)
    plt.close(fig)


def list_table(header, rows):
    """A reStructuredText list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def main_joined(figures):
    """True where the main segment joined in at least half of the measured half cycles."""
    return figures["main_joins"] >= 0.5 * figures["half_cycles"]


def grid_table(results, key, form, mark=False):
    header = ["pin peak"] + [f"{iload * 1e6:g} uA" for iload in LOADS]
    rows = [[f"{vpk:g} V"] + [form.format(results[(vpk, iload)][0][key])
                               + (" (m)" if mark and main_joined(results[(vpk, iload)][0]) else "")
                               for iload in LOADS] for vpk in PEAKS]
    return list_table(header, rows)


def ideal_codes(offsets, step_mv):
    """The code that a perfect search leaves: the highest whose trip point is below zero."""
    codes = np.ceil(16.5 - np.asarray(offsets, float) / step_mv) - 1
    return np.clip(codes, 0, 31).astype(int)


def write_records(path, command, parameter_path, corner, values, results, offsets, codes, trips,
                  args, cpu_total, wall):
    untrimmed = distribution(offsets.ravel(), LIMIT_MV)
    residual = distribution(trips.ravel(), LIMIT_MV)
    cpu = [result[1] for result in results.values()]
    longer = sorted(f"{vpk:g} V and {iload * 1e6:g} uA ({result[2]} cycles)"
                    for (vpk, iload), result in results.items() if result[2] != RUN_CYCLES[0])
    miss = codes.ravel() - ideal_codes(offsets, args.step_mv).ravel()
    exact_pct = 100.0 * float(np.mean(miss == 0))
    below_pct = 100.0 * float(np.mean(miss < 0))
    above_pct = 100.0 * float(np.mean(miss > 0))
    largest_miss = int(np.max(np.abs(miss)))
    stats = [["untrimmed", untrimmed], ["residual after calibration", residual]]
    calibration_table = list_table(
        ["offset", "mean", "sigma", "largest magnitude", f"within {LIMIT_MV:g} mV"],
        [[name, f"{d['mean']:.2f} mV", f"{d['sigma']:.2f} mV", f"{d['worst']:.2f} mV", f"{d['within_pct']:.1f} %"]
         for name, d in stats])
    run = f"model, parameters from the model bench at {corner}"
    text = f""".. Generated by `{command}`; do not edit, run it again.

Model records
=============

These records come from the real-number model (model/crossrect_model.sv) in Icarus Verilog,
with the parameters that one model bench run measured at {corner} and left in its parameter
file ({os.path.relpath(parameter_path, ROOT)}). They are too long for CI. Every figure in the
tables and plots is from the model, never from the transistors. The model bench holds the
model's mean rail within 3 % of the extracted circuit at 3.3 V peak and 1 mA, and the points
away from there carry the model's own simplifications (below).

Each operating point runs from half the peak under a field that rises over 20 us, with the
amplitude servo holding the pins' peak, and is measured over its last 10 whole cycles. A point
whose rail still moved by more than 1 % over those cycles was run again with more cycles.

Efficiency and ratio
--------------------

Efficiency is load power over the power into the pins, in percent ({run}).

{grid_table(results, "efficiency_pct", "{:.1f}")}

Conversion ratio is the mean rail over the pins' peak ({run}).

{grid_table(results, "ratio", "{:.3f}")}

.. image:: plots/model_efficiency.png

.. image:: plots/model_ratio.png

At light load the rail sits near the peak, but the efficiency falls, because the rail current
beyond the load ({1e6 * values["irail_a"]:.1f} uA in the model) and the reverse charge then
outweigh the load.

Reverse charge
--------------

Reverse charge is the charge per cycle that flows back out of VR, as a share of the forward
charge of a settled rail ({run}). The specification's limit is 10 % at 5.0 V peak and 100 uA.

{grid_table(results, "qrev_pct", "{:.1f}", mark=True)}

.. image:: plots/model_reverse.png

Two effects shape the share. It grows as the load falls, because the comparator turns off
some time after the current's zero crossing ({values["delay_off_ns"]:.1f} ns plus the overdrive
that it integrates, then {values["gate_off_ns"]:.1f} ns in the gate drive) while the forward charge
shrinks with the load. It also jumps where the main segment starts to join (marked m, joined
in at least half of the measured half cycles). The big detector decides about
{values["big_delay_ns"]:.0f} ns after the lead's drop passes {values["big_mv"]:.0f} mV, so near that
load the main segment joins close to the current's peak and stays on through the zero
crossing, where the drop that the comparator senses is about eight times smaller and its
turn-off comes later.

Calibration
-----------

Each draw gives both comparators an untrimmed offset from a normal distribution of
{args.sigma_mv:g} mV sigma, and the calibration logic (rtl/cal_ctrl.sv, compiled with the model)
runs its whole sequence against two comparator models with a {args.step_mv:g} mV trim step. The
sigma and step are the trim bench's at tt. The comparators take their delays and integrated
overdrive from the parameter file ({values["charge_on_mv_ns"]:.0f} mV*ns to turn on and
{values["charge_off_mv_ns"]:.0f} mV*ns to turn off), and have no noise. The draws use a fixed
seed ({args.seed}), {args.draws} draws of two comparators each ({run}).

{calibration_table}

The search keeps a trial bit while raw reads 1, so a perfect search settles on the highest
code whose trip point is still below zero and leaves a residual between minus one step and
zero. The search chose that code in {exact_pct:.1f} % of the comparators, a lower one in
{below_pct:.1f} % and a higher one in {above_pct:.1f} % (at most {largest_miss} code{"s" if largest_miss != 1 else ""} away). A
miss comes from a trial bit whose small overdrive the model's comparator does not integrate to
a decision before the logic samples raw, two clocks after the code changed, so the bit is
decided on the previous trial's output. The comparator's integrated overdrive is fitted on
ramps of 4.5 and 18 mV/ns, far steeper than the last bits of a search, and the transistors
decide those faster: the trim bench's own search left at most 1.30 mV at tt over 30 samples.
This record therefore reads pessimistic on the residual.

What the model leaves out
-------------------------

- The comparator delays, the big threshold and the rail current are measured at a 3.0 V rail
  (the rail of 3.3 V peak and 1 mA) and held at every other point.
- The body diodes are the bridge's measured current against voltage at one rail (3.0 V), and
  the channels follow R = r_fixed + r_slope/(V - vt) fitted at 2.0 to 4.5 V of gate drive.
- The big detector's delay is measured on a ramp that starts below the rail, where the
  comparator's first stage is still charging. In the whole circuit the pin has overshot the
  rail before the lead turns on, and the main segment joins earlier than in the model (6 ns
  at tt, 13 ns at ss_hot in the model bench's runs), probably because that stage has charged
  already. The model's rail then reads low, by up to 2 % at the hot corners.
- There is no noise, no mismatch in the rectifier runs, and no passive start-up or detector.

Run
---

{len(results)} operating points took {cpu_total:.0f} s of CPU ({min(cpu):.1f} to {max(cpu):.1f} s a point),
and the whole record {wall:.0f} s of wall time. Points run longer: {", ".join(longer) if longer else "none"}.
"""
    with open(path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="crossrect_model.params left by a model bench run")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--sigma-mv", type=float, default=SIGMA_MV,
                        help="untrimmed offset sigma (default: the trim bench at tt)")
    parser.add_argument("--step-mv", type=float, default=STEP_MV,
                        help="trim step (default: the trim bench at tt)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "model_records.rst"))
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if args.draws < 2 or args.sigma_mv <= 0 or args.step_mv <= 0 or args.jobs < 1:
            raise RecordError("draws, sigma, step and jobs must be positive")
        values, corner = read_parameters(args.parameters)
        folder = os.path.join(ROOT, "build", "model_records")
        os.makedirs(folder, exist_ok=True)
        runtime, image = model_bench.compile_model(folder)
        results = sweep(runtime, image, os.path.abspath(args.parameters), folder, args.jobs)
        offsets, codes, trips = calibration(folder, values, args.draws, args.sigma_mv, args.step_mv, args.seed)
        os.makedirs(args.plots, exist_ok=True)
        plots(results, args.plots, corner)
        command = " ".join(["build/venv/bin/python tools/model_records.py"] + [
            os.path.relpath(os.path.abspath(word), ROOT) if word == args.parameters else word
            for word in (argv if argv is not None else sys.argv[1:])])
        cpu_total = sum(result[1] for result in results.values())
        write_records(args.output, command, os.path.abspath(args.parameters), corner, values, results,
                      offsets, codes, trips, args, cpu_total, time.time() - started)
    except (RecordError, BenchError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print(f"model_records: wrote {os.path.relpath(args.output, ROOT)} in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Model bench: block runs give the model its parameters, then model and circuit meet at 3.3 V and 1 mA."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import post  # noqa: E402
from trim_bench import BenchError, run_deck  # noqa: E402

# bench constants: coil, output capacitor and source, as in benches/lib
COIL_H = 4.7e-6
COIL_OHM = 1.48
COUT_F = 10e-9
FREQ_HZ = 1e6
AMP_RATIO = 1.05
# coil_source.spice integrates 1.2e7 * (vpk - crest) over a 27 ns window each cycle
SERVO_GAIN = 1.2e7 * 27e-9
LOAD_KNEE_V = 0.1

# block-run figures
BUDGET_VSG = 2.8
BUDGET_VGS = 3.0
DIODE_CURRENT = 1e-3

# The model's run starts at half the peak under a field that rises over 20 us. A quicker
# start rings the coil against the output capacitor and leaves a light load's rail above its
# level for hundreds of cycles.
STEP_NS = 1.0
RUN_CYCLES = 60
MEASURE_CYCLES = 10
VR_START_RATIO = 0.5
FIELD_RISE_S = 20e-6
VPK = 3.3
ILOAD = 1e-3


class FitError(BenchError):
    pass


# ---- block-run logs -------------------------------------------------------------------------

def echo_rows(log, tag, width):
    """Rows of `width` numbers that the deck echoed after `tag`."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != width + 1:
                raise BenchError(f"'{line.strip()}' does not hold {width} values")
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise BenchError(f"'{line.strip()}': {error}") from error
    return rows


def parse_bridge(log):
    segments = {"lead": [], "both": [], "lower": []}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "bridge_segment" and words[1] in segments:
            segments[words[1]].append([float(word) for word in words[2:]])
    diodes = {"upper": [], "lower": []}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "bridge_diode" and words[1] in diodes:
            diodes[words[1]].append([float(word) for word in words[2:]])
    admittance = echo_rows(log, "bridge_admittance", 3)
    for name, rows in list(segments.items()) + list(diodes.items()):
        if len(rows) < 3:
            raise BenchError(f"the bridge deck gave {len(rows)} points for {name}")
    if len(admittance) != 2:
        raise BenchError("the bridge deck did not give the pin admittance at two frequencies")
    return segments, diodes, admittance


def parse_comparator(log):
    trips = echo_rows(log, "cmp_trip", 2)
    search = echo_rows(log, "cmp_search", 1)
    big = echo_rows(log, "cmp_big", 1)
    edges = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["cmp_edges"] and len(words) == 11 and words[1] in ("low", "high"):
            try:
                edges[words[1]] = [float(word) for word in words[2:]]
            except ValueError as error:
                raise BenchError(f"a comparator edge was not measured: {line.strip()}") from error
    pulse = echo_rows(log, "cmp_pulse", 2)
    slopes = echo_rows(log, "cmp_slopes", 2)
    if (len(trips) != 3 or len(search) != 1 or len(big) != 1 or sorted(edges) != ["high", "low"]
            or len(pulse) != 1 or len(slopes) != 1):
        raise BenchError("the comparator deck did not give its trip points, edges, pulse and slopes")
    return {"trips": trips, "code": int(search[0][0]), "big_v": big[0][0], "edges": edges, "pulse": pulse[0],
            "slopes": slopes[0]}


def parse_rail(log):
    rows = echo_rows(log, "rail_current", 5)
    if len(rows) != 1:
        raise BenchError("the rail deck did not give its current")
    vra, irail, act_min, lead_a_min, lead_b_min = rows[0]
    if act_min < 0.5 * vra:
        raise BenchError("act_ok fell in the rail deck's window")
    if lead_a_min > 0.5 * vra or lead_b_min > 0.5 * vra:
        raise BenchError("a lead segment never turned on in the rail deck's window")
    return vra, irail


# ---- fits -----------------------------------------------------------------------------------

def fit_channel(volts, ohms):
    """R(V) = r_fixed + r_slope / (V - vt) through on-resistances at several gate drives.

    For each trial vt the two others are a linear least-squares fit; the vt with the least
    relative error wins. Returns (r_fixed, r_slope, vt, worst relative error).
    """
    volts = np.asarray(volts, float)
    ohms = np.asarray(ohms, float)
    if len(volts) < 3 or len(volts) != len(ohms) or np.any(ohms <= 0) or not np.all(np.isfinite(ohms)):
        raise FitError("a channel fit needs three or more positive resistances")
    best = None
    for vt in np.linspace(-1.0, volts.min() - 0.05, 400):
        basis = np.column_stack([np.ones_like(volts), 1.0 / (volts - vt)])
        (r_fixed, r_slope), *_ = np.linalg.lstsq(basis / ohms[:, None], np.ones_like(volts), rcond=None)
        if r_slope <= 0:
            continue
        error = np.max(np.abs(basis @ [r_fixed, r_slope] / ohms - 1.0))
        if best is None or error < best[3]:
            best = (float(r_fixed), float(r_slope), float(vt), float(error))
    if best is None or best[3] > 0.03:
        raise FitError("on-resistance does not follow r_fixed + r_slope/(V - vt) within 3 %")
    return best


def channel_ohms(fit, volts):
    r_fixed, r_slope, vt = fit[:3]
    return r_fixed + r_slope / (volts - vt)


def diode_table(points):
    """x0, dx and ln(I) of a diode on a uniform grid; the current must rise with x."""
    points = np.asarray(points, float)
    x, current = points[:, 0], points[:, 1]
    steps = np.diff(x)
    if len(x) < 3 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise FitError("a diode table needs three or more points on a uniform grid")
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise FitError("a diode current is not positive and rising")
    return float(x[0]), float(steps.mean()), np.log(current)


def diode_voltage(table, current):
    x0, dx, ln_i = table
    target = math.log(current)
    if not ln_i[0] <= target <= ln_i[-1]:
        raise FitError(f"{current:g} A lies outside the diode table")
    return float(np.interp(target, ln_i, x0 + dx * np.arange(len(ln_i))))


def pin_admittance(rows):
    """Pin capacitance and the snubber's series R and C from the admittance at two frequencies.

    Y = jwCp + 1/(Rs + 1/(jwCs)). For the right Cp, what is left after it is the same series
    RC at both frequencies, so its real parts agree. The drawn resistor is not exactly a
    lumped one, so Cp is taken where they come closest, and they must agree within 2 %.
    """
    (f1, g1, b1), (f2, g2, b2) = rows
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    y1, y2 = complex(g1, b1), complex(g2, b2)
    if not (f1 > 0 and f2 > f1 and g1 > 0 and g2 > 0 and b1 > 0 and b2 > 0):
        raise FitError("the pin admittance is not that of a capacitance with a lossy branch")
    trials = np.linspace(0.0, min(b1 / w1, b2 / w2), 4001)[:-1]
    first = (1 / (y1 - 1j * w1 * trials)).real
    second = (1 / (y2 - 1j * w2 * trials)).real
    mismatch = np.abs(first - second) / np.maximum(np.abs(first), 1e-30)
    best = int(np.argmin(mismatch))
    if mismatch[best] > 0.02:
        raise FitError("no pin capacitance leaves one series RC at both frequencies")
    cp = float(trials[best])
    series = 1 / (y1 - 1j * w1 * cp)
    rs, cs = series.real, -1 / (w1 * series.imag)
    if rs <= 0 or cs <= 0:
        raise FitError("the snubber fit gave a negative element")
    return cp, cs, rs


def delay_fit(slow, fast, slope_slow, slope_fast):
    """Fixed delay t0 and overdrive charge K of d(s) = t0 + sqrt(2K/s), through two ramps.

    Delays are in ns and slopes in mV/ns, so K is in mV*ns. A fit with t0 below zero keeps
    t0 = 0 and takes K from the slow ramp, and a delay that does not shrink on the fast ramp
    is a plain delay.
    """
    if slow <= 0 or fast <= 0 or slope_fast <= slope_slow or slope_slow <= 0:
        raise FitError("delays and slopes must be positive, the fast ramp steeper")
    if slow <= fast:
        return slow, 0.0
    u_slow, u_fast = slope_slow ** -0.5, slope_fast ** -0.5
    c = (slow - fast) / (u_slow - u_fast)
    t0 = slow - c * u_slow
    if t0 < 0:
        return 0.0, 0.5 * slope_slow * slow ** 2
    return t0, 0.5 * c * c


def trip_equation(trips, code):
    """Offset and step (mV) of trip = offset + step*(code - 16.5) from DC trip points (V)."""
    by_code = {int(round(c)): 1e3 * v for c, v in trips}
    if 8 not in by_code or 24 not in by_code or code not in by_code:
        raise FitError("trip points at codes 8, 24 and the search's code are needed")
    step = (by_code[24] - by_code[8]) / 16
    if not 0 < step < 10:
        raise FitError(f"a trim step of {step:.3g} mV")
    return by_code[code] - step * (code - 16.5), step, by_code[code]


def comparator_timing(data, slope_low, slope_high):
    """Delays (ns) of the comparator and gate drive from the edge times of both ramps.

    Edge order per ramp: pin up through the rail, raw up, lead gate down, pin through the big
    threshold, big up, main gate down, pin down through the rail, raw down, lead gate up.
    The comparator's own delays count from its trip point, not from the rail.
    """
    offset, step, trip = trip_equation(data["trips"], data["code"])
    timing = {}
    for ramp in ("low", "high"):
        z_on, raw_on, lead_on, big_cross, big_up, main_on, z_off, raw_off, lead_off = data["edges"][ramp]
        slope = (slope_low if ramp == "low" else slope_high) * 1e-6
        if not np.all(np.isfinite(data["edges"][ramp])):
            raise BenchError(f"a comparator edge is missing on the {ramp} ramp")
        if not (z_on < raw_on < z_off < raw_off and big_cross < big_up < z_off):
            raise BenchError(f"comparator edges out of order on the {ramp} ramp")
        timing[ramp] = {
            "on": 1e9 * (raw_on - z_on) - trip / slope,
            "off": 1e9 * (raw_off - z_off) + trip / slope,
            "big": 1e9 * (big_up - big_cross),
            "gate_on": 1e9 * (lead_on - raw_on),
            "gate_off": 1e9 * (lead_off - raw_off),
            "main_on": 1e9 * (main_on - max(big_up, lead_on)),
            "t_on": 1e9 * (lead_on - z_on),
            "t_off": 1e9 * (lead_off - z_off),
        }
    low_slope, high_slope = slope_low * 1e-6, slope_high * 1e-6
    on = delay_fit(timing["low"]["on"], timing["high"]["on"], low_slope, high_slope)
    off = delay_fit(timing["low"]["off"], timing["high"]["off"], low_slope, high_slope)
    big = delay_fit(timing["low"]["big"], timing["high"]["big"], low_slope, high_slope)
    pulse_on, pulse_off = data["pulse"]
    return {
        "offset_mv": offset, "step_mv": step, "trip_mv": trip,
        "delay_on_ns": on[0], "charge_on_mv_ns": on[1],
        "delay_off_ns": off[0], "charge_off_mv_ns": off[1],
        "big_mv": 1e3 * data["big_v"], "big_delay_ns": big[0], "big_charge_mv_ns": big[1],
        "gate_on_ns": max(0.0, 0.5 * (timing["low"]["gate_on"] + timing["high"]["gate_on"])),
        "gate_off_ns": max(0.0, 0.5 * (timing["low"]["gate_off"] + timing["high"]["gate_off"])),
        "main_on_ns": max(0.0, 0.5 * (timing["low"]["main_on"] + timing["high"]["main_on"])),
        "min_on_ns": 1e9 * (pulse_off - pulse_on),
        "t_on_ns": timing["low"]["t_on"], "t_off_ns": timing["low"]["t_off"],
        "t_on_fast_ns": timing["high"]["t_on"], "t_off_fast_ns": timing["high"]["t_off"],
    }


def bridge_parameters(segments, diodes, admittance):
    rows = {name: np.asarray(values, float) for name, values in segments.items()}
    fits = {name: fit_channel(values[:, 0], values[:, 1] / values[:, 2]) for name, values in rows.items()}
    upper, lower = diode_table(diodes["upper"]), diode_table(diodes["lower"])
    pin_c, snubber_c, snubber_r = pin_admittance(admittance)
    lead_budget = channel_ohms(fits["lead"], BUDGET_VSG)
    both_budget = channel_ohms(fits["both"], BUDGET_VSG)
    if both_budget >= lead_budget:
        raise FitError("the main segment adds no conductance")
    return {
        "fits": fits, "upper": upper, "lower": lower,
        "pin_c_f": pin_c, "snubber_c_f": snubber_c, "snubber_r_ohm": snubber_r,
        "ron_lead_ohm": lead_budget,
        "ron_main_ohm": 1 / (1 / both_budget - 1 / lead_budget),
        "ron_switch_ohm": both_budget,
        "ron_n_ohm": channel_ohms(fits["lower"], BUDGET_VGS),
        "diode_v": diode_voltage(upper, DIODE_CURRENT),
        "diode_n_v": diode_voltage(lower, DIODE_CURRENT),
        "fit_error_pct": 100 * max(fit[3] for fit in fits.values()),
    }


# ---- parameter file and the model ---------------------------------------------------------

def parameter_lines(bridge, comparator, irail, corner):
    lines = [f"# crossrect model parameters, corner {corner}, from this run's block simulations"]

    def put(name, value):
        lines.append(f"{name} = {value:.9g}")

    lines.append("# operating point and bench")
    for name, value in (("vpk", VPK), ("iload", ILOAD), ("freq_hz", FREQ_HZ), ("coil_h", COIL_H),
                        ("coil_ohm", COIL_OHM), ("cout_f", COUT_F), ("amp_ratio", AMP_RATIO),
                        ("servo_gain", SERVO_GAIN), ("field_rise_s", FIELD_RISE_S),
                        ("load_knee_v", LOAD_KNEE_V), ("step_ns", STEP_NS),
                        ("vr_start_ratio", VR_START_RATIO), ("run_cycles", RUN_CYCLES),
                        ("measure_cycles", MEASURE_CYCLES)):
        put(name, value)
    lines.append("# switch segments and lower pair, R(V) = r_fixed + r_slope/(V - vt)")
    for name in ("lead", "both", "lower"):
        r_fixed, r_slope, vt, _ = bridge["fits"][name]
        put(f"{name}_r_fixed", r_fixed)
        put(f"{name}_r_slope", r_slope)
        put(f"{name}_vt", vt)
    lines.append("# body diodes, ln(I/A) on a uniform grid")
    for name in ("upper", "lower"):
        x0, dx, ln_i = bridge[name]
        put(f"{name}_diode_x0", x0)
        put(f"{name}_diode_dx", dx)
        put(f"{name}_diode_points", len(ln_i))
        for index, value in enumerate(ln_i):
            put(f"{name}_diode_ln_i_{index}", value)
    lines.append("# pins")
    for name in ("pin_c_f", "snubber_c_f", "snubber_r_ohm"):
        put(name, bridge[name])
    lines.append("# comparators and gate drive")
    put("offset_a_mv", comparator["offset_mv"])
    put("offset_b_mv", comparator["offset_mv"])
    for name in ("step_mv", "delay_on_ns", "delay_off_ns", "charge_on_mv_ns", "charge_off_mv_ns",
                 "big_mv", "big_delay_ns", "big_charge_mv_ns", "gate_on_ns", "gate_off_ns",
                 "main_on_ns", "min_on_ns"):
        put(name, comparator[name])
    lines.append("# rail current beyond the load")
    put("irail_a", irail)
    return lines


def icarus():
    """iverilog and vvp of Icarus Verilog 13, the first on PATH."""
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        compiler = os.path.join(folder, "iverilog")
        runtime = os.path.join(folder, "vvp")
        if os.access(compiler, os.X_OK) and os.access(runtime, os.X_OK):
            version = subprocess.run([compiler, "-V"], capture_output=True, text=True).stdout
            if "version 13" in version:
                return compiler, runtime
    raise BenchError("no Icarus Verilog 13 on PATH")


def compile_model(folder):
    compiler, runtime = icarus()
    image = os.path.join(folder, "crossrect_model.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("comparator_model.sv", "crossrect_model.sv")]
    result = subprocess.run([compiler, "-g2012", "-s", "crossrect_model", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else 'failed'}")
    return runtime, image


def run_model(runtime, image, parameter_file, timeout=600):
    """The model's figures and its own CPU time in seconds (from wait4, so runs may overlap)."""
    process = subprocess.Popen([runtime, "-n", image, f"+params={parameter_file}"],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    timer = threading.Timer(timeout, process.kill)
    timer.start()
    try:
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
        process.stdout.close()
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        lines = output.strip().splitlines()
        reason = "timed out" if process.returncode == -9 else (lines[-1] if lines else process.returncode)
        raise BenchError(f"the model failed: {reason}")
    return model_figures(output), usage.ru_utime + usage.ru_stime


MODEL_FIGURES = ("vr_mean", "vpk_pins", "ratio", "efficiency_pct", "qrev_pct", "vr_drift_mv",
                 "newton_failures")


def model_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+) = (\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"the model printed '{line.strip()}'") from error
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the model did not print {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in MODEL_FIGURES):
        raise BenchError("the model printed a value that is not a number")
    if figures["newton_failures"] > 0:
        raise BenchError(f"the model's pin solution failed {figures['newton_failures']:.0f} times")
    if abs(figures["vr_drift_mv"]) > post.DRIFT_LIMIT * 1e3 * figures["vr_mean"]:
        raise BenchError(f"the model's rail still moves {figures['vr_drift_mv']:.1f} mV over the measured cycles")
    return figures


def vr_error_pct(model_vr, circuit_vr):
    if not circuit_vr > 0 or not math.isfinite(model_vr):
        raise BenchError("no circuit rail to compare the model with")
    return 100.0 * (model_vr - circuit_vr) / circuit_vr


# ---- main ---------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-circuit", action="store_true",
                        help="skip the whole-circuit run and print no agreement figure")
    args = parser.parse_args(argv)
    # a sign-off row with at = {circuit = 0} asks for the block runs and the model alone
    if os.environ.get("SIGNOFF_CIRCUIT", "1").strip() in ("0", "0.0"):
        args.no_circuit = True
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        segments, diodes, admittance = parse_bridge(run_deck("model_bridge", "benches/model_bridge.sp"))
        bridge = bridge_parameters(segments, diodes, admittance)
        edges = parse_comparator(run_deck("model_comparator", "benches/model_comparator.sp"))
        comparator = comparator_timing(edges, *edges["slopes"])
        _, irail = parse_rail(run_deck("model_rail", "benches/model_rail.sp"))

        parameter_file = os.path.join(folder, "crossrect_model.params")
        with open(parameter_file, "w") as handle:
            handle.write("\n".join(parameter_lines(bridge, comparator, irail, corner)) + "\n")
        runtime, image = compile_model(folder)
        model, cpu = run_model(runtime, image, parameter_file)

        figures = {}
        if not args.no_circuit:
            run_deck("active", "benches/active.sp", {"vpk": VPK, "iload": ILOAD})
            circuit = post.active("active")
            # the row holds the error's magnitude; its sign is printed beside it
            signed = vr_error_pct(model["vr_mean"], circuit["vr_mean"])
            figures["vr_error_pct"] = abs(signed)
            figures["vr_error_signed_pct"] = signed
            figures["circuit_vr"] = circuit["vr_mean"]
            figures["circuit_ratio"] = circuit["ratio"]
            figures["circuit_efficiency_pct"] = circuit["efficiency_pct"]
            figures["circuit_qrev_pct"] = circuit["qrev_pct"]
        figures.update({
            "model_vr": model["vr_mean"], "ratio": model["ratio"],
            "efficiency_pct": model["efficiency_pct"], "qrev_pct": model["qrev_pct"],
            "model_cpu_s": cpu,
            "ron_lead_ohm": bridge["ron_lead_ohm"], "ron_main_ohm": bridge["ron_main_ohm"],
            "ron_switch_ohm": bridge["ron_switch_ohm"], "ron_n_ohm": bridge["ron_n_ohm"],
            "diode_v": bridge["diode_v"], "diode_n_v": bridge["diode_n_v"],
            "pin_c_pf": 1e12 * bridge["pin_c_f"], "snubber_r_ohm": bridge["snubber_r_ohm"],
            "t_on_ns": comparator["t_on_ns"], "t_off_ns": comparator["t_off_ns"],
            "t_off_fast_ns": comparator["t_off_fast_ns"], "big_mv": comparator["big_mv"],
            "big_delay_ns": comparator["big_delay_ns"], "min_on_ns": comparator["min_on_ns"],
            "step_mv": comparator["step_mv"], "offset_mv": comparator["offset_mv"],
            "irail_ua": 1e6 * irail,
        })
    except (BenchError, measure.MeasureError, KeyError, ValueError, OSError, np.linalg.LinAlgError,
            subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

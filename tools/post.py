#!/usr/bin/env python3
"""Figures of the whole-circuit benches, printed as `name = value` for the sign-off table."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1e-6
CYCLES = 10
HOLD = 5e-9
SETTLE_CYCLES = 4

# The reverse share is taken against the forward charge less what the output capacitor
# stores over the measured cycles. That holds for a rail that is nearly settled, so a rail
# still moving by more than 1 % over those cycles fails the run.
DRIFT_LIMIT = 0.01


def table_of(bench, needed):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.load_table(os.path.join(folder, f"{bench}.txt"), needed)


def switch_figures(table, start, end):
    """Gate edges, raw comparator edges and held body conduction of both switches."""
    time, vra = table["time"], table["v(vra)"]
    half = 0.5 * measure.mean(time, vra, start, end)
    figures = {}
    extra = raw_extra = 0
    over = -np.inf
    for side, pin in (("a", "v(vinp)"), ("b", "v(vinn)")):
        gate = table["v(xdut.xbridge.ga_lead)"] if side == "a" else table["v(xdut.xbridge.gb_lead)"]
        extra += measure.extra_edges(time, gate, half, start, end, PERIOD)
        raw_extra += measure.extra_edges(time, table[f"v(xdut.raw_{side})"], half, start, end, PERIOD)
        gate_off = gate > half
        over = max(over, measure.held_excess(time, table[pin] - table["v(vr)"], gate_off, HOLD, start, end))
    figures["extra_edges"] = extra
    figures["raw_extra_edges"] = raw_extra
    figures["pin_over_vr_mv"] = 1e3 * over
    return figures


NEEDED = ["v(active)", "v(vccd)", "v(vinp)", "v(vinn)", "v(vr)", "v(vra)", "i(vmeas_pin)", "i(vmeas_load)",
          "i(vmeas_rail)", "i(vmeas_vccd)", "i(vmeas_out)", "v(xdut.xbridge.ga_lead)", "v(xdut.xbridge.gb_lead)",
          "v(xdut.raw_a)", "v(xdut.raw_b)"]


def window_figures(table, start, end, mode="active"):
    """Figures over the whole cycles from start to end, in the given mode on a nearly settled rail."""
    time = table["time"]
    window = (time >= start) & (time <= end)
    active = table["v(active)"][window] > 0.5 * table["v(vccd)"][window]
    if mode == "active" and not np.all(active):
        raise measure.MeasureError("active mode does not hold over the measured cycles")
    if mode == "passive" and np.any(active):
        raise measure.MeasureError("active mode is entered with EN held low")
    vinp, vinn, vr = table["v(vinp)"], table["v(vinn)"], table["v(vr)"]
    rail_drift = measure.drift(time, vr, start, end, PERIOD)
    if abs(rail_drift) > DRIFT_LIMIT * measure.mean(time, vr, start, end):
        raise measure.MeasureError(f"the rail moves {1e3 * rail_drift:.1f} mV over the measured cycles")
    # the output capacitor takes what the rail pin gives beyond the load and the control rail
    iout = table["i(vmeas_out)"]
    icap = iout - table["i(vmeas_load)"] - table["i(vmeas_rail)"]
    figures = {
        "vpk_pins": measure.pin_peak(time, vinp, vinn, start, end),
        "vr_mean": measure.mean(time, vr, start, end),
        "vr_drift_mv": 1e3 * rail_drift,
        "ratio": measure.conversion_ratio(time, vinp, vinn, vr, start, end),
        "efficiency_pct": measure.efficiency_pct(time, vinp, vinn, table["i(vmeas_pin)"], vr,
                                                 table["i(vmeas_load)"], start, end),
        "irail_ua": 1e6 * measure.mean(time, table["i(vmeas_rail)"], start, end),
        "ivccd_ua": 1e6 * measure.mean(time, table["i(vmeas_vccd)"], start, end),
        "qrev_pct": measure.reverse_pct(time, iout, start, end, PERIOD, icap=icap),
        "qrev_unsettled_pct": measure.reverse_pct(time, iout, start, end, PERIOD),
    }
    figures.update(switch_figures(table, start, end))
    return figures


def active(bench="active"):
    table = table_of(bench, NEEDED)
    start, end = measure.last_cycles(table["time"], PERIOD, CYCLES)
    return window_figures(table, start, end)


def passive():
    """The bridge with EN held low, measured as the active bench is."""
    table = table_of("passive", NEEDED)
    start, end = measure.last_cycles(table["time"], PERIOD, CYCLES)
    return window_figures(table, start, end, mode="passive")


def reverse():
    """The 100 uA cycles before the load steps down, then the lightest load's last cycles."""
    table = table_of("reverse", NEEDED)
    time = table["time"]
    step = measure.load_step(time, table["i(vmeas_load)"])
    start, end = measure.last_cycles(time[time <= step], PERIOD, CYCLES)
    figures = window_figures(table, start, end)
    light_start, light_end = measure.last_cycles(time, PERIOD, CYCLES)
    if light_start < step + SETTLE_CYCLES * PERIOD:
        raise measure.MeasureError("the light load's cycles start too soon after the load step")
    light = window_figures(table, light_start, light_end)
    for name in ("vr_mean", "vr_drift_mv", "qrev_pct", "qrev_unsettled_pct", "extra_edges", "raw_extra_edges"):
        figures[f"light_{name}"] = light[name]
    figures["light_iload_ua"] = 1e6 * measure.mean(time, table["i(vmeas_load)"], light_start, light_end)
    return figures


def main(argv):
    benches = {"active": active, "reverse": reverse, "passive": passive}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: post.py active|reverse|passive", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]]()
    except measure.MeasureError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

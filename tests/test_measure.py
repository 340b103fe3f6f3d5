import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOLS = os.path.join(HERE, "..", "tools")
sys.path.insert(0, TOOLS)
import measure  # noqa: E402
import post  # noqa: E402

PERIOD = 1e-6


def grid(cycles=12, points=4000):
    return np.linspace(0.0, cycles * PERIOD, cycles * points + 1)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


# Windows

def test_last_cycles_on_source_phase():
    time = np.linspace(0, 12.4e-6, 1000)
    start, end = measure.last_cycles(time, PERIOD, 10)
    assert end == pytest.approx(12e-6)
    assert start == pytest.approx(2e-6)


def test_last_cycles_too_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.last_cycles(np.linspace(0, 5e-6, 100), PERIOD, 10)


# Ratio and efficiency

def test_ratio_uses_peak_not_peak_to_peak():
    time = grid()
    vinp = 1.65 + 1.65 * np.sin(2 * np.pi * time / PERIOD)
    vinn = 1.65 - 1.65 * np.sin(2 * np.pi * time / PERIOD)
    vr = np.full_like(time, 2.97)
    start, end = measure.last_cycles(time, PERIOD, 10)
    assert measure.pin_peak(time, vinp, vinn, start, end) == pytest.approx(3.3, rel=1e-4)
    assert measure.conversion_ratio(time, vinp, vinn, vr, start, end) == pytest.approx(0.9, rel=1e-4)


def test_efficiency_known_answer():
    time = grid()
    phase = 2 * np.pi * time / PERIOD
    vin = 3.3 * np.sin(phase)
    ipin = 2e-3 * np.sin(phase)              # 3.3 mW into the pins
    vr = np.full_like(time, 3.0)
    iload = np.full_like(time, 0.8e-3)       # 2.4 mW out
    start, end = measure.last_cycles(time, PERIOD, 10)
    value = measure.efficiency_pct(time, vin, np.zeros_like(time), ipin, vr, iload, start, end)
    assert value == pytest.approx(100 * 2.4 / 3.3, rel=1e-3)


def test_efficiency_sign_of_pin_current():
    time = grid()
    phase = 2 * np.pi * time / PERIOD
    start, end = measure.last_cycles(time, PERIOD, 10)
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(time, np.sin(phase), 0 * time, -1e-3 * np.sin(phase),
                               np.ones_like(time), 1e-4 * np.ones_like(time), start, end)


# Forward and reverse charge

def pulses(time, forward, reverse):
    """A forward pulse of `forward` coulombs and a reverse one of `reverse` coulombs each cycle."""
    phase = (time % PERIOD) / PERIOD
    current = np.zeros_like(time)
    current[(phase > 0.2) & (phase < 0.3)] = forward / (0.1 * PERIOD)
    current[(phase > 0.6) & (phase < 0.65)] = -reverse / (0.05 * PERIOD)
    return current


@pytest.mark.parametrize("forward,reverse", [(100e-12, 7e-12), (7e-12, 100e-12)])
def test_charge_split_both_orders(forward, reverse):
    time = grid(points=20000)
    current = pulses(time, forward, reverse)
    start, end = measure.last_cycles(time, PERIOD, 10)
    got_forward, got_reverse = measure.charge_per_cycle(time, current, start, end, PERIOD)
    assert got_forward == pytest.approx(forward, rel=2e-3)
    assert got_reverse == pytest.approx(reverse, rel=2e-3)
    assert measure.reverse_pct(time, current, start, end, PERIOD) == pytest.approx(100 * reverse / forward, rel=3e-3)


def test_charge_split_at_zero_crossing():
    time = np.array([0.0, 1e-6])
    current = np.array([1.0, -1.0])
    positive, negative = measure.split_integral(time, current, 0.0, 1e-6)
    assert positive == pytest.approx(0.25e-6)
    assert negative == pytest.approx(0.25e-6)


# Edges

def gate_wave(time, extra_cycle=None):
    """Off (high) except an on-pulse each cycle; one cycle may carry a second pulse."""
    phase = (time % PERIOD) / PERIOD
    gate = np.ones_like(time) * 3.3
    gate[(phase > 0.2) & (phase < 0.35)] = 0.0
    if extra_cycle is not None:
        cycle = np.floor(time / PERIOD)
        gate[(cycle == extra_cycle) & (phase > 0.4) & (phase < 0.42)] = 0.0
    return gate


def test_extra_edges_clean_and_chattering():
    time = grid(points=20000)
    start, end = measure.last_cycles(time, PERIOD, 10)
    assert measure.extra_edges(time, gate_wave(time), 1.65, start, end, PERIOD) == 0
    assert measure.extra_edges(time, gate_wave(time, extra_cycle=5), 1.65, start, end, PERIOD) == 2


def test_edges_interpolated_time():
    time = np.array([0.0, 1.0, 2.0])
    crossing = measure.edges(time, np.array([0.0, 2.0, 0.0]), 1.5, 0.0, 2.0)
    assert crossing == pytest.approx([0.75, 1.25])


# Held body conduction

def test_held_excess_needs_the_hold_time():
    time = np.linspace(0, 200e-9, 20001)
    excess = np.where((time > 50e-9) & (time < 60e-9), 0.5, -1.0)
    excess = np.where((time > 100e-9) & (time < 102e-9), 0.9, excess)
    off = np.ones_like(time, dtype=bool)
    value = measure.held_excess(time, excess, off, 5e-9, 0, 200e-9)
    assert value == pytest.approx(0.5)


def test_held_excess_ignores_conduction():
    time = np.linspace(0, 200e-9, 20001)
    excess = np.where((time > 50e-9) & (time < 60e-9), 0.5, -1.0)
    off = ~((time > 40e-9) & (time < 70e-9))
    assert measure.held_excess(time, excess, off, 5e-9, 0, 200e-9) == pytest.approx(-1.0)


def test_first_crossing():
    time = np.linspace(0, 10e-6, 1001)
    active = np.where(time > 4.2e-6, 1.8, 0.0)
    assert measure.first_crossing(time, active, 0.9) == pytest.approx(4.2e-6, abs=1e-8)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.zeros_like(time), 0.9)


# Tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(vr)\n0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(vr) v(vinp)\n0 1 2\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "cols.txt"
    path.write_text("time v(vr)\n0 1\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(path, needed=["v(vinp)"])


# Whole post script on a synthetic run

def synthetic_run(over_a, over_b, cycles=12, points=20000):
    """A rectifier-like run whose side a and side b stand over the rail by the given volts."""
    time = grid(cycles=cycles, points=points)
    phase = 2 * np.pi * time / PERIOD
    vinp = np.maximum(3.3 * np.sin(phase), 0.0)
    vinn = np.maximum(-3.3 * np.sin(phase), 0.0)
    vr = np.full_like(time, 3.0)
    frac = (time % PERIOD) / PERIOD
    gate_a = np.where((frac > 0.2) & (frac < 0.3), 0.0, 3.0)
    gate_b = np.where((frac > 0.7) & (frac < 0.8), 0.0, 3.0)
    # a pin that stays above the rail for 20 ns after its switch turned off
    vinp = np.where((frac > 0.30) & (frac < 0.32), 3.0 + over_a, vinp)
    vinn = np.where((frac > 0.80) & (frac < 0.82), 3.0 + over_b, vinn)
    ipin = 1e-3 * np.sin(phase)
    columns = {
        "time": time, "v(active)": np.full_like(time, 1.8), "v(vccd)": np.full_like(time, 1.8), "v(vinp)": vinp, "v(vinn)": vinn, "v(vr)": vr, "v(vra)": vr,
        "i(vmeas_pin)": ipin, "i(vmeas_load)": np.full_like(time, 0.92e-3), "i(vmeas_rail)": np.full_like(time, 50e-6),
        "i(vmeas_vccd)": np.full_like(time, 3e-6), "i(vmeas_out)": pulses(time, 1e-9, 30e-12),
        "v(xdut.xbridge.ga_lead)": gate_a, "v(xdut.xbridge.gb_lead)": gate_b,
        "v(xdut.raw_a)": 3.0 - gate_a, "v(xdut.raw_b)": 3.0 - gate_b,
    }
    return columns


@pytest.mark.parametrize("over_a,over_b", [(0.6, 0.1), (0.1, 0.6)])
def test_post_picks_worst_side(tmp_path, monkeypatch, over_a, over_b):
    write_table(tmp_path / "active.txt", synthetic_run(over_a, over_b))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = post.active()
    assert figures["pin_over_vr_mv"] == pytest.approx(600, rel=1e-3)
    assert figures["extra_edges"] == 0
    assert figures["qrev_pct"] == pytest.approx(3.0, rel=3e-3)
    assert figures["irail_ua"] == pytest.approx(50, rel=1e-6)
    assert figures["ivccd_ua"] == pytest.approx(3, rel=1e-6)


def test_post_fails_when_active_mode_drops(tmp_path, monkeypatch):
    columns = synthetic_run(0.1, 0.1)
    columns["v(active)"] = np.where(columns["time"] > 11.5e-6, 0.0, 1.8)
    write_table(tmp_path / "active.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.active()


def test_post_script_fails_on_missing_table(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "post.py"), "active"],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# Rail drift over the measured cycles

@pytest.mark.parametrize("slope", [5e3, -5e3])
def test_drift_known_answer_both_signs(slope):
    # 5 V/ms over a window of ten cycles: the last cycle's mean stands 45 mV above the first's
    time = grid()
    vr = 3.0 + slope * time
    start, end = 2 * PERIOD, 12 * PERIOD
    assert measure.drift(time, vr, start, end, PERIOD) == pytest.approx(slope * 9 * PERIOD, rel=1e-6)


def test_drift_needs_two_cycles():
    time = grid()
    with pytest.raises(measure.MeasureError):
        measure.drift(time, np.full_like(time, 3.0), 0.0, 1.5 * PERIOD, PERIOD)


def test_post_fails_on_a_rail_still_charging(tmp_path, monkeypatch):
    columns = synthetic_run(0.1, 0.1)
    columns["v(vr)"] = 3.0 + 5000.0 * columns["time"]
    write_table(tmp_path / "active.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.active()


def test_post_reports_a_settled_rail(tmp_path, monkeypatch):
    columns = synthetic_run(0.1, 0.1)
    columns["v(vr)"] = 3.0 + 50.0 * columns["time"]
    write_table(tmp_path / "active.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.active()["vr_drift_mv"] == pytest.approx(0.45, rel=1e-3)


@pytest.mark.parametrize("stored", [20e-12, -20e-12])
def test_reverse_share_of_a_settled_rail(stored):
    # 100 pC forward, 7 pC back, and a further 20 pC a cycle into (or out of) the output
    # capacitor during conduction: the share is that of the 100 pC either way
    time = grid(points=20000)
    phase = (time % PERIOD) / PERIOD
    current = pulses(time, 100e-12 + stored, 7e-12)
    icap = np.where((phase > 0.2) & (phase < 0.3), stored / (0.1 * PERIOD), 0.0)
    start, end = measure.last_cycles(time, PERIOD, 10)
    assert measure.reverse_pct(time, current, start, end, PERIOD, icap=icap) == pytest.approx(7.0, rel=3e-3)
    unsettled = measure.reverse_pct(time, current, start, end, PERIOD)
    assert unsettled == pytest.approx(700 / (100 + 1e12 * stored), rel=3e-3)


# Load step of the reverse bench

def test_load_step_known_answer():
    time = grid(cycles=30)
    load = np.where(time < 17.3e-6, 100e-6, 20e-6) * (1 - np.exp(-time / 0.2e-6))
    assert measure.load_step(time, load) == pytest.approx(17.3e-6, abs=2 * PERIOD / 4000)


def test_load_step_missing_fails():
    time = grid()
    with pytest.raises(measure.MeasureError):
        measure.load_step(time, np.full_like(time, 100e-6))
    with pytest.raises(measure.MeasureError):
        measure.load_step(time, np.zeros_like(time))


@pytest.mark.parametrize("before,after", [(9e-12, 3e-12), (3e-12, 9e-12)])
def test_post_reverse_takes_each_load_from_its_own_cycles(tmp_path, monkeypatch, before, after):
    columns = synthetic_run(0.1, 0.1, cycles=26, points=4000)
    time = columns["time"]
    step = 11.5e-6
    columns["i(vmeas_load)"] = np.where(time < step, 100e-6, 20e-6)
    # equal forward charge, a different reverse charge on each side of the step
    columns["i(vmeas_out)"] = np.where(time < step, pulses(time, 100e-12, before), pulses(time, 100e-12, after))
    columns["i(vmeas_rail)"] = np.zeros_like(time)
    write_table(tmp_path / "reverse.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = post.reverse()
    assert figures["qrev_unsettled_pct"] == pytest.approx(100 * before / 100e-12, rel=3e-3)
    assert figures["light_qrev_unsettled_pct"] == pytest.approx(100 * after / 100e-12, rel=3e-3)
    assert figures["light_iload_ua"] == pytest.approx(20, rel=1e-6)


def test_post_reverse_fails_with_no_load_step(tmp_path, monkeypatch):
    columns = synthetic_run(0.1, 0.1, cycles=26, points=4000)
    write_table(tmp_path / "reverse.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.reverse()


def test_post_reverse_fails_when_light_cycles_follow_the_step_too_closely(tmp_path, monkeypatch):
    columns = synthetic_run(0.1, 0.1, cycles=26, points=4000)
    columns["i(vmeas_load)"] = np.where(columns["time"] < 14e-6, 100e-6, 20e-6)
    write_table(tmp_path / "reverse.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.reverse()


# Passive bench

def test_post_passive_needs_active_mode_off(tmp_path, monkeypatch):
    columns = synthetic_run(0.1, 0.1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "passive.txt", columns)
    with pytest.raises(measure.MeasureError):
        post.passive()
    columns["v(active)"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "passive.txt", columns)
    figures = post.passive()
    assert figures["qrev_pct"] == pytest.approx(3.0, rel=3e-3)
    assert figures["ratio"] == pytest.approx(3.0 / 3.3, rel=1e-3)

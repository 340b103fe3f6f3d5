import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_bench  # noqa: E402
import model_records  # noqa: E402
from trim_bench import BenchError  # noqa: E402

MODEL_SOURCES = [os.path.join(ROOT, "model", "comparator_model.sv"), os.path.join(ROOT, "model", "crossrect_model.sv")]


def run_sv(tmp_path, top_name, top_text, plusargs=()):
    """Compile a small top with the model files in Icarus 13 and run it; stdout and exit code."""
    compiler, runtime = model_bench.icarus()
    source = tmp_path / f"{top_name}.sv"
    source.write_text(top_text)
    image = tmp_path / f"{top_name}.vvp"
    build = subprocess.run([compiler, "-g2012", "-s", top_name, "-o", str(image)] + MODEL_SOURCES + [str(source)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run([runtime, "-n", str(image)] + list(plusargs), capture_output=True, text=True, timeout=120)
    return result.stdout, result.returncode


def printed(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    return values


# Channel fit

def test_channel_fit_recovers_known_law():
    volts = np.array([2.02, 2.52, 3.02, 3.52, 4.52])
    ohms = 30.0 + 120.0 / (volts - 0.9)
    r_fixed, r_slope, vt, error = model_bench.fit_channel(volts, ohms)
    assert model_bench.channel_ohms((r_fixed, r_slope, vt), 2.8) == pytest.approx(30 + 120 / 1.9, rel=5e-3)
    assert model_bench.channel_ohms((r_fixed, r_slope, vt), 4.0) == pytest.approx(30 + 120 / 3.1, rel=5e-3)
    assert error < 0.005


def test_channel_fit_refuses_resistance_rising_with_drive():
    volts = np.array([2.0, 2.5, 3.0, 3.5, 4.5])
    with pytest.raises(model_bench.FitError):
        model_bench.fit_channel(volts, 10.0 * volts)


def test_channel_fit_refuses_negative_or_missing_points():
    with pytest.raises(model_bench.FitError):
        model_bench.fit_channel([2.0, 3.0, 4.0], [50.0, -40.0, 30.0])
    with pytest.raises(model_bench.FitError):
        model_bench.fit_channel([2.0, 3.0], [50.0, 40.0])


# Diode table

def test_diode_voltage_at_known_current():
    x = 0.3 + 0.05 * np.arange(12)
    current = 1e-12 * np.exp(x / 0.04)
    table = model_bench.diode_table(np.column_stack([x, current]))
    assert model_bench.diode_voltage(table, 1e-3) == pytest.approx(0.04 * math.log(1e9), abs=1e-6)


def test_diode_table_refuses_falling_current_and_uneven_grid():
    x = 0.3 + 0.05 * np.arange(5)
    with pytest.raises(model_bench.FitError):
        model_bench.diode_table(np.column_stack([x, np.array([5, 4, 3, 2, 1]) * 1e-6]))
    uneven = np.array([0.3, 0.35, 0.45, 0.5, 0.55])
    with pytest.raises(model_bench.FitError):
        model_bench.diode_table(np.column_stack([uneven, np.exp(uneven / 0.04) * 1e-12]))


def test_diode_voltage_outside_table_fails():
    x = 0.3 + 0.05 * np.arange(5)
    table = model_bench.diode_table(np.column_stack([x, 1e-12 * np.exp(x / 0.04)]))
    with pytest.raises(model_bench.FitError):
        model_bench.diode_voltage(table, 1.0)


# Pin admittance

def admittance(frequency, cp, cs, rs):
    w = 2 * math.pi * frequency
    y = 1j * w * cp + 1 / (rs + 1 / (1j * w * cs))
    return [frequency, y.real, y.imag]


def test_pin_admittance_recovers_elements():
    rows = [admittance(1e6, 1.4e-12, 10e-12, 1100.0), admittance(3e7, 1.4e-12, 10e-12, 1100.0)]
    cp, cs, rs = model_bench.pin_admittance(rows)
    assert cp == pytest.approx(1.4e-12, rel=0.01)
    assert cs == pytest.approx(10e-12, rel=0.01)
    assert rs == pytest.approx(1100.0, rel=0.01)


def test_pin_admittance_refuses_negative_conductance():
    rows = [admittance(1e6, 1.4e-12, 10e-12, 1100.0), admittance(3e7, 1.4e-12, 10e-12, 1100.0)]
    rows[0][1] = -rows[0][1]
    with pytest.raises(model_bench.FitError):
        model_bench.pin_admittance(rows)


# Delays

def test_delay_fit_recovers_fixed_delay_and_charge():
    def delay(slope):
        return 9.0 + math.sqrt(2 * 600.0 / slope)
    t0, charge = model_bench.delay_fit(delay(4.5), delay(18.0), 4.5, 18.0)
    assert t0 == pytest.approx(9.0, abs=1e-9)
    assert charge == pytest.approx(600.0, rel=1e-9)


def test_delay_fit_needs_the_steeper_ramp_second():
    with pytest.raises(model_bench.FitError):
        model_bench.delay_fit(20.0, 12.0, 18.0, 4.5)


def test_delay_fit_without_slope_dependence_is_a_plain_delay():
    assert model_bench.delay_fit(12.0, 14.0, 4.5, 18.0) == (12.0, 0.0)


def test_trip_equation_known_offset_and_step():
    def trip(code):
        return (-0.6 + 1.2 * (code - 16.5)) * 1e-3
    offset, step, at_code = model_bench.trip_equation([[15, trip(15)], [8, trip(8)], [24, trip(24)]], 15)
    assert offset == pytest.approx(-0.6)
    assert step == pytest.approx(1.2)
    assert at_code == pytest.approx(-0.6 - 1.8)


def test_trip_equation_needs_its_codes():
    with pytest.raises(model_bench.FitError):
        model_bench.trip_equation([[15, 0.0], [8, -0.008]], 15)


def comparator_data(trip_v=2e-3):
    """Edges of both ramps for delays of 20 ns (low) and 14 ns (high) from the trip point."""
    trips = [[15, trip_v], [8, trip_v - 7.5e-3 * 1.0], [24, trip_v + 9e-3]]
    edges = {}
    for name, start, slope in (("low", 200e-9, 4.5e6), ("high", 800e-9, 18e6)):
        delay = 20e-9 if name == "low" else 14e-9
        z_on = start
        raw_on = z_on + trip_v / slope + delay
        z_off = start + 250e-9
        raw_off = z_off - trip_v / slope + delay
        edges[name] = [z_on, raw_on, raw_on + 1e-9, z_on + 20e-9, z_on + 70e-9, z_on + 71.5e-9,
                       z_off, raw_off, raw_off + 0.5e-9]
    return {"trips": trips, "code": 15, "big_v": 0.09, "edges": edges, "pulse": [400e-9, 420e-9]}


def test_comparator_delays_count_from_the_trip_point():
    timing = model_bench.comparator_timing(comparator_data(), 4.5e6, 18e6)
    on = model_bench.delay_fit(20.0, 14.0, 4.5, 18.0)
    assert timing["delay_on_ns"] == pytest.approx(on[0], abs=1e-6)
    assert timing["charge_on_mv_ns"] == pytest.approx(on[1], rel=1e-6)
    assert timing["delay_off_ns"] == pytest.approx(on[0], abs=1e-6)
    assert timing["gate_on_ns"] == pytest.approx(1.0, abs=1e-6)
    assert timing["gate_off_ns"] == pytest.approx(0.5, abs=1e-6)
    assert timing["main_on_ns"] == pytest.approx(1.5, abs=1e-6)
    assert timing["min_on_ns"] == pytest.approx(20.0, abs=1e-6)
    # from the rail crossing: a trip 2 mV above it delays turn-on and hastens turn-off
    assert timing["t_on_ns"] == pytest.approx(2 / 4.5 + 20 + 1, abs=1e-6)
    assert timing["t_off_ns"] == pytest.approx(-2 / 4.5 + 20 + 0.5, abs=1e-6)


def test_comparator_edges_out_of_order_fail():
    data = comparator_data()
    low = data["edges"]["low"]
    low[0], low[1] = low[1], low[0]
    with pytest.raises(BenchError):
        model_bench.comparator_timing(data, 4.5e6, 18e6)


# Logs of the block runs

def test_bridge_log_with_too_few_points_fails():
    log = "bridge_segment lead 2.02 0.02 1e-4\nbridge_admittance 1e6 1e-6 7e-5\nbridge_admittance 3e7 7e-4 6e-4\n"
    with pytest.raises(BenchError):
        model_bench.parse_bridge(log)


def test_garbled_echo_fails():
    with pytest.raises(BenchError):
        model_bench.parse_rail("rail_current 3.0 4e-5 3.0 nan-ish 0.0\n")


def test_rail_without_switching_fails():
    with pytest.raises(BenchError):
        model_bench.parse_rail("rail_current 3.0 4e-5 2.9 3.0 0.0\n")
    assert model_bench.parse_rail("rail_current 3.0 4e-5 2.9 0.0 0.0\n") == (3.0, 4e-5)


# Agreement and the model's printout

def test_vr_error_sign_and_size():
    assert model_bench.vr_error_pct(3.0, 3.03) == pytest.approx(-0.990099, rel=1e-5)
    assert model_bench.vr_error_pct(3.03, 3.0) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(BenchError):
        model_bench.vr_error_pct(3.0, 0.0)


MODEL_TEXT = """vr_mean = 3.02
vpk_pins = 3.3
ratio = 0.915
efficiency_pct = 88.5
qrev_pct = 10.2
vr_drift_mv = 0.01
newton_failures = 0
"""


def test_model_printout_parsed():
    figures = model_bench.model_figures(MODEL_TEXT)
    assert figures["vr_mean"] == 3.02 and figures["qrev_pct"] == 10.2


def test_model_printout_missing_garbled_or_failed_fails():
    with pytest.raises(BenchError):
        model_bench.model_figures(MODEL_TEXT.replace("ratio = 0.915\n", ""))
    with pytest.raises(BenchError):
        model_bench.model_figures(MODEL_TEXT.replace("0.915", "nan"))
    with pytest.raises(BenchError):
        model_bench.model_figures(MODEL_TEXT.replace("newton_failures = 0", "newton_failures = 3"))
    with pytest.raises(BenchError):
        model_bench.model_figures(MODEL_TEXT.replace("vr_drift_mv = 0.01", "vr_drift_mv = 80"))


# The model's own figures, on synthetic waveforms

FIGURES_TOP = """`timescale 1ns/1ps
module figures_check;
    crossrect_figures figures ();
    initial begin
        integer k;
        real t, dt, phase, ivr;
        dt = 1e-9;
        figures.period_s = 1e-6;
        figures.cout_f = 10e-9;
        figures.start(0.0, 3.0, 10);
        for (k = 1; k <= 10000; k++) begin
            t = k * dt;
            phase = 6.283185307179586 * (t - 0.5 * dt) / 1e-6;
            // 50 ns of 4 mA forward and 25 ns of 2 mA back in every cycle
            ivr = 0.0;
            if ((k % 1000) >= 100 && (k % 1000) < 150) ivr = 4e-3;
            if ((k % 1000) >= 400 && (k % 1000) < 425) ivr = -2e-3;
            figures.add(t, dt, 3.0, 3.3 * $sin(phase), 2e-3 * $sin(phase), 0.8e-3, ivr);
        end
        figures.report();
        $finish;
    end
endmodule
"""


def test_model_figures_known_answers(tmp_path):
    text, code = run_sv(tmp_path, "figures_check", FIGURES_TOP)
    assert code == 0
    values = printed(text)
    assert values["vr_mean"] == pytest.approx(3.0, rel=1e-9)
    assert values["vpk_pins"] == pytest.approx(3.3, rel=1e-4)
    assert values["ratio"] == pytest.approx(3.0 / 3.3, rel=1e-4)
    assert values["efficiency_pct"] == pytest.approx(100 * 2.4 / 3.3, rel=1e-3)
    assert values["qrev_pct"] == pytest.approx(100 * 50e-12 / 200e-12, rel=1e-6)


# The comparator model's decision on a ramp

COMPARATOR_TOP = """`timescale 1ns/1ps
module comparator_check;
    real vin = -10.0;
    logic raw;
    comparator_model dut (.vin_mv(vin), .cal(1'b0), .biased(1'b1), .code(5'd16), .raw(raw));
    real crossed;
    initial begin
        integer k;
        dut.offset_mv = 2.25;
        dut.step_mv = 1.5;
        dut.delay_on_ns = 9.0;
        dut.charge_on_mv_ns = 600.0;
        // 4.5 mV/ns in 10 ps steps: the trip point is 2.25 + 1.5 * (16 - 16.5) = 1.5 mV
        for (k = 0; k < 20000; k++) begin
            #0.01;
            vin = -10.0 + 4.5 * 0.01 * (k + 1);
        end
    end
    initial begin
        @(posedge raw);
        $display("delay_ns = %.6g", $realtime - (1.5 + 10.0) / 4.5);
        $finish;
    end
endmodule
"""


def test_comparator_model_ramp_delay(tmp_path):
    text, code = run_sv(tmp_path, "comparator_check", COMPARATOR_TOP)
    assert code == 0
    assert printed(text)["delay_ns"] == pytest.approx(9.0 + math.sqrt(2 * 600.0 / 4.5), abs=0.05)


# The model's parameter file

def test_model_refuses_garbled_or_incomplete_parameters(tmp_path):
    compiler, runtime = model_bench.icarus()
    image = tmp_path / "model.vvp"
    build = subprocess.run([compiler, "-g2012", "-s", "crossrect_model", "-o", str(image)] + MODEL_SOURCES,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    garbled = tmp_path / "garbled.params"
    garbled.write_text("vpk = 3.3\nlead_r_fixed = twelve\n")
    result = subprocess.run([runtime, "-n", str(image), f"+params={garbled}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled" in result.stdout
    missing = tmp_path / "missing.params"
    missing.write_text("vpk = 3.3\niload = 1e-3\n")
    result = subprocess.run([runtime, "-n", str(image), f"+params={missing}"], capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run([runtime, "-n", str(image), f"+params={tmp_path / 'absent.params'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0


# Records

def test_distribution_worst_keeps_sign_either_order():
    assert model_records.distribution([0.5, -2.0, 1.0], 3.0)["worst"] == -2.0
    assert model_records.distribution([-0.5, 2.0, -1.0], 3.0)["worst"] == 2.0


def test_distribution_known_values():
    values = model_records.distribution([-1.0, 1.0, 3.5, -3.5], 3.0)
    assert values["mean"] == pytest.approx(0.0)
    assert values["sigma"] == pytest.approx(math.sqrt((1 + 1 + 12.25 + 12.25) / 3))
    assert values["within_pct"] == pytest.approx(50.0)


def test_distribution_refuses_nan():
    with pytest.raises(model_records.RecordError):
        model_records.distribution([1.0, float("nan")], 3.0)


def test_ideal_code_is_highest_below_zero():
    # trip = offset + 1.5 * (code - 16.5): for offset 0.6 code 16 gives -0.15, code 17 gives 1.35
    assert model_records.ideal_codes([0.6], 1.5)[0] == 16
    assert model_records.ideal_codes([-0.6], 1.5)[0] == 16
    assert model_records.ideal_codes([-0.9], 1.5)[0] == 17
    assert model_records.ideal_codes([40.0], 1.5)[0] == 0


def test_calibration_output_parsed_and_checked():
    text = "draw 0 16 17 -0.25 -1.1\ndraw 1 14 19 -0.65 -0.65\ndraws = 2\nfailures = 0\n"
    codes, trips = model_records.parse_calibration(text, 2)
    assert codes.tolist() == [[16, 17], [14, 19]]
    assert trips[0].tolist() == [-0.25, -1.1]
    with pytest.raises(model_records.RecordError):
        model_records.parse_calibration(text, 3)
    with pytest.raises(model_records.RecordError):
        model_records.parse_calibration(text.replace("failures = 0", "failures = 1"), 2)
    with pytest.raises(model_records.RecordError):
        model_records.parse_calibration("draw 0 16 x -0.25 -1.1\nfailures = 0\n", 1)


def test_parameter_file_needs_its_corner_and_clean_lines(tmp_path):
    good = tmp_path / "good.params"
    good.write_text("# crossrect model parameters, corner ss_cold, from this run\nvpk = 3.3\n")
    values, corner = model_records.read_parameters(str(good))
    assert corner == "ss_cold" and values["vpk"] == 3.3
    bad = tmp_path / "bad.params"
    bad.write_text("# crossrect model parameters, corner tt\nvpk 3.3\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(str(bad))


NO_INPUT_TOP = """`timescale 1ns/1ps
module figures_empty;
    crossrect_figures figures ();
    initial begin
        integer k;
        figures.start(0.0, 3.0, 2);
        for (k = 1; k <= 2000; k++) figures.add(k * 1e-9, 1e-9, 3.0, 0.0, 0.0, 1e-3, 0.0);
        figures.report();
        $display("newton_failures = 0");
        $finish;
    end
endmodule
"""


def test_model_figures_without_input_are_not_numbers(tmp_path):
    text, code = run_sv(tmp_path, "figures_empty", NO_INPUT_TOP)
    assert code == 0
    assert "efficiency_pct = nan" in text and "ratio = nan" in text
    with pytest.raises(BenchError):
        model_bench.model_figures(text)

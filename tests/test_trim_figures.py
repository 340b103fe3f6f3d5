import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import trim_figures  # noqa: E402


def line(offset, step):
    """Trip points of an ideal DAC: offset at net zero (code 16.5), rising by `step` a code."""
    return [offset + step * (code - 16.5) for code in range(32)]


def search(trip_a, trip_b, code_a=16, code_b=16, active_a=0.2, active_b=-0.2):
    return {"search_code_a": code_a, "search_code_b": code_b, "search_trip_a_mv": trip_a,
            "search_trip_b_mv": trip_b, "search_active_trip_a_mv": active_a,
            "search_active_trip_b_mv": active_b, "search_t_active_us": 30.0}


QUIET = {"quiet_code_a": 16, "quiet_code_b": 16}


def start(trip_a=0.3, trip_b=-0.4, code_a=15, code_b=17):
    return {"start_code_a": code_a, "start_code_b": code_b, "start_trip_a_mv": trip_a, "start_trip_b_mv": trip_b}


def figures(trips_a, trips_b, found, quiet=QUIET, active_5v0=(0.1, -0.1), noise_mv=0.2, started=None,
            started_5v0=None):
    started = start() if started is None else started
    started_5v0 = start(0.2, -0.5, 14, 18) if started_5v0 is None else started_5v0
    return trim_figures.figures(trips_a, trips_b, found, quiet, active_5v0, noise_mv, started, started_5v0)


def test_untrimmed_and_step():
    trips = line(5.0, 1.5)
    assert trim_figures.untrimmed(trips) == pytest.approx(5.0)
    assert trim_figures.largest_step(trips) == pytest.approx(1.5)


def test_largest_step_finds_the_carry():
    trips = line(0.0, 1.5)
    trips = [value + (0.9 if code >= 16 else 0.0) for code, value in enumerate(trips)]
    assert trim_figures.largest_step(trips) == pytest.approx(2.4)


@pytest.mark.parametrize("offset,expected", [(11.625, 0.5), (-11.625, -0.5), (23.25, 1.0), (-34.875, -1.5)])
def test_reach_ratio_sides(offset, expected):
    # 1.5 mV steps: 16.5 codes below net zero give 24.75 mV of room, 14.5 above give 21.75 mV
    trips = line(offset, 1.5)
    room = 24.75 if offset >= 0 else 21.75
    assert trim_figures.reach_ratio(trips) == pytest.approx(offset / room)
    assert abs(trim_figures.reach_ratio(trips)) == pytest.approx(abs(offset) / room)
    assert (trim_figures.reach_ratio(trips) > 0) == (expected > 0)


def test_reach_ratio_fails_on_a_dead_dac():
    with pytest.raises(trim_figures.FigureError):
        trim_figures.reach_ratio([3.0] * 32)


@pytest.mark.parametrize("trip_a,trip_b", [(0.4, -1.1), (-1.1, 0.4)])
def test_residual_takes_the_worse_comparator(trip_a, trip_b):
    result = figures(line(2.0, 1.5), line(-3.0, 1.2), search(trip_a, trip_b))
    assert result["residual_mv"] == pytest.approx(1.1)


@pytest.mark.parametrize("step_a,step_b", [(1.5, 1.9), (1.9, 1.5)])
def test_step_takes_the_worse_comparator(step_a, step_b):
    result = figures(line(0.0, step_a), line(0.0, step_b), search(0.1, 0.1))
    assert result["lsb_mv"] == pytest.approx(1.9)


@pytest.mark.parametrize("offset_a,offset_b,expected", [(11.625, -16.3125, -0.75), (-16.3125, 11.625, -0.75),
                                                        (-5.4375, 18.5625, 0.75)])
def test_reach_takes_the_worse_comparator(offset_a, offset_b, expected):
    # 1.5 mV steps: 24.75 mV of room for a positive offset, 21.75 mV for a negative one
    result = figures(line(offset_a, 1.5), line(offset_b, 1.5), search(0.1, 0.1))
    assert result["untrimmed_reach"] == pytest.approx(expected)


def test_short_trip_list_fails():
    with pytest.raises(trim_figures.FigureError):
        figures(line(0.0, 1.5)[:31], line(0.0, 1.5), search(0.1, 0.1))


import trim_bench  # noqa: E402


def sweep_log(count=32, sentinel_at=None):
    lines = ["Circuit: crossrect trim code sweep"]
    for code in range(count):
        trip = 1.0 if code == sentinel_at else (code - 16.5) * 1.5e-3
        lines.append(f"code_trip {code} {trip} {-trip}")
    return "\n".join(lines)


def test_sweep_log_read_in_millivolts():
    trips_a, trips_b = trim_bench.code_trips(sweep_log())
    assert trips_a[0] == pytest.approx(-24.75)
    assert trips_b[31] == pytest.approx(-21.75)


def test_sweep_log_with_a_missing_code_fails():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.code_trips(sweep_log(count=31))


def test_sweep_log_with_no_crossing_fails():
    # a failed measure leaves the sentinel of 1 V in place
    with pytest.raises(trim_bench.BenchError):
        trim_bench.code_trips(sweep_log(sentinel_at=7))


def test_search_log_needs_every_value():
    log = "search_code_a = 17\nsearch_code_b = 15\nsearch_trip_a_mv = 0.3\nsearch_t_active_us = 20\n"
    with pytest.raises(trim_bench.BenchError):
        trim_bench.search_results(log)
    log += "search_trip_b_mv = -0.5\nsearch_active_trip_a_mv = 0.4\n"
    with pytest.raises(trim_bench.BenchError):
        trim_bench.search_results(log)
    values = trim_bench.search_results(log + "search_active_trip_b_mv = -1.25\n")
    assert values["search_trip_b_mv"] == pytest.approx(-0.5)
    assert values["search_active_trip_b_mv"] == pytest.approx(-1.25)


@pytest.mark.parametrize("active_3v3,active_5v0,expected", [((0.3, -2.1), (0.5, 0.4), 2.1),
                                                            ((0.5, 0.4), (0.3, -2.1), 2.1),
                                                            ((-1.7, 0.2), (0.6, 1.1), 1.7)])
def test_active_residual_takes_the_worse_rail_and_side(active_3v3, active_5v0, expected):
    found = search(0.1, 0.1, active_a=active_3v3[0], active_b=active_3v3[1])
    result = figures(line(0.0, 1.5), line(0.0, 1.5), found, active_5v0=active_5v0)
    assert result["residual_active_mv"] == pytest.approx(expected)
    assert result["residual_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("codes_a,codes_b,expected", [((17, 16), (16, 16), 1.5), ((16, 16), (17, 16), 1.5),
                                                      ((16, 17), (15, 16), 1.5), ((16, 17), (16, 16), 0.0)])
def test_noise_shift_is_the_code_choice_seen_on_the_quiet_sweep(codes_a, codes_b, expected):
    # offset 0.75 mV: code 16 trips at 0.0 mV, code 17 at 1.5 mV, code 15 at -1.5 mV; each pair
    # is (searched, quiet), and the worse comparator counts
    trips = line(0.75, 1.5)
    found = search(0.1, 0.1, code_a=codes_a[0], code_b=codes_b[0])
    result = figures(trips, trips, found, quiet={"quiet_code_a": codes_a[1], "quiet_code_b": codes_b[1]})
    assert result["noise_shift_mv"] == pytest.approx(expected)
    assert result["noise_mv"] == pytest.approx(0.2)


def test_code_out_of_range_fails():
    with pytest.raises(trim_figures.FigureError):
        figures(line(0.0, 1.5), line(0.0, 1.5), search(0.1, 0.1, code_a=32))


def test_start_code_out_of_range_fails():
    with pytest.raises(trim_figures.FigureError):
        figures(line(0.0, 1.5), line(0.0, 1.5), search(0.1, 0.1), started=start(code_b=-1))


@pytest.mark.parametrize("trip_a,trip_b,expected", [(0.3, -3.4, 3.4), (-3.4, 0.3, 3.4), (2.1, 1.2, 2.1)])
def test_start_residual_takes_the_worse_comparator(trip_a, trip_b, expected):
    result = figures(line(0.0, 1.5), line(0.0, 1.5), search(0.1, 0.1), started=start(trip_a, trip_b))
    assert result["residual_start_mv"] == pytest.approx(expected)
    assert result["residual_mv"] == pytest.approx(0.1)
    assert (result["start_code_a"], result["start_code_b"]) == (15, 17)


def test_start_5v0_code_out_of_range_fails():
    with pytest.raises(trim_figures.FigureError):
        figures(line(0.0, 1.5), line(0.0, 1.5), search(0.1, 0.1), started_5v0=start(code_a=32))


@pytest.mark.parametrize("trip_a,trip_b,expected", [(0.3, -3.9, 3.9), (3.9, 0.3, 3.9)])
def test_start_5v0_residual_is_its_own(trip_a, trip_b, expected):
    result = figures(line(0.0, 1.5), line(0.0, 1.5), search(0.1, 0.1), started_5v0=start(trip_a, trip_b, 21, 21))
    assert result["residual_start_5v0_mv"] == pytest.approx(expected)
    assert result["residual_start_mv"] == pytest.approx(0.4)
    assert (result["start_5v0_code_a"], result["start_5v0_code_b"]) == (21, 21)


def test_start_log_needs_both_codes():
    log = "start_code_a = 12\nstart_rail_min_v = 2.1\n"
    with pytest.raises(trim_bench.BenchError):
        trim_bench.start_codes(log)
    assert trim_bench.start_codes(log + "start_code_b = 31\n") == [12, 31]


@pytest.mark.parametrize("value", ["32", "-1", "12.5"])
def test_start_log_with_no_trim_code_fails(value):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.start_codes(f"start_code_a = 12\nstart_code_b = {value}\n")


@pytest.mark.parametrize("rails", [trim_bench.START_RAILS, trim_bench.START_5V0_RAILS])
def test_start_rails_of_an_unknown_corner_fail(rails):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.start_rails("warm", 1, rails)


def test_both_starts_know_every_corner():
    assert set(trim_bench.START_RAILS) == set(trim_bench.START_5V0_RAILS)


@pytest.mark.parametrize("seed,delay_ns", [(1, 31.25), (2, 93.75), (5, 281.25), (8, 468.75), (9, 31.25), (30, 343.75)])
def test_ripple_phase_steps_with_the_seed(seed, delay_ns):
    assert trim_bench.start_rails("tt", seed)["ripple_delay"] * 1e9 == pytest.approx(delay_ns)


def test_a_trip_beyond_the_sweep_fails():
    # a failed measure leaves the sentinel of 1 V, 1000 mV
    with pytest.raises(trim_bench.BenchError):
        trim_bench.checked_trips({"trip_a_mv": 0.4, "trip_b_mv": 1000.0})
    assert trim_bench.checked_trips({"trip_a_mv": 0.4, "trip_b_mv": -2.5})["trip_b_mv"] == -2.5


def test_the_logic_runs_from_a_copy_in_the_run_folder(tmp_path):
    source = os.path.join(trim_bench.ROOT, trim_bench.LOGIC)
    assert os.path.isfile(source), "make rtl first"
    lines = [f'.model x d_cosim simulation="ivlng" sim_args=["{source}"] delay=300p\n', "R1 a 0 1\n"]
    moved = trim_bench.local_logic(lines, str(tmp_path))
    assert moved[0] == '.model x d_cosim simulation="ivlng" sim_args=["./cal_ctrl.vvp"] delay=300p\n'
    assert moved[1] == lines[1]
    assert (tmp_path / "cal_ctrl.vvp").read_bytes() == open(source, "rb").read()


def test_a_deck_without_the_logic_is_left_alone(tmp_path):
    lines = ["R1 a 0 1\n"]
    assert trim_bench.local_logic(lines, str(tmp_path)) == lines
    assert not list(tmp_path.iterdir())

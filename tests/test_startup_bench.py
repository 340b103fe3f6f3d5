import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import startup_bench  # noqa: E402
from trim_bench import BenchError  # noqa: E402


def test_codes_are_read_as_integers():
    assert startup_bench.codes_of({"code_a": 13.0, "code_b": 31.0}) == [13, 31]


@pytest.mark.parametrize("codes", [{"code_a": 32.0, "code_b": 3.0}, {"code_a": 3.0, "code_b": -1.0},
                                   {"code_a": 12.5, "code_b": 3.0}])
def test_a_code_out_of_range_or_not_whole_fails(codes):
    with pytest.raises(BenchError):
        startup_bench.codes_of(codes)


@pytest.mark.parametrize("trip_a,trip_b,expected", [(0.4, -2.6, 2.6), (-2.6, 0.4, 2.6), (1.9, 0.7, 1.9)])
def test_residual_takes_the_worse_comparator(trip_a, trip_b, expected):
    assert startup_bench.residual({"trip_a_mv": trip_a, "trip_b_mv": trip_b}) == pytest.approx(expected)


def test_a_missed_crossing_fails():
    # a failed measure leaves the sentinel of 1 V, 1000 mV
    with pytest.raises(BenchError):
        startup_bench.residual({"trip_a_mv": 1000.0, "trip_b_mv": 0.2})


@pytest.mark.parametrize("vpk,iload,rail", [(2.5, 20e-6, 2.415), (5.0, 100e-6, 4.86)])
def test_each_start_reads_at_its_own_active_rail(vpk, iload, rail):
    assert startup_bench.active_rail(vpk, iload) == pytest.approx(rail)


@pytest.mark.parametrize("vpk,iload", [(3.3, 20e-6), (5.0, 20e-6)])
def test_a_start_with_no_known_active_rail_fails(vpk, iload):
    with pytest.raises(BenchError):
        startup_bench.active_rail(vpk, iload)

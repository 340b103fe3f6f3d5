"""Trim figures of one mismatch sample, from trip points per code and the logic's search."""


class FigureError(Exception):
    pass


def untrimmed(trips):
    """Trip point at zero net trim: code 16 against 16.5 opposite units is half a step short."""
    return 0.5 * (trips[16] + trips[17])


def largest_step(trips):
    return max(abs(high - low) for low, high in zip(trips, trips[1:]))


def reach_ratio(trips):
    """Untrimmed offset over what the DAC can take back toward zero on that side.

    The trip point rises with the code, so a positive offset is taken back by lower codes
    and a negative one by higher codes. Beyond -1 or 1 the search can't reach zero.
    """
    middle = untrimmed(trips)
    if middle >= 0:
        room = middle - trips[0]
    else:
        room = trips[-1] - middle
    if room <= 0:
        raise FigureError("the trip point does not move with the code toward zero")
    return middle / room


def worse(first, second):
    """The value of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def noise_shift(trips, searched, quiet):
    """How much farther from zero the noisy search left the trip point than the quiet one did."""
    return abs(trips[searched]) - abs(trips[quiet])


def figures(trips_a, trips_b, search, quiet, active_5v0, noise_mv, start, start_5v0):
    """Figures of one sample.

    quiet holds the codes that the search's rule gives at DC without noise, active_5v0 the
    trip points (mV) at the active rail of a 5.0 V peak with the codes of its calibration rail,
    start the codes and active-rail trip points of the search on a 2.5 V start's rail, and
    start_5v0 the same on a 5.0 V start's rail.
    """
    if len(trips_a) != 32 or len(trips_b) != 32:
        raise FigureError("a trip point per code is needed")
    code_a, code_b = int(search["search_code_a"]), int(search["search_code_b"])
    quiet_a, quiet_b = int(quiet["quiet_code_a"]), int(quiet["quiet_code_b"])
    start_a, start_b = int(start["start_code_a"]), int(start["start_code_b"])
    high_a, high_b = int(start_5v0["start_code_a"]), int(start_5v0["start_code_b"])
    for code in (code_a, code_b, quiet_a, quiet_b, start_a, start_b, high_a, high_b):
        if not 0 <= code < 32:
            raise FigureError(f"code {code} is out of range")
    active_3v3 = max(abs(search["search_active_trip_a_mv"]), abs(search["search_active_trip_b_mv"]))
    active_5v0_worst = max(abs(active_5v0[0]), abs(active_5v0[1]))
    return {
        "untrimmed_mv": untrimmed(trips_a),
        "untrimmed_b_mv": untrimmed(trips_b),
        "untrimmed_reach": worse(reach_ratio(trips_a), reach_ratio(trips_b)),
        "untrimmed_reach_a": reach_ratio(trips_a),
        "untrimmed_reach_b": reach_ratio(trips_b),
        "lsb_mv": max(largest_step(trips_a), largest_step(trips_b)),
        "residual_mv": max(abs(search["search_trip_a_mv"]), abs(search["search_trip_b_mv"])),
        "residual_swept_mv": max(abs(trips_a[code_a]), abs(trips_b[code_b])),
        "residual_active_mv": max(active_3v3, active_5v0_worst),
        "residual_active_3v3_mv": active_3v3,
        "residual_active_5v0_mv": active_5v0_worst,
        "residual_start_mv": max(abs(start["start_trip_a_mv"]), abs(start["start_trip_b_mv"])),
        "residual_start_5v0_mv": max(abs(start_5v0["start_trip_a_mv"]), abs(start_5v0["start_trip_b_mv"])),
        "noise_mv": noise_mv,
        "noise_shift_mv": max(noise_shift(trips_a, code_a, quiet_a), noise_shift(trips_b, code_b, quiet_b)),
        "code_a": code_a,
        "code_b": code_b,
        "quiet_code_a": quiet_a,
        "quiet_code_b": quiet_b,
        "start_code_a": start_a,
        "start_code_b": start_b,
        "start_5v0_code_a": high_a,
        "start_5v0_code_b": high_b,
        "t_active_us": search["search_t_active_us"],
    }

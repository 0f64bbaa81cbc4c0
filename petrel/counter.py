import math


def slope_bounds(clock_hz, bits, window_mv, ramp_27_mv_per_us, crossing_us, vsen_mv, release_us, step_c):
    """Bounds on the ramp's slope at 27 C for a single-slope count of Vsen.

    crossing_us and vsen_mv hold the crossing times and Vsen at 0 and 100 C of the nominal converter,
    which carry the ramp's change with temperature; the count runs from the reset's release.
    """
    (cold_us, hot_us), (cold_mv, hot_mv), (bottom_mv, top_mv) = crossing_us, vsen_mv, window_mv
    if not (clock_hz > 0 and bits > 0 and ramp_27_mv_per_us > 0 and step_c > 0 and 0 < bottom_mv < top_mv):
        raise ValueError("the clock, bits, slope, step and window must be positive, the window low to high")
    if not (release_us < hot_us < cold_us and hot_mv < cold_mv):
        raise ValueError("the crossing must follow the release and come later and higher at 0 C than at 100 C")

    # slope at 0 and 100 C against 27 C, and temperature per unit of ln t
    cold = cold_mv / (cold_us - release_us) / ramp_27_mv_per_us
    hot = hot_mv / (hot_us - release_us) / ramp_27_mv_per_us
    per_log = 100 / math.log((cold_us - release_us) / (hot_us - release_us))

    # top of the window at 0 C within the last count; one code at most step_c at the bottom at 100 C
    clock_mhz = clock_hz * 1e-6
    lowest = top_mv * clock_mhz / ((2 ** bits - 1) * cold)
    highest = bottom_mv * clock_mhz * step_c / (per_log * hot)
    return lowest, highest, {"cold": cold, "hot": hot, "per_log_c": per_log}

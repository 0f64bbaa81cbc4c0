import math
import tomllib
from pathlib import Path

import pytest

from petrel.counter import slope_bounds

ROOT = Path(__file__).resolve().parent.parent

# the nominal converter after extraction, from signoff run signoff/tvc.toml on 2026-12-23: crossing
# times of the crossing bench (reset released at 20 us), Vsen of the tempco bench, slope of the ramp bench
NOMINAL = {"ramp_27_mv_per_us": 1.60168, "crossing_us": (425.0349, 171.2516), "vsen_mv": (554.46077, 360.422439),
           "release_us": 20.0}


def test_a_hand_case():
    # a ramp of 1 mV/us at every temperature, crossings at 500 and 100 us after release
    low, high, found = slope_bounds(255e3, 8, (300, 700), 1.0, (500, 100), (500, 100), 0.0, 2.0)
    assert found["cold"] == found["hot"] == 1
    assert found["per_log_c"] == pytest.approx(100 / math.log(5))
    assert low == pytest.approx(0.7)
    assert high == pytest.approx(300 * 0.255 * 2 / (100 / math.log(5)))


def test_the_rows_bounds_are_the_design_notes():
    low, high, _ = slope_bounds(375e3, 8, (300, 700), **NOMINAL, step_c=3.0)
    assert (low, high) == pytest.approx((1.2044, 2.2345), abs=1e-4)
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "tvc.toml").read_text())["spec"]}
    assert rows["ramp_slope"]["min"] == math.ceil(100 * low) / 100
    assert rows["ramp_slope"]["max"] == math.floor(100 * high) / 100


@pytest.mark.parametrize("change", [{"crossing_us": (171.2516, 425.0349)}, {"release_us": 200.0},
                                    {"vsen_mv": (360.4, 554.5)}, {"ramp_27_mv_per_us": 0.0}])
def test_inputs_that_give_no_bounds_fail(change):
    with pytest.raises(ValueError):
        slope_bounds(375e3, 8, (300, 700), **(NOMINAL | change), step_c=3.0)
    with pytest.raises(ValueError):
        slope_bounds(375e3, 8, (700, 300), **NOMINAL, step_c=3.0)

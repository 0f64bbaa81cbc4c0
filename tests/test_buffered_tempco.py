import importlib.util
from pathlib import Path

import pytest

from petrel.drift import PARAMETER
from petrel.measures import MeasureError
from petrel.trim import read_decoding

ROOT = Path(__file__).resolve().parent.parent
CONSTANTS = read_decoding(ROOT / "views" / "tvc_decoding.toml")
SLOPE = abs(CONSTANTS["slope_mv_per_c"])
ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
               "SIGNOFF_CELL": "tvc_buffered"}


def bench():
    spec = importlib.util.spec_from_file_location("tempco", ROOT / "benches" / "tvc_buffered" / "tempco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TEMPCO = bench()


def vsen_at(temperature):
    return 552.0 - SLOPE * temperature


def printed(offset=lambda t: 0.2, changes=None):
    """ngspice's printed values of one run: VSEN on the nominal slope, VBUF above it by offset(T) mV."""
    found = {}
    for t in list(range(0, 101, 10)) + [27]:
        name = "trim" if t == 27 else f"drift_{t:03d}"
        found[f"{name}_vsen"] = [f"{vsen_at(t):.9e}"]
        found[f"{name}_vbuf"] = [f"{vsen_at(t) + offset(t):.9e}"]
    found["corner_vsen"] = [f"{vsen_at(100):.9e}"]
    found["corner_vbuf"] = [f"{vsen_at(100) + offset(100):.9e}"]
    found.update(changes or {})
    return found


def figures(tmp_path, corner=27.0, **options):
    return TEMPCO.figures(tmp_path, printed(**options), CONSTANTS, corner)


def test_straight_line_gives_the_nominal_slope_and_no_drift(tmp_path):
    found = figures(tmp_path)
    assert found["slope_mv_per_c"] == pytest.approx(SLOPE, rel=1e-6)
    assert found["fit_error_c"] == pytest.approx(0, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(0.2, abs=1e-6)
    assert found["offset_c"] == pytest.approx(0.2 / SLOPE, rel=1e-5)
    assert found["offset_drift_c"] == pytest.approx(0, abs=1e-6)


def test_offset_is_vbuf_minus_vsen(tmp_path):
    assert figures(tmp_path, offset=lambda t: -0.3)["offset_mv"] == pytest.approx(-0.3, abs=1e-6)


def test_corner_away_from_the_trim_reads_its_own_point(tmp_path):
    found = figures(tmp_path, corner=100.0, offset=lambda t: 0.1 + 0.001 * t)
    assert found["vsen_mv"] == pytest.approx(vsen_at(100), abs=1e-6)
    assert found["offset_mv"] == pytest.approx(0.2, abs=1e-6)


# the drift is the farther of the two ends from the offset at 27 C, in either order
@pytest.mark.parametrize("offset, drift_mv", [
    (lambda t: 0.1 + (0.05 if t == 0 else 0.0) + (0.02 if t == 100 else 0.0), 0.05),
    (lambda t: 0.1 + (0.02 if t == 0 else 0.0) - (0.05 if t == 100 else 0.0), 0.05),
])
def test_drift_takes_the_largest_change_from_27_c(tmp_path, offset, drift_mv):
    assert figures(tmp_path, offset=offset)["offset_drift_c"] == pytest.approx(drift_mv / SLOPE, rel=1e-5)


@pytest.mark.parametrize("apart, fails", [(99.9, False), (100.1, True), (-100.1, True)])
def test_buffer_at_a_rail_fails_the_run(tmp_path, apart, fails):
    offset = (lambda t: apart if t == 40 else 0.2)
    if fails:
        with pytest.raises(MeasureError, match="more than 100 mV from VSEN at 40 C"):
            figures(tmp_path, offset=offset)
    else:
        figures(tmp_path, offset=offset)


@pytest.mark.parametrize("changes, says", [
    ({"drift_050_vbuf": ["failed"]}, "drift_050_vbuf failed"),
    ({"trim_vsen": ["5.0x02e+02"]}, "is not a number"),
    ({"drift_030_vsen": ["4.9e+02", "5.0e+02"]}, "2 times with different values"),
])
def test_garbled_output_fails(tmp_path, changes, says):
    with pytest.raises(MeasureError, match=says):
        figures(tmp_path, changes=changes)


def test_missing_point_fails(tmp_path):
    values = printed()
    del values["drift_100_vbuf"]
    with pytest.raises(MeasureError, match="has no drift_100_vbuf"):
        TEMPCO.figures(tmp_path, values, CONSTANTS, 27.0)


# the deck

@pytest.mark.parametrize("extracted, converter, buffer", [(True, "xconverter_pg", "xbuffer_x"),
                                                           (False, "xconverter.pg", "xbuffer.x")])
def test_nodeset_names_follow_the_netlist(extracted, converter, buffer):
    text = TEMPCO.deck(ENVIRONMENT, "netlist_drift.spice", extracted)
    assert f"v(xblock.{converter})=2.4" in text and f"v(xblock.{buffer})=0.78" in text


@pytest.mark.parametrize("temperature, runs", [("27", 12), ("100", 13)])
def test_corner_point_is_solved_only_away_from_the_trim(temperature, runs):
    text = TEMPCO.deck(dict(ENVIRONMENT, SIGNOFF_TEMP=temperature), "netlist_drift.spice", True)
    assert text.count(f"alterparam {PARAMETER}") == runs

from pathlib import Path

import numpy as np
import pytest

from petrel.measures import MeasureError
from petrel.trim import errors, fit, main, read_decoding, read_points, write_decoding, write_points

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"
SWEEP = list(range(0, 101, 10))

# a nominal slope of -2 mV/C and a decoding with no bow
PLAIN = {"v27_mv": 500.0, "slope_mv_per_c": -2.0, "c1": -0.5, "c2": 0.0}


def line(temperature, slope=-2.0, offset=0.0):
    return 500.0 + offset + slope * (np.asarray(temperature, float) - 27)


def bowed(temperature):
    """The line plus 0.0008 T (100 - T) mV, 2 mV at 50 C and none at the ends."""
    temperature = np.asarray(temperature, float)
    return line(temperature) + 0.0008 * temperature * (100 - temperature)


# hand cases

def test_a_straight_part_reads_true_after_every_trim():
    found = errors(SWEEP, line(SWEEP, offset=5.0), 505.0, PLAIN)
    assert all(figure == pytest.approx(0, abs=1e-9) for figure in found.values())


def test_the_bow_left_by_each_trim():
    # two points: the chord misses by 2 mV at 50 C, a whole degree at 2 mV/C
    # one point: the part's own 27 C reading sits 1.5768 mV up the bow, so the ends read 0.7884 C off
    found = errors(SWEEP, bowed(SWEEP), float(bowed(27)), PLAIN)
    assert found["trim_two_point_c"] == pytest.approx(1.0, abs=1e-9)
    assert found["trim_one_point_c"] == pytest.approx(0.7884, abs=1e-9)


def test_one_point_keeps_a_slope_error_and_two_points_remove_it():
    # 10 % too steep: 0.1 of the 73 C from 27 to 100 C
    found = errors(SWEEP, line(SWEEP, slope=-2.2, offset=3.0), 503.0, PLAIN)
    assert found["trim_one_point_c"] == pytest.approx(7.3, abs=1e-9)
    assert found["trim_two_point_c"] == pytest.approx(0, abs=1e-9)


def test_the_decoding_removes_a_shared_bow():
    constants = fit(SWEEP, bowed(SWEEP), float(bowed(27)))
    plain = errors(SWEEP, bowed(SWEEP), float(bowed(27)), constants | {"c2": 0.0})
    found = errors(SWEEP, bowed(SWEEP) + 4.0, float(bowed(27)) + 4.0, constants)
    assert plain["trim_one_point_decoded_c"] > 0.5
    assert found["trim_one_point_decoded_c"] < 0.02
    assert found["trim_two_point_decoded_c"] < 0.02
    assert constants["slope_mv_per_c"] == pytest.approx(-2.0, abs=1e-9)


def test_fit_returns_the_quadratic_it_was_drawn_from():
    vsen = np.linspace(560, 360, 11)
    x = vsen - 500
    temperature = 27 - 0.5 * x + 1e-4 * x * x
    sweep = np.concatenate([[0.0], temperature[1:-1], [100.0]])
    vsen = vsen.copy()
    # end points moved onto 0 and 100 C along the same curve
    for index, target in ((0, 0.0), (-1, 100.0)):
        roots = np.roots([1e-4, -0.5, 27 - target])
        vsen[index] = 500 + roots[np.argmin(abs(roots))].real
    constants = fit(sweep, vsen, 500.0)
    assert constants["c1"] == pytest.approx(-0.5, rel=1e-9)
    assert constants["c2"] == pytest.approx(1e-4, rel=1e-6)


# the worst is the worst, at either end and in either order

@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_the_hot_end(order):
    temperature = SWEEP[::order]
    vsen = line(temperature, slope=-2.2)
    assert errors(temperature, vsen, 500.0, PLAIN)["trim_one_point_c"] == pytest.approx(7.3, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_the_cold_end(order):
    # 20 % steeper below 27 C only, so 0 C reads 5.4 C off and 100 C reads true
    temperature = np.array(SWEEP[::order], float)
    vsen = line(temperature) - np.where(temperature < 27, 0.4 * (temperature - 27), 0.0)
    assert errors(temperature, vsen, 500.0, PLAIN)["trim_one_point_c"] == pytest.approx(5.4, abs=1e-9)


# inputs that cannot give a figure

@pytest.mark.parametrize("temperature", [
    list(range(0, 91, 10)),            # no 100 C point
    [0, 0, 50, 100],                   # two at 0 C
    [0, 100],                          # too few
])
def test_a_sweep_without_its_calibration_points_fails(temperature):
    with pytest.raises(MeasureError):
        errors(temperature, line(temperature), 500.0, PLAIN)


def test_a_sweep_with_a_missing_value_fails():
    vsen = line(SWEEP)
    vsen[4] = np.nan
    with pytest.raises(MeasureError):
        errors(SWEEP, vsen, 500.0, PLAIN)
    with pytest.raises(MeasureError):
        errors(SWEEP, line(SWEEP), float("nan"), PLAIN)
    with pytest.raises(MeasureError):
        errors(SWEEP, line(SWEEP)[:-1], 500.0, PLAIN)


def test_equal_readings_at_the_ends_fail():
    with pytest.raises(MeasureError, match="equal"):
        errors(SWEEP, np.full(len(SWEEP), 500.0), 500.0, PLAIN)


@pytest.mark.parametrize("case", ["missing.toml", "no_table.toml", "no_c2.toml", "text_slope.toml",
                                  "true_slope.toml", "rising_slope.toml", "garbled.toml"])
def test_a_bad_decoding_fails(case):
    with pytest.raises(MeasureError):
        read_decoding(CASES / case)


def test_the_decoding_case_reads():
    assert read_decoding(CASES / "decoding.toml") == PLAIN


@pytest.mark.parametrize("case", ["missing.csv", "two_at_27.csv", "none_at_27.csv", "garbled.csv", "one_column.csv"])
def test_bad_points_fail(case):
    with pytest.raises(MeasureError):
        read_points(CASES / case)


def test_the_command_fails_on_bad_points(tmp_path, capsys):
    assert main(["fit", str(CASES / "garbled.csv"), str(tmp_path / "out.toml")]) == 1
    assert "trim: FAIL" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()
    assert main(["fit"]) == 2


# the committed decoding is the fit of the committed points

def test_committed_decoding_is_generated_from_its_points(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    write_decoding("views/tvc_decoding.csv", tmp_path / "decoding.toml")
    assert (tmp_path / "decoding.toml").read_text() == (ROOT / "views" / "tvc_decoding.toml").read_text()


def test_points_copied_from_a_run_fit_again(tmp_path):
    # the run of a straight part at -2 mV/C through 500 mV at 27 C
    write_points(CASES / "run", tmp_path / "points.csv")
    lines = (tmp_path / "points.csv").read_text().splitlines()
    assert lines[0].startswith("# Vsen of the converter") and lines[1] == "temp_c,vsen_mv"
    temperature, vsen, at_27 = read_points(tmp_path / "points.csv")
    assert temperature == SWEEP and at_27 == 500.0
    assert vsen == pytest.approx(list(line(SWEEP)), abs=1e-6)


def test_points_from_a_run_without_its_log_fail(tmp_path):
    (tmp_path / "tempco.dat").write_text((CASES / "run" / "tempco.dat").read_text())
    with pytest.raises(MeasureError, match="no such file"):
        write_points(tmp_path, tmp_path / "points.csv")


@pytest.mark.parametrize("slope, reads", [(-1e-9, True), (0.0, False)])
def test_the_slope_just_past_its_sign(tmp_path, slope, reads):
    path = tmp_path / "decoding.toml"
    path.write_text((CASES / "decoding.toml").read_text().replace("slope_mv_per_c = -2.0", f"slope_mv_per_c = {slope!r}"))
    if reads:
        assert read_decoding(path)["slope_mv_per_c"] == slope
    else:
        with pytest.raises(MeasureError, match="must be negative"):
            read_decoding(path)

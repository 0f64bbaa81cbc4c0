import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from petrel import measures
from petrel.measures import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measures"


def run(capsys, kind, case):
    status = main([kind, "--dir", str(CASES / case)])
    return status, capsys.readouterr().out


def figures(capsys, kind, case):
    status, out = run(capsys, kind, case)
    assert status == 0, out
    return {name: float(number) for name, number in (line.split(" = ") for line in out.splitlines())}


def failure(capsys, kind, case):
    status, out = run(capsys, kind, case)
    lines = out.splitlines()
    assert status == 1 and len(lines) == 1 and lines[0].startswith(f"measures: FAIL {kind}: ")
    return lines[0]


# startup, final bias 0.5 V, so the band is 0.45 to 0.55 V

@pytest.mark.parametrize("case, settle, end", [
    # 0.49 V at 0 decaying to 0.066 V at 2000 us: out of the band at the end
    ("startup_decay", 2000, 0.066),
    # 0.125 V per 100 us up to 0.5 V: 0.45 V between 300 us (0.375) and 400 us (0.5), 60 % of the way
    ("startup_rising", 360, 0.5),
    # last out at 400 us (0.6 V), in at 500 us (0.52 V): 0.55 V is 0.05 / 0.08 of the way
    ("startup_overshoot", 462.5, 0.5),
    # 0.4 V to 0.5 V over 491 to 511 us, and over 489 to 509 us: 0.45 V half way
    ("startup_501us", 501, 0.5),
    ("startup_499us", 499, 0.5),
    # 0.48 to 0.51 V throughout
    ("startup_inside", 0, 0.5),
])
def test_settling_time(capsys, case, settle, end):
    assert figures(capsys, "startup", case) == pytest.approx({"settle_us": settle, "bias_end_v": end}, abs=1e-6)


@pytest.mark.parametrize("case, says", [
    ("startup_no_trace", "no such file"),
    ("startup_garbled", "startup.dat:4: not a pair of numbers"),
    ("startup_short_row", "startup.dat:4: expected 2 columns, found 1"),
    ("startup_backwards", "time goes from 0.0002 to 0.0001"),
    ("startup_no_final", "run.log has no bias_final_v"),
    ("startup_final_failed", "bias_final_v failed"),
    ("startup_final_twice", "prints bias_final_v 2 times with different values"),
])
def test_startup_that_cannot_be_measured_fails(capsys, case, says):
    assert says in failure(capsys, "startup", case)


# Vsen settling, vsen_final_v 0.5 V, so the bands are 0.499 to 0.501 V and 0.4998 to 0.5002 V

SETTLING_CASES = CASES / "make_settling_cases.py"


@pytest.mark.parametrize("case, coarse, fine", [
    # 2 mV out to the final value over 1000 to 1002 us, and over 998 to 1000 us
    ("settling_1001us", 1001, 1001.8),
    ("settling_999us", 999, 999.8),
    ("settling_below_1001us", 1001, 1001.8),
    ("settling_below_999us", 999, 999.8),
    # 0.499e-6 / t, sampled every 2 us: 1 mV at 499 us and 0.2 mV at 2495 us, read between samples
    ("settling_tail", 499.002, 2495),
    # still 1.5 mV out at the end of the run: the end is reported
    ("settling_never", 2000, 2000),
    # in from 100 us, out again from 625 to 775 us, 0.2 mV at 1520 us
    ("settling_reentered", 775, 1520),
    ("settling_inside", 0, 0),
])
def test_vsen_settling_time(capsys, case, coarse, fine):
    assert figures(capsys, "settling", case) == pytest.approx(
        {"vsen_settle_us": coarse, "vsen_settle_fine_us": fine}, abs=0.01)


def test_vsen_settling_just_past_the_row_fails_it_and_just_inside_meets_it(capsys):
    assert figures(capsys, "settling", "settling_1001us")["vsen_settle_us"] > 1000
    assert figures(capsys, "settling", "settling_999us")["vsen_settle_us"] <= 1000
    assert figures(capsys, "settling", "settling_never")["vsen_settle_us"] > 1000


@pytest.mark.parametrize("case, says", [
    ("settling_no_trace", "no such file"),
    ("settling_no_log", "settling_no_log/run.log"),
    ("settling_garbled", "vsen.dat:4: not a pair of numbers"),
    ("settling_short_row", "vsen.dat:4: expected 2 columns, found 1"),
    ("settling_no_final", "run.log has no vsen_final_v"),
    ("settling_final_failed", "vsen_final_v failed"),
    ("settling_final_twice", "prints vsen_final_v 2 times with different values"),
    ("settling_final_garbled", "is not a number"),
    ("settling_final_negative", "vsen_final_v = -0.5 is not positive"),
])
def test_vsen_settling_that_cannot_be_measured_fails(capsys, case, says):
    assert says in failure(capsys, "settling", case)


def test_startup_bench_prints_both_kinds(capsys):
    status = main(["startup", "settling", "--dir", str(CASES / "settling_with_bias")])
    out = capsys.readouterr().out
    assert status == 0, out
    printed = {name: float(number) for name, number in (line.split(" = ") for line in out.splitlines())}
    assert printed == pytest.approx({"settle_us": 135, "bias_end_v": 0.098, "vsen_settle_us": 999,
                                     "vsen_settle_fine_us": 999.8}, abs=0.01)


def test_one_kind_that_fails_fails_the_whole(capsys):
    status = main(["settling", "startup", "--dir", str(CASES / "settling_999us")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1 and len(lines) == 1 and lines[0].startswith("measures: FAIL startup: no such file")


def test_a_figure_of_two_kinds_fails(capsys, monkeypatch):
    monkeypatch.setitem(measures.KINDS, "first", lambda folder: {"settle_us": 1.0})
    monkeypatch.setitem(measures.KINDS, "second", lambda folder: {"settle_us": 2.0})
    assert main(["first", "second", "--dir", str(CASES / "settling_999us")]) == 1
    assert capsys.readouterr().out == "measures: FAIL second: settle_us is a figure of two kinds\n"


@pytest.mark.parametrize("argv", [["settling", "settling"], ["settling", "nokind"], []])
def test_kinds_twice_unknown_or_none_are_refused(capsys, argv):
    assert main(argv + ["--dir", str(CASES / "settling_999us")]) == 2


def test_settling_cases_are_as_their_generator_writes_them(tmp_path):
    subprocess.run([sys.executable, str(SETTLING_CASES), str(tmp_path)], check=True)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    committed = sorted(path.relative_to(CASES) for path in CASES.glob("settling_*/*"))
    assert written == committed
    for path in written:
        assert (tmp_path / path).read_bytes() == (CASES / path).read_bytes(), path


# ramp

def test_straight_ramp_has_no_nonlinearity(capsys):
    # cross_010 to cross_300 at 10 to 300 us
    assert figures(capsys, "ramp", "ramp_straight") == pytest.approx(
        {"inl_pct": 0, "slope_v_per_us": 0.001, "slope_mv_per_us": 1.0}, abs=1e-9)


@pytest.mark.parametrize("case, slope", [
    # 10 to 50 mV at 10, 21, 33, 46, 60 us: about the mean (34 us, 30 mV) Sxy = 1250 and
    # Sxx = 1566, so b = 0.798212 mV/us and the first point is off by 20 - 24 b = 1320 / 1566 mV,
    # 100 * 0.842912 / 40 = 2.10728 % of the span
    ("ramp_bow_first", 0.000798212),
    # times mirrored (10, 24, 37, 49, 60 us): same Sxy and Sxx, the last point is off most
    ("ramp_bow_last", 0.000798212),
    # the first shape in ns
    ("ramp_bow_fast", 0.798212),
])
def test_bowed_ramp(capsys, case, slope):
    assert figures(capsys, "ramp", case) == pytest.approx(
        {"inl_pct": 2.10728, "slope_v_per_us": slope, "slope_mv_per_us": 1000 * slope}, rel=1e-5)


@pytest.mark.parametrize("case, inl", [
    # 10, 20, 30 mV at 10, 20 + d, 30 us: b = 200 / (200 + 2 d^2 / 3) and the middle is off by
    # 2 b d / 3 mV, 10 b d / 3 % of the 20 mV span; d = 0.303 us and d = 0.3 us
    ("ramp_past", 1.009691),
    ("ramp_under", 0.999700),
])
def test_ramp_near_the_limit(capsys, case, inl):
    assert figures(capsys, "ramp", case)["inl_pct"] == pytest.approx(inl, abs=1e-6)


def test_window_has_its_own_nonlinearity(capsys):
    # straight cross_010 to cross_050, then window_300 to window_700 at 300, 410, 530, 660, 800 us:
    # the bowed shape above, ten times larger in both axes
    assert figures(capsys, "ramp", "ramp_window") == pytest.approx(
        {"inl_pct": 0, "slope_v_per_us": 0.001, "slope_mv_per_us": 1.0, "inl_window_pct": 2.10728}, abs=1e-5)


@pytest.mark.parametrize("case, says", [
    ("ramp_failed", "cross_030 failed"),
    ("ramp_backwards", "cross_030 at 1.9e-05 s does not come after cross_020"),
    ("ramp_uneven", "cross_040 breaks the 10 mV spacing"),
    ("ramp_two_levels", "2 cross_ levels, fewer than 3"),
    ("ramp_short_window", "2 window_ levels, fewer than 3"),
    ("startup_no_trace", "run.log has 0 cross_ levels"),
])
def test_ramp_that_cannot_be_measured_fails(capsys, case, says):
    assert says in failure(capsys, "ramp", case)


# tempco, 0 to 100 C in 10 C steps

@pytest.mark.parametrize("case, slope, error", [
    # 0.6 V - 2 mV/C
    ("tempco_straight", 2, 0),
    # plus c (T - 50)^2: the parabola leaves the slope alone and departs from its mean of 1000 c
    # by 1500 c at both ends, 1.5 mV / 2 mV/C for c = 1 uV/C^2, then for c = 2.02 and 1.98 uV/C^2
    ("tempco_parabola", 2, 0.75),
    ("tempco_past", 2, 1.515),
    ("tempco_under", 2, 1.485),
    # with u = T - 50, 0.5 V - 2 mV/C u + 1e-6 u^2 + 1e-8 u^3: u^3 adds sum(u^4) / sum(u^2) = 1780 u,
    # so the slope is -1.9822 mV/C, and the last point is off by 1.5 + 0.36 mV, 1.86 / 1.9822 C
    ("tempco_cubic_last", 1.9822, 0.938351),
    # the same mirrored in temperature, a rising Vsen off most at the first point
    ("tempco_cubic_first", 1.9822, 0.938351),
])
def test_sensitivity_and_fit_error(capsys, case, slope, error):
    assert figures(capsys, "tempco", case) == pytest.approx({"slope_mv_per_c": slope, "fit_error_c": error}, abs=1e-6)


@pytest.mark.parametrize("case, says", [
    ("tempco_no_trace", "no such file"),
    ("tempco_two_points", "has 2 points, fewer than 3"),
    ("tempco_flat", "slope of zero"),
])
def test_tempco_that_cannot_be_measured_fails(capsys, case, says):
    assert says in failure(capsys, "tempco", case)


# command line

def test_folder_comes_from_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "tempco_straight"))
    assert main(["tempco"]) == 0
    assert capsys.readouterr().out.startswith("slope_mv_per_c = 2\n")


def test_failure_exits_non_zero():
    done = subprocess.run([sys.executable, "-m", "petrel.measures", "startup", "--dir", str(CASES / "startup_no_final")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout.startswith("measures: FAIL startup: run.log has no bias_final_v")


def test_unknown_kind_is_a_usage_error(capsys):
    assert main(["noise", "--dir", str(CASES / "tempco_straight")]) == 2
    assert capsys.readouterr().out == ""


# crossing of VRAMP over Vsen, temperatures 0 to 100 C in 10 C steps

def test_crossing_exponential_decodes_exactly(capsys):
    # t = 400 us exp(-T / 100 C): ln t falls 0.01 a degree, exactly a line
    result = figures(capsys, "crossing", "crossing_exponential")
    assert result["decoded_worst_c"] == pytest.approx(0, abs=1e-6)
    assert result["worst_c"] > 1


def test_crossing_straight_line(capsys):
    # t = 400 us - 2 us/C x T: straight, 2 us a degree
    result = figures(capsys, "crossing", "crossing_line")
    assert result["worst_c"] == pytest.approx(0, abs=1e-6)
    assert result["slope_us_per_c"] == pytest.approx(2.0)


@pytest.mark.parametrize("case, worst", [
    # ln t bows by k (T - 50)^2; the fitted line takes its mean 1000 k off, so the ends stand
    # 1500 k from it, in degrees 1500 k / 0.01: 1.515 C for k = 1.01e-5, 1.485 C for 0.99e-5
    ("crossing_log_past", 1.515),
    ("crossing_log_under", 1.485),
])
def test_crossing_decoded_bow(capsys, case, worst):
    assert figures(capsys, "crossing", case)["decoded_worst_c"] == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("case, says", [
    ("crossing_two_points", "fewer than 3"),
    ("crossing_failed", "crossing_050 failed"),
    ("crossing_negative", "not positive"),
    ("startup_decay", "0 crossing_ temperatures"),
    ("no_such_case", "no such file"),
])
def test_crossing_bad_input_fails(capsys, case, says):
    assert says in failure(capsys, "crossing", case)


@pytest.mark.parametrize("case, at", [("crossing_outlier_first", 0), ("crossing_outlier_last", 100)])
def test_crossing_largest_departure_at_either_end(capsys, case, at):
    # ln t is a line but for 0.02 added at one end; the fit is worked with numpy's own polyfit
    temperature = np.arange(0, 101, 10.0)
    log_time = np.log(4e-4) - 0.01 * temperature + np.where(temperature == at, 0.02, 0.0)
    slope, intercept = np.polyfit(temperature, log_time, 1)
    expected = np.max(np.abs(log_time - (slope * temperature + intercept))) / abs(slope)
    assert figures(capsys, "crossing", case)["decoded_worst_c"] == pytest.approx(expected, rel=1e-5)

import subprocess
import sys

import pytest

from petrel.measures import main
from test_measures import CASES, failure, figures

RECOVERY_CASES = CASES / "make_recovery_cases.py"


# recovery, VBUF held 500 us at 0.4998 V after the step down and 500 us at 0.5004 V after the step up

@pytest.mark.parametrize("case, down, up, worst", [
    # 1 mV out at 41 us after the step down and 21 us after the step up, and the other way round
    ("recovery_down_worse", 41, 21, 41),
    ("recovery_up_worse", 21, 41, 41),
    # a bump to 0.999 mV at 200 us stays in; one to 1.001 mV leaves, and is back 5 / 1001 us after its peak
    ("recovery_just_inside", 41, 21, 41),
    ("recovery_just_past", 200 + 5 / 1001, 21, 200 + 5 / 1001),
    ("recovery_flat", 0, 0, 0),
])
def test_recovery_time(capsys, case, down, up, worst):
    # the figures are printed to six digits
    assert figures(capsys, "recovery", case) == pytest.approx(
        {"recover_down_us": down, "recover_up_us": up, "recover_us": worst}, abs=1e-3)


def test_worse_step_is_the_figure_in_either_order(capsys):
    down_worse = figures(capsys, "recovery", "recovery_down_worse")
    up_worse = figures(capsys, "recovery", "recovery_up_worse")
    assert down_worse["recover_us"] == down_worse["recover_down_us"] > down_worse["recover_up_us"]
    assert up_worse["recover_us"] == up_worse["recover_up_us"] > up_worse["recover_down_us"]


def test_bump_just_past_the_band_sets_the_time(capsys):
    assert figures(capsys, "recovery", "recovery_just_inside")["recover_down_us"] < 50
    assert figures(capsys, "recovery", "recovery_just_past")["recover_down_us"] > 200


@pytest.mark.parametrize("case, says", [
    # 1 mV out 340 us after the step, in the second half of the hold
    ("recovery_creeping_down", "VBUF has not settled after the step at 0 us"),
    ("recovery_creeping_up", "VBUF has not settled after the step at 500 us"),
    ("recovery_short_run", "the run lasts 800 us, less than two holds of 500 us"),
    ("recovery_no_trace", "no such file"),
    ("recovery_garbled", "step.dat:4: not a pair of numbers"),
])
def test_recovery_that_cannot_be_measured_fails(capsys, case, says):
    assert says in failure(capsys, "recovery", case)


def test_recovery_cases_are_as_their_generator_writes_them(tmp_path):
    subprocess.run([sys.executable, str(RECOVERY_CASES), str(tmp_path)], check=True)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    committed = sorted(path.relative_to(CASES) for path in CASES.glob("recovery_*/*"))
    assert written == committed
    for path in written:
        assert (tmp_path / path).read_bytes() == (CASES / path).read_bytes(), path


# VBUF settling reads the converter's settling cases with the trace and its final value renamed

def as_vbuf(case, folder):
    source = CASES / case
    target = folder / case
    target.mkdir()
    for path in source.iterdir():
        name = "vbuf.dat" if path.name == "vsen.dat" else path.name
        (target / name).write_text(path.read_text().replace("vsen_final_v", "vbuf_final_v"))
    return target


def vbuf_figures(capsys, case, folder):
    assert main(["vbuf_settling", "--dir", str(as_vbuf(case, folder))]) == 0
    return {name: float(figure) for name, figure in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("case, settle", [
    ("settling_1001us", 1001), ("settling_999us", 999), ("settling_below_1001us", 1001),
    ("settling_below_999us", 999), ("settling_never", 2000), ("settling_reentered", 775), ("settling_inside", 0),
])
def test_vbuf_settling_time(capsys, tmp_path, case, settle):
    assert vbuf_figures(capsys, case, tmp_path) == pytest.approx({"vbuf_settle_us": settle}, abs=0.01)


def test_vbuf_settling_just_past_the_row_fails_it(capsys, tmp_path):
    assert vbuf_figures(capsys, "settling_1001us", tmp_path)["vbuf_settle_us"] > 1000
    assert vbuf_figures(capsys, "settling_999us", tmp_path)["vbuf_settle_us"] <= 1000


@pytest.mark.parametrize("case, says", [
    ("settling_no_trace", "no such file"),
    ("settling_garbled", "vbuf.dat:4: not a pair of numbers"),
    ("settling_no_final", "run.log has no vbuf_final_v"),
    ("settling_final_negative", "vbuf_final_v = -0.5 is not positive"),
])
def test_vbuf_settling_that_cannot_be_measured_fails(capsys, tmp_path, case, says):
    assert main(["vbuf_settling", "--dir", str(as_vbuf(case, tmp_path))]) == 1
    assert says in capsys.readouterr().out

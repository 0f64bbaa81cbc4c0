from pathlib import Path

import pytest

from petrel.build import load
from petrel.handcalc import array_resistance, effective_width, main, mim_capacitance, unit_resistance

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "handcalc"
DESIGNS = CASES / "designs"


def run(capsys, case):
    status = main([str(CASES / case), str(DESIGNS)])
    return status, capsys.readouterr().out


# the formulas, against figures worked out apart from them

def test_effective_width_of_the_narrowest_unit_is_about_0p27_um():
    assert effective_width(0.35) == pytest.approx(0.35 - 0.056 - 0.0672 * 0.34)
    assert 0.26 < effective_width(0.35) < 0.28


def test_wide_unit_has_no_crowding_term():
    assert effective_width(1.41) == pytest.approx(1.41 - 0.056)


def test_converter_array_by_hand():
    # ten units of 2000 x 18.9408 / 0.271152 ohm and two heads of 188.2 / 1.681152 ohm each
    assert array_resistance(load(DESIGNS / "res_case.toml")) == pytest.approx(1399300, rel=1e-4)


def test_parallel_units_divide():
    assert unit_resistance(1.41, 4.0) / 3 == pytest.approx(
        (2000 * 3.9408 / 1.354 + 2 * 188.2 / 2.764) / 3)


def test_four_ten_um_units_by_hand():
    # 200 fF of area and 7.6 fF of perimeter each
    assert mim_capacitance(load(DESIGNS / "mim_case.toml")) == pytest.approx(830.4e-15)


# the comparison

@pytest.mark.parametrize("case", ["within.csv", "just_inside.csv"])
def test_figures_near_the_hand_values_pass(capsys, case):
    status, out = run(capsys, case)
    assert status == 0 and "handcalc: pass (2 figures within 10 %" in out


@pytest.mark.parametrize("case, row", [
    ("just_past_high.csv", "resistance_res_case"),
    ("just_past_low.csv", "capacitance_mim_case"),
    ("factor_two.csv", "resistance_res_case"),
])
def test_figure_past_the_tolerance_fails(capsys, case, row):
    status, out = run(capsys, case)
    assert status == 1
    failures = [line for line in out.splitlines() if line.startswith("handcalc: FAIL")]
    assert len(failures) == 1 and failures[0].startswith(f"handcalc: FAIL {row}:")


@pytest.mark.parametrize("case, says", [
    ("missing_typical.csv", "capacitance_mim_case: 0 values at tt"),
    ("two_values.csv", "resistance_res_case: 2 values at tt"),
    ("garbled.csv", "garbled line"),
    ("not_a_number.csv", "is not a number"),
    ("wrong_unit.csv", "unit 'Ohm'"),
    ("no_columns.csv", "has no row, where, value and unit columns"),
    ("no_such_file.csv", "no such file"),
])
def test_missing_or_garbled_values_fail(capsys, case, says):
    status, out = run(capsys, case)
    assert status == 1 and says in out


def test_designs_with_no_passive_fail(capsys, tmp_path):
    status = main([str(CASES / "within.csv"), str(tmp_path)])
    assert status == 1 and "has a hand-calculated figure" in capsys.readouterr().out

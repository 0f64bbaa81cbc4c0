from pathlib import Path

import pytest

from petrel.wiring import main

CASES = Path(__file__).resolve().parent / "cases" / "wiring"


def run(capsys, case):
    status = main([str(CASES / case), str(CASES / "designs")])
    return status, capsys.readouterr().out


@pytest.mark.parametrize("case", ["alike", "just_inside", "rc_alike", "rc_just_inside", "rc_capacitor_within_net",
                                  "rc_not_a_piece"])
def test_alike_sides_pass(capsys, case):
    status, out = run(capsys, case)
    assert status == 0 and "wiring: pass (2 net pairs" in out


@pytest.mark.parametrize("case, says", [
    ("just_past_a_high", "pair_case: DA 10.100 fF against DB 9.989 fF, 1.10 % apart"),
    ("just_past_b_high", "pair_case: DA 9.989 fF against DB 10.100 fF, 1.10 % apart"),
    ("gate_past", "pair_case: GA 14.600 fF against GB 14.100 fF"),
    ("rc_past_a_high", "pair_case: DA 10.100 fF against DB 9.989 fF, 1.10 % apart"),
    ("rc_past_b_high", "pair_case: DA 9.989 fF against DB 10.100 fF, 1.10 % apart"),
])
def test_sides_apart_fail(capsys, case, says):
    status, out = run(capsys, case)
    assert status == 1 and f"wiring: FAIL {says}" in out


@pytest.mark.parametrize("case, says", [
    ("missing_net", "net DB has no wiring capacitance"),
    ("no_capacitor", "holds no capacitor"),
    ("garbled_value", "value 'lots' is not a number"),
    ("short_line", "capacitor line of 3 words"),
    ("no_such_case", "no such file"),
    ("rc_missing_net", "net DA has no wiring capacitance"),
    ("rc_garbled_value", "value 'nan' is not a number"),
])
def test_missing_or_garbled_netlist_fails(capsys, case, says):
    status, out = run(capsys, case)
    assert status == 1 and says in out


def test_pieces_add_up_to_the_net(capsys):
    # rc_alike holds the capacitors of alike spread over each net's pieces
    assert run(capsys, "rc_alike")[1] == run(capsys, "alike")[1]


def test_designs_without_common_centroid_pair_fail(capsys, tmp_path):
    assert main([str(CASES / "alike"), str(tmp_path)]) == 1
    assert "no common-centroid pair" in capsys.readouterr().out

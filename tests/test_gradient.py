from pathlib import Path

import klayout.db as db
import pytest

from petrel.build import build
from petrel.gradient import main, offsets, read_units, rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gradient"


def built_units(tmp_path, design):
    pair = build(design, tmp_path)
    return pair, read_units(tmp_path / "units" / f"{pair.name}.csv")


# the study against hand calculations

def test_abab_row_leaves_one_pitch_of_gradient(tmp_path):
    pair, units = built_units(tmp_path, CASES / "pair_abab.toml")
    # 1 finger of L = 2 um: diffusion 2.29 + 0.29 um, 0.6 um apart, so B sits 3.18 um right of A
    assert pair.pitch == 3180
    assert offsets(units) == pytest.approx((3.18, 0.0), abs=1e-9)


def test_abba_row_and_its_cell_leave_nothing(tmp_path):
    _, units = built_units(tmp_path, ROOT / "designs" / "pair_cc_n_small.toml")
    first, second = rows(units)
    assert "".join(u[0] for u in sorted(first, key=lambda u: u[1])) == "ABBA"
    assert offsets(first)[0] == 0.0
    assert offsets(units) == (0.0, 0.0)


def test_centred_pair_leaves_nothing(tmp_path):
    _, units = built_units(tmp_path, ROOT / "designs" / "pair_tvc_core.toml")
    assert offsets(units) == (0.0, 0.0)


@pytest.mark.parametrize("case, expected", [
    ("weighted.csv", (4.5, 0.0)),            # A at 0 (area 2), B at 3 and 6 (area 1 each)
    ("weighted_swapped.csv", (-4.5, 0.0)),
    ("column.csv", (0.0, 1.0)),
])
def test_offsets_of_written_tables(case, expected):
    assert offsets(read_units(CASES / case)) == pytest.approx(expected)


def test_units_table_matches_the_gates_in_the_layout(tmp_path):
    pair, units = built_units(tmp_path, ROOT / "designs" / "pair_cc_p_small.toml")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{pair.name}.gds"))
    top = layout.top_cell()
    top.flatten(True)
    gates = (db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
             & db.Region(top.begin_shapes_rec(layout.layer(65, 20))))
    centres = {(round(p.bbox().center().x * layout.dbu, 3), round(p.bbox().center().y * layout.dbu, 3))
               for p in gates.merged().each()}
    # one finger a unit: each active unit's gate lies at its written centroid, up to the
    # generator's 25 nm offset of a pmos diffusion
    for _, x, y, _ in units:
        assert any(abs(cx - x) < 0.01 and abs(cy - y) < 0.03 for cx, cy in centres), (x, y)
    # and the rest are the four end dummies and the two dummy rows of six
    assert len(centres) == len(units) + 4 + 2 * 6


# missing or garbled tables

@pytest.mark.parametrize("case, says", [
    ("one_side.csv", "has no unit of side B"),
    ("bad_side.csv", "side 'C' is neither A nor B"),
    ("not_a_number.csv", "is not a number"),
    ("garbled.csv", "garbled line"),
    ("zero_area.csv", "is not positive"),
    ("no_columns.csv", "has no unit, side"),
    ("no_such_file.csv", "no such file"),
])
def test_bad_table_fails(capsys, case, says):
    assert main([str(CASES / case)]) == 1
    out = capsys.readouterr().out
    assert "gradient: FAIL" in out and says in out

import re
import tomllib
from pathlib import Path

import pytest

from petrel.irmodel import compare
from petrel.loader import load
from petrel.sizing import table, toml_text, unit_length, weak_inversion
from petrel.handcalc import unit_resistance

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "tvc.toml"
NETLIST = ROOT / "build" / "spice" / "tvc.spice"


def converter():
    return load(DESIGN)


# the schematic

def top_lines():
    text = converter().netlist()
    start = text.index(".subckt tvc ")
    return text[start:].splitlines()


def test_ports_and_labelled_bias_net():
    lines = top_lines()
    assert lines[0] == ".subckt tvc VDD VSS VSEN VRAMP RST"
    assert "Xr VDD VR VSS tvc_r" in lines


def test_no_ideal_element():
    elements = [line for line in top_lines()[1:-1] if not line.startswith("*")]
    assert elements and all(line.startswith("X") for line in elements)
    text = converter().netlist()
    assert not re.search(r"^[VIEFGHBRCL]\w* ", text, re.MULTILINE | re.IGNORECASE)


def test_every_primitive_is_defined_once():
    text = converter().netlist()
    for cell in list(converter().cells.values()) + ["tvc_r", "tvc"]:
        assert len(re.findall(rf"^\.subckt {cell} ", text, re.MULTILINE)) == 1


def test_converter_r_is_the_signed_off_array():
    r = converter().resistor
    cell = load(ROOT / "designs" / "res_tvc.toml")
    assert (r.w, r.l, r.units, r.strap) == (cell.w, cell.l, cell.units, cell.strap)


# the sizing script

@pytest.mark.parametrize("full, tenth, weak", [
    (18.01, 20.0, True),     # just inside 10 % below
    (17.9, 20.0, False),     # 10.5 % below
    (21.99, 20.0, True),
    (22.1, 20.0, False),
    (20.0, 17.9, False),     # the same pair of values, the other way round
    (17.9, 17.9, True),
])
def test_weak_inversion_check(full, tenth, weak):
    assert weak_inversion(full, tenth) is weak


@pytest.mark.parametrize("full, tenth", [(0.0, 20.0), (20.0, -1.0)])
def test_weak_inversion_check_refuses_nonsense(full, tenth):
    with pytest.raises(ValueError):
        weak_inversion(full, tenth)


def test_unit_length_gives_back_the_resistance():
    # 1.4959 MOhm in ten units: 149.59 kOhm each, by the kit's formula at 0.35 um
    length = unit_length(1.4959e6)
    assert unit_resistance(0.35, length) * 10 == pytest.approx(1.4959e6, rel=2e-4)


def test_design_is_written_by_the_sizing_script():
    text = DESIGN.read_text()
    assert text.startswith("# written by python3 -m petrel.sizing")
    data = tomllib.loads(text)
    assert toml_text(table(data["resistor"]["unit_l"], data["sizing"])) == text


# the model of I_r against ngspice (finding 4)

@pytest.fixture(scope="module")
def rows():
    assert NETLIST.is_file(), "build the netlist first (make layouts)"
    return compare(converter(), NETLIST)


def test_model_holds_to_the_current_in_r(rows):
    assert len(rows) == 15
    for corner, temperature, model, in_r, _, _ in rows:
        assert abs(model / in_r - 1) <= 0.10, (corner, temperature, model, in_r)


def test_model_holds_to_the_current_in_m6(rows):
    for corner, temperature, model, _, in_m6, _ in rows:
        assert abs(model / in_m6 - 1) <= 0.10, (corner, temperature, model, in_m6)

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from petrel.irlayout import LayoutError, extracted_resistance, misses, resistance, subcircuit, units, wires
from petrel.irlayout import compare as compare_extracted
from petrel.irlayout import wiring_resistance
from petrel.irlayout import main as irlayout_main
from petrel.irmodel import compare
from petrel.loader import load
from petrel.sizing import table, toml_text, unit_length, weak_inversion
from petrel.handcalc import array_resistance, unit_resistance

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
    assert lines[0] == ".subckt tvc VDD VSS VSEN VRAMP RST IBIAS"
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


# the model of I_r against the extracted converter

CASES = ROOT / "tests" / "cases" / "irlayout"


def case(name):
    return subcircuit((CASES / name).read_text(), "tvc")


def test_resistance_of_a_chain_by_hand():
    # X1, then X2 and X3 in parallel: 1.5 units; the dummy and the transistor count for nothing
    ports, lines = case("chain.spice")
    assert ports == ["VDD", "VSS", "VSEN", "VRAMP", "RST", "IBIAS"]
    assert resistance(units(lines), "VDD", "VR") == pytest.approx(1.5 * unit_resistance(0.35, 20.31), rel=1e-9)
    assert resistance(units(lines), "vr", "vdd") == pytest.approx(1.5 * unit_resistance(0.35, 20.31), rel=1e-9)


@pytest.mark.parametrize("name, says", [
    ("no_length.spice", "without a length"),
    ("open.spice", "no res_xhigh_po path joins vdd and vr"),
    ("garbled_model.spice", "cannot read the res_xhigh_po unit"),
    ("garbled_length.spice", "is not a length in um"),
    ("no_units.spice", "holds no res_xhigh_po unit"),
    ("other_cell.spice", "holds no subcircuit tvc"),
])
def test_unreadable_netlist_fails(name, says):
    with pytest.raises(LayoutError, match=says):
        ports, lines = case(name)
        resistance(units(lines), "VDD", "VR")


def test_resistance_of_an_rc_chain_by_hand():
    # the units of chain.spice through wires: R as without them, and 40 ohm of wiring beside it
    ports, lines = case("rc_chain.spice")
    pieces, wiring = units(lines), wires(lines, ports)
    assert len(wiring) == 12
    unit = unit_resistance(0.35, 20.31)
    for a, b in (("VDD", "VR"), ("vr", "vdd")):
        assert resistance(pieces, a, b, wiring) == pytest.approx(1.5 * unit, rel=1e-9)
        assert wiring_resistance(pieces, wiring, a, b) == pytest.approx(40.0, rel=1e-6)


def test_chain_without_wires_has_no_wiring_resistance():
    _, lines = case("chain.spice")
    assert wires(lines) == []
    assert wiring_resistance(units(lines), [], "VDD", "VR") == 0.0


@pytest.mark.parametrize("name, says", [
    ("rc_open_wire.spice", "no res_xhigh_po path joins vdd and vr"),
    ("rc_other_net.spice", "joins vrx__t0 and vr, pieces of two nets"),
    ("rc_garbled_wire.spice", "value 'lots' is not a number"),
    ("rc_short_wire_line.spice", "wiring resistor line of 3 words"),
    ("rc_negative_wire.spice", "of -30.0 ohm is not positive"),
])
def test_unreadable_rc_netlist_fails(name, says):
    with pytest.raises(LayoutError, match=says):
        ports, lines = case(name)
        pieces, wiring = units(lines), wires(lines, ports)
        resistance(pieces, "VDD", "VR", wiring)
        wiring_resistance(pieces, wiring, "VDD", "VR")


def test_wiring_alone_between_the_ends_fails():
    _, lines = case("chain.spice")
    with pytest.raises(LayoutError, match="wiring alone joins vdd and vr"):
        resistance(units(lines), "VDD", "VR", [("vdd", "vr", 1.0)])


# (model, extracted): just inside and just past 10 %, the model above and below
@pytest.mark.parametrize("predicted, current, missed", [
    (109.9, 100.0, False), (110.1, 100.0, True), (90.1, 100.0, False), (89.9, 100.0, True),
    (100.0, 110.1, False), (100.0, 111.2, True), (100.0, 90.0, True),
])
def test_tolerance_both_ways(predicted, current, missed):
    rows = [("tt", 27.0, predicted, current, 1.0, 1.9), ("ss", 27.0, 100.0, 100.0, 1.0, 1.9)]
    assert (misses(rows) == rows[:1]) is missed


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    assert irlayout_main([str(tmp_path / "tvc.spice")]) == 1
    assert "irlayout: FAIL no such file" in capsys.readouterr().out


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert (ROOT / "build" / "gds" / "tvc.gds").is_file(), "build the layout first (make layouts)"
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", "signoff/tvc.toml", "tvc", "--to", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "tvc.spice"


@pytest.fixture(scope="module")
def extracted_rows(extracted):
    return compare_extracted(converter(), NETLIST, extracted)


def test_extracted_r_is_the_hand_array(extracted):
    r, _ = extracted_resistance(extracted, "tvc")
    assert r == pytest.approx(array_resistance(converter().resistor), rel=1e-4)


def test_extracted_wiring_is_ohms_beside_megaohms(extracted):
    # rc extraction leaves wires in series with R; they must be there, and far below R
    r, wiring = extracted_resistance(extracted, "tvc")
    assert 0 < wiring < 1e-3 * r


def test_model_holds_to_the_extracted_current_in_r(extracted_rows):
    assert len(extracted_rows) == 15 and misses(extracted_rows) == []


def test_extracted_current_is_the_schematic_current_at_tt(extracted_rows, rows):
    # a second simulation: the current in the body of R's first unit in the schematic
    extracted = {(row[0], row[1]): row[3] for row in extracted_rows}
    schematic = {(row[0], row[1]): row[3] for row in rows}
    assert extracted[("tt", 27.0)] == pytest.approx(schematic[("tt", 27.0)], rel=0.01)


def test_wrong_unit_length_in_the_extracted_netlist_fails(extracted, tmp_path):
    # one unit of R at a tenth of its length, as a slipped decimal point would leave it
    text = extracted.read_text()
    line = next(line for line in text.splitlines()
                if "res_xhigh_po" in line and re.search(r"\svr(__\S*)?\s", f" {line.lower()} "))
    planted = tmp_path / "tvc.spice"
    planted.write_text(text.replace(line, re.sub(r"\bl=(\S+)", lambda m: f"l={float(m[1]) / 10:g}", line)))
    rows = compare_extracted(converter(), NETLIST, planted, corners=("tt",), temperatures=(27.0,))
    assert rows[0][4] < 0.92 * array_resistance(converter().resistor)
    assert misses(rows) == rows

import copy
import math
from pathlib import Path

import pytest

from petrel.handcalc import unit_capacitance, unit_resistance
from petrel.kit import ParameterError
from petrel.loader import load, load_primitive
from petrel.opamp import OpAmp
from petrel.opamp_sizing import (dc_gain, miller_capacitance, nulling_resistance, phase_margin, unit_length,
                                 unit_side)
from petrel.params import read_toml

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "opamp.toml"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def subcircuits(text):
    """{name: (ports, [fields of each instance])} of the netlist's subcircuits."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            assert fields[1] not in found, f"{fields[1]} defined twice"
            current = fields[1]
            found[current] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(fields)
    return found


def split(instance):
    """Nets, cell and parameters of an instance line."""
    parameters = [field for field in instance[1:] if "=" in field]
    plain = [field for field in instance[1:] if "=" not in field]
    return plain[:-1], plain[-1], parameters


@pytest.fixture(scope="module")
def netlist():
    opamp = load(DESIGN)
    text = opamp.netlist()
    return opamp, text, subcircuits(text)


def connections(netlist, key):
    """{port: net} of the instance of the cell named by the design's key."""
    opamp, _, found = netlist
    cell = opamp.cells[key]
    instances = [nets for nets, name, _ in map(split, found[opamp.name][1]) if name == cell]
    assert len(instances) == 1
    nets = instances[0]
    assert len(nets) == len(found[cell][0])
    return dict(zip(found[cell][0], nets))


# netlist of designs/opamp.toml

def test_ports_in_order(netlist):
    _, text, found = netlist
    assert found["opamp"][0] == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
    assert "*.PININFO VDD:B VSS:B INP:I INN:I OUT:O IBIAS:I" in text.splitlines()


def test_pair_gates_and_side_b_into_x(netlist):
    pair = connections(netlist, "pair")
    assert (pair["GA"], pair["GB"], pair["DB"]) == ("INN", "INP", "X")

    # the load's diode on side A's drain, its output on X
    load_mirror = connections(netlist, "load")
    assert (load_mirror["IN"], load_mirror["OUT1"]) == (pair["DA"], "X")


def test_miller_capacitor_and_nulling_resistor(netlist):
    capacitor = connections(netlist, "capacitor")
    resistor = connections(netlist, "resistor")
    assert {capacitor["TOP"], capacitor["BOT"]} == {"Z", "OUT"}
    assert {resistor["A"], resistor["B"]} == {"X", "Z"}


def test_second_stage_fingers(netlist):
    _, _, found = netlist
    stage = [instance for instance in map(split, found["opamp"][1]) if instance[1] == NFET]
    assert len(stage) == 2
    for nets, _, parameters in stage:
        assert nets == ["OUT", "X", "VSS", "VSS"]
        assert sorted(parameters) == ["l=1", "w=10"]


def test_own_subcircuits_have_no_multiplier(netlist):
    _, _, found = netlist
    own = [instance for _, instances in found.values() for instance in map(split, instances) if instance[1] in found]
    assert len(own) == 6
    for nets, cell, parameters in own:
        assert len(nets) == len(found[cell][0])
        assert not any(parameter.lower().startswith("m=") for parameter in parameters), cell


# parameter errors

def design_table():
    return copy.deepcopy(read_toml(DESIGN))


def rejected(table, *words, load=load_primitive):
    with pytest.raises(ParameterError) as caught:
        OpAmp.from_table(table, "opamp.toml", load)
    for word in words:
        assert word in str(caught.value)
    return str(caught.value)


@pytest.mark.parametrize("group, key", [
    ("cells", "resistor"),
    ("cells", "pair"),
    ("second_stage", "fingers"),
    (None, "second_stage"),
    (None, "cells"),
])
def test_missing_key(group, key):
    table = design_table()
    del (table[group] if group else table)[key]
    rejected(table, f"missing key '{key}'")


@pytest.mark.parametrize("group, key", [(None, "gain"), ("cells", "buffer"), ("second_stage", "m")])
def test_unknown_key(group, key):
    table = design_table()
    (table[group] if group else table)[key] = 1
    rejected(table, f"unknown key '{key}'")


@pytest.mark.parametrize("key, cell", [
    ("load", "mirror_opamp_p"),
    ("bias_p", "mirror_opamp_load"),
    ("load", "pair_opamp_p"),
    ("capacitor", "res_opamp_null"),
    ("resistor", "mim_opamp_miller"),
])
def test_cell_of_the_wrong_kind(key, cell):
    table = design_table()
    table["cells"][key] = cell
    rejected(table, f"'{key}' = {cell} is not a")


def test_pmos_mirror_with_the_load_ports_is_refused(tmp_path):
    # a PMOS mirror of one output has the NMOS load's three ports, so only its polarity tells them apart
    (tmp_path / "mirror_p_one.toml").write_text(
        'primitive = "mirror"\nname = "mirror_p_one"\nkit = "sky130"\npolarity = "pmos"\n'
        "unit_w = 5.0\nunit_l = 2.0\nfingers = 1\ninput_units = 2\noutput_units = [2]\n")

    def from_tmp(path):
        local = tmp_path / path.name
        return load_primitive(local if local.exists() else path)

    table = design_table()
    table["cells"]["load"] = "mirror_p_one"
    assert "nmos mirror" in rejected(table, "'load' = mirror_p_one", load=from_tmp)


@pytest.mark.parametrize("key, value", [("w", 0), ("w", -10.0), ("l", 0.0), ("l", -1), ("fingers", 0),
                                        ("fingers", -6), ("w", "10"), ("fingers", 6.0)])
def test_device_size_must_be_a_positive_number(key, value):
    table = design_table()
    table["second_stage"][key] = value
    rejected(table, "second_stage", f"'{key}'")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_device_size_must_be_finite(value):
    table = design_table()
    table["second_stage"]["w"] = value
    rejected(table, "second_stage", "'w'")


@pytest.mark.parametrize("key, value, says", [
    # the kit's least l is 0.5 um and least w 0.42 um, on a 5 nm grid
    ("l", 0.495, "below the kit's minimum of 0.5 um"),
    ("w", 0.415, "below the kit's minimum of 0.42 um"),
    ("w", 10.002, "off the 5 nm grid"),
])
def test_device_size_on_the_kit(key, value, says):
    table = design_table()
    table["second_stage"][key] = value
    rejected(table, "second_stage", f"'{key}'", says)


def test_device_size_just_at_the_kit():
    table = design_table()
    table["second_stage"].update(w=0.42, l=0.5)
    opamp = OpAmp.from_table(table, "case", load_primitive)
    assert "w=0.42 l=0.5" in opamp.netlist()


def test_cells_must_be_named():
    table = design_table()
    table["cells"]["pair"] = 3
    rejected(table, "'pair' must name a cell")
    table = design_table()
    table["cells"] = "pair_opamp_p"
    rejected(table, "'cells' must be a table")


# sizing by hand

def test_miller_capacitance_puts_the_bandwidth_at_gm():
    # 8.4267 uS / (2 pi 1.3 MHz) = 1.0317 pF
    assert miller_capacitance(8.4267e-6, 1.3e6) == pytest.approx(8.4267e-6 / (2 * math.pi * 1.3e6), rel=1e-12)
    assert miller_capacitance(8.4267e-6, 1.3e6) == pytest.approx(1.0317e-12, rel=1e-4)


def test_nulling_resistance_puts_the_zero_on_the_output_pole():
    # (1 / 52.0978 uS) (1 + 2 pF / 1.0316 pF) = 19.195 kOhm x 2.9387 = 56.41 kOhm
    gm6, cc, load_capacitance = 52.0978e-6, 1.0316e-12, 2e-12
    assert nulling_resistance(gm6, cc, load_capacitance) == pytest.approx(
        (1 / gm6) * (1 + load_capacitance / cc), rel=1e-12)
    assert nulling_resistance(gm6, cc, load_capacitance) == pytest.approx(56.41e3, rel=1e-4)


@pytest.mark.parametrize("capacitance, units", [(1.0316e-12, 4), (0.3e-12, 1), (10e-12, 9)])
def test_unit_side_gives_the_capacitance_back(capacitance, units):
    assert units * unit_capacitance(unit_side(capacitance, units)) == pytest.approx(capacitance, rel=1e-12)


@pytest.mark.parametrize("resistance, width, units", [(56.406e3, 0.69, 4), (1.4e6, 0.35, 10), (20e3, 1.41, 1)])
def test_unit_length_gives_the_resistance_back(resistance, width, units):
    length = unit_length(resistance, width, units)
    assert units * unit_resistance(width, length) == pytest.approx(resistance, rel=1e-12)


def test_committed_passives_are_the_rounded_units():
    sizing = read_toml(DESIGN)["sizing"]
    capacitor = read_toml(ROOT / "designs" / "mim_opamp_miller.toml")
    resistor = read_toml(ROOT / "designs" / "res_opamp_null.toml")
    side = unit_side(sizing["capacitance_wanted_pf"] * 1e-12, capacitor["columns"] * capacitor["rows"])
    length = unit_length(sizing["resistance_wanted_kohm"] * 1e3, resistor["unit_w"], resistor["units"])
    assert round(side, 2) == capacitor["unit"]
    assert round(length, 2) == resistor["unit_l"]


@pytest.mark.parametrize("function, arguments", [
    (miller_capacitance, (8e-6, 1.3e6)),
    (nulling_resistance, (52e-6, 1e-12, 2e-12)),
    (unit_side, (1e-12, 4)),
    (unit_length, (56e3, 0.69, 4)),
])
@pytest.mark.parametrize("bad", [0, -1.0, math.nan, math.inf, True, "1"])
def test_sizing_refuses_nonsense(function, arguments, bad):
    for k in range(len(arguments)):
        given = list(arguments)
        given[k] = bad
        with pytest.raises(ValueError):
            function(*given)


def test_resistance_below_the_heads_is_refused():
    # each 0.69 um head is 188.2 / 2.044 = 92 ohm, so four units need more than 736 ohm
    with pytest.raises(ValueError, match="below the heads"):
        unit_length(700.0, 0.69, 4)


def test_dc_gain_of_two_stages():
    # 10 uS / 10 nS and 50 uS / 0.5 uS: 1000 x 100, 100 dB
    point = {"gm1": 10e-6, "gds1": 6e-9, "gds3": 4e-9, "gm6": 50e-6, "gds6": 0.3e-6, "gds7": 0.2e-6}
    assert dc_gain(point) == pytest.approx(100.0)


# a pole at the bandwidth from gm6 / C_L, every other pole and zero three decades or more away
OUTPUT_POLE = {"bandwidth": 1e6, "gm6": 2 * math.pi * 1e-6, "cc": 1e-15, "load": 1e-12, "c1": 1e-21,
               "gm3": 1.0, "cm": 1e-15}


def test_phase_margin_of_one_pole_at_the_bandwidth():
    # R_z of 2 / gm6 puts the zero at gm6 / C_c, a thousand times the bandwidth, which adds atan(1e-3)
    margin = phase_margin(rz=2 / OUTPUT_POLE["gm6"], **OUTPUT_POLE)
    assert margin == pytest.approx(45 + math.degrees(math.atan(1e-3)), abs=1e-3)


def test_phase_margin_with_the_zero_at_infinity():
    assert phase_margin(rz=1 / OUTPUT_POLE["gm6"], **OUTPUT_POLE) == pytest.approx(45, abs=1e-3)


# layout

GDS = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def placed():
    assert (GDS / "opamp.gds").is_file(), "build the layout first (make layouts)"
    opamp = load(DESIGN)
    return opamp, {inst.name: inst for inst in opamp.instances(GDS)}


def test_layout_places_every_cell_on_the_netlist_nets(netlist, placed):
    _, instances = placed
    for key in ("pair", "load", "bias_n", "bias_p", "capacitor", "resistor"):
        assert instances[f"x{key}"].nets == connections(netlist, key), key
    assert instances["xm6"].nets == {"D": "OUT", "G": "X", "S": "VSS", "VSS": "VSS"}


def test_second_stage_ring_holds_the_netlist_fingers(placed):
    opamp, instances = placed
    ring = opamp.second_stage_ring()
    assert instances["xm6"].cell == ring.name == "opamp_m6"
    assert (ring.device.polarity, ring.device.w, ring.device.l, ring.device.fingers) == ("nmos", 10000, 1000, 2)
    assert ring.spec.net == "VSS"


def test_compensation_stands_beside_the_second_stage(placed):
    _, instances = placed
    boxes = {name: inst.box() for name, inst in instances.items()}
    row = sorted(("xm6", "xresistor", "xcapacitor"), key=lambda name: boxes[name].x0)
    assert row == ["xm6", "xresistor", "xcapacitor"]
    for left, right in zip(row, row[1:]):
        assert boxes[right].x0 - boxes[left].x1 == 2500
        assert boxes[right].y0 == boxes[left].y0


def test_pmos_cells_stand_above_the_nmos_bias_mirror(placed):
    _, instances = placed
    boxes = {name: inst.box() for name, inst in instances.items()}
    assert boxes["xbias_p"].y0 > max(box.y1 for name, box in boxes.items() if name != "xbias_p")
    assert boxes["xbias_n"].y1 < min(box.y0 for name, box in boxes.items() if name != "xbias_n")


def test_floorplan_refuses_a_cell_it_has_no_place_for(placed):
    from petrel.floorplan import FloorplanError
    from petrel.opamp import place
    opamp, instances = placed
    extra = dict((name[1:], inst) for name, inst in instances.items())
    extra["spare"] = extra["load"]
    with pytest.raises(FloorplanError, match="no place for spare"):
        place(extra)


def test_every_net_has_a_labelled_track(placed):
    opamp, _ = placed
    drawing = opamp.drawing(GDS)
    labels = {label.text: label for label in drawing.labels}
    assert sorted(labels) == sorted(opamp.ports() + ["X", "DA", "TAIL", "PB", "Z"])
    assert all(label.layer == "metal3" for label in labels.values())
    assert sorted(label.port for label in labels.values() if label.port) == [1, 2, 3, 4, 5, 6]

import copy
import math
from pathlib import Path

import pytest

from petrel.kit import ParameterError
from petrel.loader import load, load_primitive
from petrel.mirror import Mirror
from petrel.opamp_folded import FoldedOpAmp
from petrel.opamp_folded_sizing import (MARGIN, OMEGA, PF, PM, PT, crossing, dc_gain, figures,
                                        fold_pole_needed, open_loop, tail_units)
from petrel.params import read_toml

from test_opamp import connections, split, subcircuits

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "opamp_folded.toml"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def netlist():
    opamp = load(DESIGN)
    text = opamp.netlist()
    return opamp, text, subcircuits(text)


# netlist of designs/opamp_folded.toml

def test_ports_are_the_miller_op_amps(netlist):
    _, _, found = netlist
    assert found["opamp_folded"][0] == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]


def test_inverting_input_folds_into_the_output_side(netlist):
    # INP's current leaves F1 for the mirror's node D1 and returns to OUT mirrored, so it adds to OUT's current
    pair = connections(netlist, "pair")
    sink = connections(netlist, "sink")
    assert (pair["GA"], pair["DA"]) == ("INN", "F2")
    assert (pair["GB"], pair["DB"]) == ("INP", "F1")
    assert (sink["MID1"], sink["OUT1"]) == ("F1", "D1")
    assert (sink["MID2"], sink["OUT2"]) == ("F2", "OUT")


def test_load_is_a_wide_swing_mirror(netlist):
    load_nets = connections(netlist, "load")
    assert load_nets == {"IN": "D1", "OUT1": "D1", "OUT2": "OUT", "CASC": "VCP", "VDD": "VDD"}


def test_cascode_gates_come_from_diodes_fed_by_ibias(netlist):
    _, _, found = netlist
    devices = [split(fields) for fields in found["opamp_folded"][1] if fields[-3] in (NFET, PFET)]
    diodes = {(nets[0], nets[1], nets[2], cell) for nets, cell, _ in devices}
    assert diodes == {("VCN", "VCN", "VSS", NFET), ("VCPM", "VCPM", "VDD", PFET), ("VCP", "VCP", "VCPM", PFET)}
    assert connections(netlist, "bias_n") == {"IN": "IBIAS", "OUT1": "PB", "VSS": "VSS"}
    assert connections(netlist, "bias_p")["OUT3"] == "VCN"
    assert connections(netlist, "sink")["OUT3"] == "VCP"


def test_every_net_has_two_ends(netlist):
    opamp, _, found = netlist
    count = {}
    for nets, cell, _ in map(split, found["opamp_folded"][1]):
        for net in nets:
            count[net] = count.get(net, 0) + 1
    lonely = [net for net, n in count.items() if n < 2 and net not in opamp.ports()]
    assert not lonely


def test_no_multiplier_on_an_own_subcircuit(netlist):
    _, text, _ = netlist
    assert not any(word.lower().startswith("m=") for line in text.splitlines() for word in line.split())


def test_tail_units_are_the_sizings(netlist):
    opamp, _, _ = netlist
    table = read_toml(DESIGN)
    assert opamp.parts["bias_p"].output_units[0] == table["sizing"]["tail_units"]


# the mirror's cascode sources as ports

def mirror_table(**changes):
    table = copy.deepcopy(read_toml(ROOT / "designs" / "mirror_folded_sink.toml"))
    table.update(changes)
    return table


def test_mid_ports_follow_the_outputs_of_the_cascoded_branches():
    mirror = Mirror.from_table(mirror_table(), "case")
    assert mirror.ports() == ["IN", "OUT1", "OUT2", "OUT3", "MID1", "MID2", "CASC", "VSS"]
    assert Mirror.from_table(mirror_table(mid_ports=False), "case").ports() == [
        "IN", "OUT1", "OUT2", "OUT3", "CASC", "VSS"]


@pytest.mark.parametrize("changes, says", [
    ({"mid_ports": "yes"}, "'mid_ports' must be true or false"),
    ({"mid_ports": 1}, "'mid_ports' must be true or false"),
    ({"cascoded": [False, False, False]}, "'mid_ports' needs a cascoded output"),
])
def test_bad_mid_ports_are_rejected(changes, says):
    with pytest.raises(ParameterError, match=says):
        Mirror.from_table(mirror_table(**changes), "case")


# parameter errors

def rejected(table, *words):
    with pytest.raises(ParameterError) as caught:
        FoldedOpAmp.from_table(table, "opamp_folded.toml", load_primitive)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("group, key", [("cells", "sink"), ("cells", "load"), ("diode_p", "l"), (None, "diode_n")])
def test_missing_key(group, key):
    table = copy.deepcopy(read_toml(DESIGN))
    del (table[group] if group else table)[key]
    rejected(table, f"missing key '{key}'")


@pytest.mark.parametrize("key, cell", [
    ("sink", "mirror_tvc_n"),          # a mirror with no cascodes, so no fold ports
    ("load", "mirror_folded_sink"),    # an NMOS mirror as the PMOS load
    ("pair", "mirror_folded_load"),    # a mirror as the pair
])
def test_wrong_cell_is_rejected(key, cell):
    table = copy.deepcopy(read_toml(DESIGN))
    table["cells"][key] = cell
    rejected(table, f"'{key}' = {cell} is not a")


def test_diode_below_the_kit_minimum_is_rejected():
    table = copy.deepcopy(read_toml(DESIGN))
    table["diode_n"]["w"] = 0.1
    rejected(table, "diode_n")


# sizing by hand

def test_single_pole_crossing_is_gm_over_two_pi_c():
    # poles a thousand times above leave g_m / (2 pi C) and 90 degrees
    gm, capacitance = 18e-6, 2.25e-12
    far = 2 * math.pi * 1e12
    ugb, margin = crossing(gm, 1e-9, capacitance, far, far, far)
    assert ugb == pytest.approx(gm / (2 * math.pi * capacitance), rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_fold_pole_takes_its_arctangent():
    # a fold's pole at g_m / C moves the crossing to x = f / (g_m / 2 pi C) with 1/x^2 = 1 + x^2,
    # x = sqrt(0.618) = 0.786, where it takes atan(0.786) = 38.2 degrees
    gm, capacitance = 18e-6, 2.25e-12
    ugb = gm / (2 * math.pi * capacitance)
    far = 2 * math.pi * 1e12
    found, margin = crossing(gm, 1e-9, capacitance, 2 * math.pi * ugb, far, far)
    assert found / ugb == pytest.approx(0.786, abs=1e-3)
    assert margin == pytest.approx(51.8, abs=0.1)


def test_open_loop_at_low_frequency_is_gm_over_gout():
    assert abs(open_loop(1e-3, 18e-6, 1e-9, 2e-12, 1e9, 1e9, 1e9)) == pytest.approx(18e3, rel=1e-4)


@pytest.mark.parametrize("margin", [55.0, 60.0, 70.0])
def test_fold_pole_needed_gives_the_margin(margin):
    bandwidth, pm, pt = 1.25e6, 2 * math.pi * 14e6, 2 * math.pi * 22e6
    pole = fold_pole_needed(bandwidth, pm, pt, margin)
    found = float(MARGIN.subs({OMEGA: 2 * math.pi * bandwidth, PM: pm, PT: pt, PF: pole}))
    assert found == pytest.approx(margin, abs=1e-6)


def test_more_margin_needs_a_higher_fold_pole():
    bandwidth, pm, pt = 1.25e6, 2 * math.pi * 14e6, 2 * math.pi * 22e6
    assert fold_pole_needed(bandwidth, pm, pt, 70) > fold_pole_needed(bandwidth, pm, pt, 60)


def test_no_fold_pole_where_the_other_poles_take_the_margin():
    # a tail pole at the crossing alone leaves 45 degrees
    assert fold_pole_needed(1e6, 2 * math.pi * 1e12, 2 * math.pi * 1e6, 60) == 0.0


def test_gain_by_hand():
    # 18 uS into 1/(1e-8 * 5e-7 / 5e-6 + 1e-8 * 1e-8 / 5e-6) = 1/(1.02e-9)
    point = {"gm1": 18e-6, "gds1": 1e-7, "gdss": 4e-7, "gmc": 5e-6, "gdsc": 1e-8,
             "gdslc": 1e-8, "gdsl": 1e-8, "gmlc": 5e-6}
    assert dc_gain(point) == pytest.approx(20 * math.log10(18e-6 / 1.02e-9))


def test_figures_of_the_committed_tt_point():
    table = read_toml(DESIGN)["sizing"]
    point = {"gm1": table["gm_pair_us"] * 1e-6, "gds1": 1e-7, "gdss": 5e-7, "gmc": table["gm_cascode_us"] * 1e-6,
             "gdsc": 2e-8, "gdslc": 9e-9, "gdsl": 1e-8, "gmlc": 5e-6, "gml": table["gm_load_us"] * 1e-6,
             "cf": table["fold_ff"] * 1e-15, "cm": table["mirror_ff"] * 1e-15, "cout": table["output_ff"] * 1e-15,
             "cin": table["input_ff"] * 1e-15,
             "ctail": 2 * table["gm_pair_us"] * 1e-6 / (2 * math.pi * table["tail_pole_mhz"][0] * 1e6)}
    _, ugb, margin, pf, pm, _ = figures(point)
    assert pf == pytest.approx(table["gm_cascode_us"] / table["fold_ff"] * 1e9)
    assert ugb == pytest.approx(table["ugb_mhz"][0] * 1e6, rel=0.05)
    assert margin > 60


def test_tail_units_scale_with_the_wanted_gm():
    point = {"gm1": 10e-6, "cout": 0.0, "cin": 0.0}
    units, wanted = tail_units(point, 10, bandwidth=1e6, load_capacitance=2e-12)
    assert wanted == pytest.approx(2 * math.pi * 1e6 * 2e-12)
    assert units == round(10 * wanted / 10e-6)


@pytest.mark.parametrize("arguments", [(0, 1e-9, 2e-12, 1e8, 1e8, 1e8), (18e-6, 1e-9, -2e-12, 1e8, 1e8, 1e8),
                                       (18e-6, 1e-9, 2e-12, float("nan"), 1e8, 1e8)])
def test_crossing_refuses_a_bad_figure(arguments):
    with pytest.raises(ValueError):
        crossing(*arguments)


# the Miller op-amp's benches with this cell in the op-amp's place, as make writes them

@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches" / "opamp").glob("*.sp")))
def test_bench_differs_from_the_miller_op_amps_only_in_the_cell(deck):
    built = ROOT / "build" / "benches" / "opamp_folded" / deck
    assert built.is_file(), "make layouts writes the folded cascode's benches"
    original = (ROOT / "benches" / "opamp" / deck).read_text().splitlines()
    lines = built.read_text().splitlines()
    assert lines[1].startswith(f"* written by make from benches/opamp/{deck}")
    del lines[1]
    changed = [(a, b) for a, b in zip(original, lines) if a != b]
    assert len(lines) == len(original) and len(changed) == 1
    before, after = changed[0]
    assert before.startswith("xopamp ") and before.endswith(" opamp") and after == before + "_folded"

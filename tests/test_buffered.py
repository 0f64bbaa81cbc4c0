import copy
from pathlib import Path

import pytest

from petrel.buffered import PORTS, BufferedConverter
from petrel.kit import ParameterError
from petrel.loader import load
from petrel.params import read_toml
from test_opamp import split, subcircuits

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "tvc_buffered.toml"
GDS = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def netlist():
    block = load(DESIGN)
    text = block.netlist()
    return block, text, subcircuits(text)


def instances(netlist):
    """{cell: {port: net}} of the top's instances."""
    _, _, found = netlist
    result = {}
    for fields in found["tvc_buffered"][1]:
        nets, cell, parameters = split(fields)
        assert not parameters
        result[cell] = dict(zip(found[cell][0], nets))
    return result


# netlist of designs/tvc_buffered.toml

def test_ports_in_order(netlist):
    _, _, found = netlist
    assert found["tvc_buffered"][0] == [name for name, _ in PORTS]


def test_buffer_follows_vsen_in_unity_gain(netlist):
    buffer = instances(netlist)["opamp"]
    assert buffer["INP"] == "VSEN"
    assert buffer["INN"] == buffer["OUT"] == "VBUF"


def test_converter_biases_the_buffer_on_separate_supplies(netlist):
    placed = instances(netlist)
    converter, buffer = placed["tvc"], placed["opamp"]
    assert converter["IBIAS"] == buffer["IBIAS"] == "IBIAS"
    assert (converter["VDD"], buffer["VDD"]) == ("VDD", "VDDA")
    assert converter["VSS"] == buffer["VSS"] == "VSS"


def test_both_cells_and_their_primitives_are_defined_once(netlist):
    _, _, found = netlist
    for cell in ("tvc", "opamp", "tvc_r", "pair_opamp_p", "mim_ramp"):
        assert cell in found


# parameter errors

def design_table():
    return copy.deepcopy(read_toml(DESIGN))


def rejected(table, *words):
    with pytest.raises(ParameterError) as caught:
        BufferedConverter.from_table(table, "tvc_buffered.toml", load)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("group, key", [(None, "buffer"), (None, "converter"), ("buffer", "nets"),
                                        ("converter", "cell")])
def test_missing_key(group, key):
    table = design_table()
    del (table[group] if group else table)[key]
    rejected(table, f"missing key '{key}'")


@pytest.mark.parametrize("key, cell, says", [("buffer", "tvc", "tvc is not an op-amp"),
                                             ("converter", "opamp", "opamp is not a converter")])
def test_cell_of_the_wrong_kind(key, cell, says):
    table = design_table()
    table[key]["cell"] = cell
    table[key]["nets"] = design_table()["converter" if key == "buffer" else "buffer"]["nets"]
    rejected(table, says)


def test_every_port_of_a_cell_takes_a_net():
    table = design_table()
    del table["buffer"]["nets"]["IBIAS"]
    rejected(table, "'nets' must give a net to each of opamp's ports")


def test_net_names_are_identifiers():
    table = design_table()
    table["buffer"]["nets"]["OUT"] = "V BUF"
    rejected(table, "port OUT must take a net name")


def test_port_that_reaches_no_cell():
    table = design_table()
    table["buffer"]["nets"]["OUT"] = table["buffer"]["nets"]["INN"] = "FEEDBACK"
    rejected(table, "port VBUF reaches no cell")


def test_inner_net_with_one_end():
    table = design_table()
    table["buffer"]["nets"]["IBIAS"] = "BIAS_IN"
    rejected(table, "inner net BIAS_IN reaches only one port")


# layout

@pytest.fixture(scope="module")
def placed():
    assert (GDS / "tvc_buffered.gds").is_file(), "build the layout first (make layouts)"
    block = load(DESIGN)
    return {inst.cell: inst for inst in block.instances(GDS)}


def test_layout_places_each_cell_on_the_netlist_nets(netlist, placed):
    for cell, nets in instances(netlist).items():
        assert placed[cell].nets == nets, cell


def test_buffer_stands_above_the_converter_across_the_channel(placed):
    converter, buffer = placed["tvc"].box(), placed["opamp"].box()
    assert buffer.y0 - converter.y1 == 16000
    assert converter.x0 <= buffer.x0 and buffer.x1 <= converter.x1

import shutil
import subprocess
from pathlib import Path

import pytest

from petrel import buffered, opamp
from petrel.measures import MeasureError, read_log, value
from petrel.tvc import PORTS
from petrel.views import (agrees, bench_figure, included, instance_nets, netlist, netlist_ports, pin_differences,
                          simulate, symbol_pins)

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
CASES = Path(__file__).resolve().parent / "cases" / "symbol"
SUBCIRCUIT = ROOT / "build" / "spice" / "tvc.spice"
OPAMP_SUBCIRCUIT = ROOT / "build" / "spice" / "opamp.spice"
BUFFERED_SUBCIRCUIT = ROOT / "build" / "spice" / "tvc_buffered.spice"
RUN = ROOT / "build" / "views"


# symbol pins

def test_symbol_pins_are_the_ports():
    assert pin_differences(symbol_pins(VIEWS / "tvc.sym"), PORTS) == []


def test_netlist_ports_are_the_ports():
    assert SUBCIRCUIT.is_file(), "build the netlist first (make layouts)"
    assert netlist_ports(SUBCIRCUIT, "tvc") == list(PORTS)


@pytest.mark.parametrize("case, says", [
    ("swapped.sym", ["pin 5 is IBIAS, port 5 is RST", "pin 6 is RST, port 6 is IBIAS"]),
    ("direction.sym", ["pin VSEN is inout, port VSEN is output"]),
    ("missing.sym", ["port IBIAS has no pin"]),
    ("extra.sym", ["pin VREF is no port"]),
    ("numbers.sym", ["pin VSEN has pinnumber 4 in place 3", "pin VRAMP has pinnumber 3 in place 4"]),
])
def test_wrong_symbol_differs(case, says):
    assert pin_differences(symbol_pins(CASES / case), PORTS) == says


@pytest.mark.parametrize("case, says", [("garbled.sym", "pin box not understood"), ("absent.sym", "cannot read")])
def test_unreadable_symbol_fails(case, says):
    with pytest.raises(MeasureError, match=says):
        symbol_pins(CASES / case)


@pytest.mark.parametrize("case, says", [("no_pininfo.spice", "not followed by a \\*.PININFO"),
                                        ("bad_pininfo.spice", "'RST:X' not understood")])
def test_netlist_without_directions_fails(case, says):
    with pytest.raises(MeasureError, match=says):
        netlist_ports(CASES / case, "tvc")


# op-amp symbol pins

def test_opamp_symbol_pins_are_the_ports():
    assert pin_differences(symbol_pins(VIEWS / "opamp.sym"), opamp.PORTS) == []


def test_opamp_netlist_ports_are_the_ports():
    assert OPAMP_SUBCIRCUIT.is_file(), "build the netlist first (make layouts)"
    assert netlist_ports(OPAMP_SUBCIRCUIT, "opamp") == list(opamp.PORTS)


@pytest.mark.parametrize("case, says", [
    ("opamp_inputs_swapped.sym", ["pin 3 is INN, port 3 is INP", "pin 4 is INP, port 4 is INN"]),
    ("opamp_ibias_out.sym", ["pin IBIAS is output, port IBIAS is input"]),
    ("opamp_no_out.sym", ["pin 5 is IBIAS, port 5 is OUT", "pin IBIAS has pinnumber 6 in place 5",
                          "port IBIAS has no pin"]),
])
def test_wrong_opamp_symbol_differs(case, says):
    assert pin_differences(symbol_pins(CASES / case), opamp.PORTS) == says


def test_converter_symbol_is_no_opamp():
    assert pin_differences(symbol_pins(VIEWS / "tvc.sym"), opamp.PORTS) == [
        "pin 3 is VSEN, port 3 is INP", "pin 4 is VRAMP, port 4 is INN", "pin 5 is RST, port 5 is OUT",
        "pin IBIAS is output, port IBIAS is input"]


def test_opamp_netlist_with_a_port_short_of_pininfo_fails():
    with pytest.raises(MeasureError, match="PININFO names .* are not the ports"):
        netlist_ports(CASES / "opamp_short_pininfo.spice", "opamp")


# buffered converter symbol pins

def test_buffered_symbol_pins_are_the_ports():
    assert pin_differences(symbol_pins(VIEWS / "tvc_buffered.sym"), buffered.PORTS) == []


def test_buffered_netlist_ports_are_the_ports():
    assert BUFFERED_SUBCIRCUIT.is_file(), "build the netlist first (python3 -m petrel.build designs/tvc_buffered.toml)"
    assert netlist_ports(BUFFERED_SUBCIRCUIT, "tvc_buffered") == list(buffered.PORTS)


@pytest.mark.parametrize("case, says", [
    ("tvc_buffered_supplies_swapped.sym", ["pin 1 is VDDA, port 1 is VDD", "pin 2 is VDD, port 2 is VDDA"]),
    ("tvc_buffered_no_vsen.sym", ["port VSEN has no pin"]),
])
def test_wrong_buffered_symbol_differs(case, says):
    assert pin_differences(symbol_pins(CASES / case), buffered.PORTS) == says


# testbench

@pytest.fixture(scope="module")
def testbench():
    assert SUBCIRCUIT.is_file(), "build the netlist first (make layouts)"
    return netlist(VIEWS / "tvc_tb.sch", VIEWS / "xschemrc", RUN)


def test_testbench_places_the_converter_as_the_benches_do(testbench):
    # xtvc vdd 0 vsen vramp vdd ibias tvc, with RST held at VDD
    assert instance_nets(testbench, "tvc") == ["vdd", "GND", "vsen", "vramp", "vdd", "ibias"]
    assert included(testbench, "tvc") == SUBCIRCUIT.resolve()


def test_testbench_holds_to_the_tempco_bench(testbench):
    vsen_mv = simulate(testbench, "vsen_mv")
    done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", "tempco", "--corner", "tt", "--samples", "0",
                           "--schematic"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # the bench applies R's declared drift at 27 C, which plain ngspice leaves out, so it reads about 0.3 mV higher
    bench_mv = bench_figure(done.stdout, "tempco", "tt", "vsen_mv")
    assert agrees("vsen_mv", vsen_mv, bench_mv), f"testbench {vsen_mv:.4f} mV, tempco bench {bench_mv:.4f} mV"


def test_missing_xschem_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="xschem is not on PATH"):
        netlist(VIEWS / "tvc_tb.sch", VIEWS / "xschemrc", tmp_path)


def test_symbol_off_the_library_path_fails(tmp_path):
    # xschem netlists the converter as a comment when it cannot find tvc.sym, and exits 10
    with pytest.raises(MeasureError, match="xschem exited 10"):
        netlist(VIEWS / "tvc_tb.sch", CASES / "no_views.xschemrc", tmp_path)


@pytest.mark.parametrize("name", ["vsen_mv", "follower_error_mv"])
def test_run_without_the_figure_fails(name, tmp_path):
    shutil.copy(CASES / "no_figure.spice", tmp_path)
    with pytest.raises(MeasureError, match=f"has no {name}"):
        simulate(tmp_path / "no_figure.spice", name)


def test_run_without_a_model_fails(tmp_path):
    shutil.copy(CASES / "no_model.spice", tmp_path)
    with pytest.raises(MeasureError, match="ngspice exited"):
        simulate(tmp_path / "no_model.spice", "vsen_mv")


def test_figure_is_read_from_signoff_output():
    assert bench_figure((CASES / "sim_printed.txt").read_text(), "tempco", "tt", "vsen_mv") == 500.6


@pytest.mark.parametrize("corner, name, says", [("tt", "vsen_mv", "printed vsen_mv='failed'"),
                                                ("tt", "idd_ua", "printed no idd_ua"),
                                                ("ss", "vsen_mv", "no figures of tempco at ss")])
def test_garbled_signoff_output_fails(corner, name, says):
    with pytest.raises(MeasureError, match=says):
        bench_figure((CASES / "sim_garbled.txt").read_text(), "tempco", corner, name)


# op-amp testbench

@pytest.fixture(scope="module")
def opamp_testbench():
    assert SUBCIRCUIT.is_file() and OPAMP_SUBCIRCUIT.is_file(), "build the netlists first (make layouts)"
    return netlist(VIEWS / "opamp_tb.sch", VIEWS / "xschemrc", RUN / "opamp")


def test_opamp_testbench_places_the_follower_as_the_supply_bench_does(opamp_testbench):
    # xopamp vdda 0 inp out out ibias_in opamp, biased by xtvc vdd 0 vsen vramp vdd ibias tvc
    assert instance_nets(opamp_testbench, "opamp") == ["vdd", "GND", "inp", "out", "out", "ibias"]
    assert instance_nets(opamp_testbench, "tvc") == ["vdd", "GND", "vsen", "vramp", "vdd", "ibias"]
    assert included(opamp_testbench, "opamp") == OPAMP_SUBCIRCUIT.resolve()
    assert included(opamp_testbench, "tvc") == SUBCIRCUIT.resolve()


def test_opamp_testbench_loads_and_drives_the_follower(opamp_testbench):
    lines = [line.split() for line in opamp_testbench.read_text().splitlines()]
    assert ["Cload", "out", "GND", "2p", "m=1"] in lines
    assert ["Vin", "inp", "GND", "0.5"] in lines
    assert ["Vsupply", "vdd", "GND", "3.3"] in lines
    assert not [words for words in lines if words[:1] and words[0][:1] in "iI"]


def test_opamp_testbench_holds_to_the_supply_bench(opamp_testbench):
    error_mv = simulate(opamp_testbench, "follower_error_mv")
    done = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "supply", "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    bench_mv = bench_figure(done.stdout, "supply", "tt", "follower_error_mv")
    assert agrees("follower_error_mv", error_mv, bench_mv), \
        f"testbench {error_mv:.5f} mV, supply bench {bench_mv:.5f} mV"


def test_follower_error_is_read_from_signoff_output():
    assert bench_figure((CASES / "sim_supply_printed.txt").read_text(), "supply", "tt",
                        "follower_error_mv") == -0.14251


def test_garbled_follower_error_fails():
    with pytest.raises(MeasureError, match="printed follower_error_mv='-0.14.251'"):
        bench_figure((CASES / "sim_supply_garbled.txt").read_text(), "supply", "tt", "follower_error_mv")


# buffered converter testbench

# signoff prints five significant digits, so each limit covers half the last one and the runs' reltol of 1e-5
SUPPLY_LIMITS = {"idd_ua": 1e-4, "idda_ua": 1e-4, "vbuf_mv": 0.01}


@pytest.fixture(scope="module")
def buffered_testbench():
    assert BUFFERED_SUBCIRCUIT.is_file(), "build the netlist first (python3 -m petrel.build designs/tvc_buffered.toml)"
    return netlist(VIEWS / "tvc_buffered_tb.sch", VIEWS / "xschemrc", RUN / "tvc_buffered")


def test_buffered_testbench_places_the_block_as_the_supply_bench_does(buffered_testbench):
    # xblock vdd vdda 0 vbuf vramp vdd vsen tvc_buffered, with RST held at VDD
    assert instance_nets(buffered_testbench, "tvc_buffered") == ["vdd", "vdda", "GND", "vbuf", "vramp", "vdd",
                                                                 "vsen"]
    assert included(buffered_testbench, "tvc_buffered") == BUFFERED_SUBCIRCUIT.resolve()


def test_buffered_testbench_supplies_and_loads_the_block(buffered_testbench):
    lines = [line.split() for line in buffered_testbench.read_text().splitlines()]
    assert ["Vsupply", "vdd", "GND", "3.3"] in lines
    assert ["Vdda", "vdda", "GND", "3.3"] in lines
    assert ["Cload", "vbuf", "GND", "2p", "m=1"] in lines


def test_buffered_testbench_holds_to_the_supply_bench(buffered_testbench):
    simulate(buffered_testbench, "vbuf_mv")
    printed = read_log(buffered_testbench.parent)
    done = subprocess.run(["signoff", "sim", "signoff/tvc_buffered.toml", "supply", "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    apart = []
    for name, limit in SUPPLY_LIMITS.items():
        testbench, bench = value(printed, name), bench_figure(done.stdout, "supply", "tt", name)
        if not abs(testbench - bench) <= limit:
            apart.append(f"{name}: testbench {testbench:.5g}, supply bench {bench:.5g}")
    assert not apart, "; ".join(apart)


@pytest.mark.parametrize("name, figure", [("idd_ua", 0.3835), ("idda_ua", 3.2946), ("vbuf_mv", 500.44)])
def test_buffered_supply_figure_is_read_from_signoff_output(name, figure):
    assert bench_figure((CASES / "sim_buffered_supply_printed.txt").read_text(), "supply", "tt", name) == figure


# agreement, just inside and just past each limit, the testbench above and below

@pytest.mark.parametrize("name, testbench_mv, bench_mv, expected", [
    ("vsen_mv", 500.99, 500.0, True), ("vsen_mv", 501.01, 500.0, False),
    ("vsen_mv", 500.0, 500.99, True), ("vsen_mv", 500.0, 501.01, False),
    ("vsen_mv", float("nan"), 500.0, False),
    ("follower_error_mv", -0.1326, -0.1425, True), ("follower_error_mv", -0.1324, -0.1425, False),
    ("follower_error_mv", -0.1425, -0.1326, True), ("follower_error_mv", -0.1425, -0.1324, False),
    ("follower_error_mv", -0.1425, float("nan"), False),
])
def test_agreement_limit(name, testbench_mv, bench_mv, expected):
    assert agrees(name, testbench_mv, bench_mv) is expected


def test_figure_without_a_limit_fails():
    with pytest.raises(MeasureError, match="no limit for the testbench figure idd_ua"):
        agrees("idd_ua", 3.5, 3.5)

import shutil
import subprocess
from pathlib import Path

import pytest

from petrel.measures import MeasureError
from petrel.tvc import PORTS
from petrel.views import (agrees, bench_figure, included, instance_nets, netlist, netlist_ports, pin_differences,
                          simulate, symbol_pins)

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
CASES = Path(__file__).resolve().parent / "cases" / "symbol"
SUBCIRCUIT = ROOT / "build" / "spice" / "tvc.spice"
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
    vsen_mv = simulate(testbench)
    done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", "tempco", "--corner", "tt", "--samples", "0",
                           "--schematic"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # the bench applies R's declared drift at 27 C, which plain ngspice leaves out, so it reads about 0.3 mV higher
    bench_mv = bench_figure(done.stdout, "tempco", "tt", "vsen_mv")
    assert agrees(vsen_mv, bench_mv), f"testbench {vsen_mv:.4f} mV, tempco bench {bench_mv:.4f} mV"


def test_missing_xschem_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="xschem is not on PATH"):
        netlist(VIEWS / "tvc_tb.sch", VIEWS / "xschemrc", tmp_path)


def test_symbol_off_the_library_path_fails(tmp_path):
    # xschem netlists the converter as a comment when it cannot find tvc.sym, and exits 10
    with pytest.raises(MeasureError, match="xschem exited 10"):
        netlist(VIEWS / "tvc_tb.sch", CASES / "no_views.xschemrc", tmp_path)


@pytest.mark.parametrize("case, says", [("no_figure.spice", "has no vsen_mv"), ("no_model.spice", "ngspice exited")])
def test_run_without_a_figure_fails(case, says, tmp_path):
    shutil.copy(CASES / case, tmp_path)
    with pytest.raises(MeasureError, match=says):
        simulate(tmp_path / case)


def test_figure_is_read_from_signoff_output():
    assert bench_figure((CASES / "sim_printed.txt").read_text(), "tempco", "tt", "vsen_mv") == 500.6


@pytest.mark.parametrize("corner, name, says", [("tt", "vsen_mv", "printed vsen_mv='failed'"),
                                                ("tt", "idd_ua", "printed no idd_ua"),
                                                ("ss", "vsen_mv", "no figures of tempco at ss")])
def test_garbled_signoff_output_fails(corner, name, says):
    with pytest.raises(MeasureError, match=says):
        bench_figure((CASES / "sim_garbled.txt").read_text(), "tempco", corner, name)


# just inside and just past 1 mV, the testbench above and below
@pytest.mark.parametrize("testbench_mv, bench_mv, expected", [
    (500.99, 500.0, True), (501.01, 500.0, False), (500.0, 500.99, True), (500.0, 501.01, False),
    (float("nan"), 500.0, False),
])
def test_agreement_limit(testbench_mv, bench_mv, expected):
    assert agrees(testbench_mv, bench_mv) is expected

import importlib.util
import os
import re
from pathlib import Path

import pytest

from petrel.drift import LOAD, PARAMETER, factor, parametrised, run_deck
from petrel.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODELS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
LINE = "Xunit_1 A N1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=20.31"


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "tvc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lengths(text, drift):
    """Body lengths of a parametrised netlist, evaluated at one value of the parameter."""
    found = re.findall(rf"l=\{{([0-9.]+)\+([0-9.]+)\*{PARAMETER}\}}", text)
    return [float(loss) + float(body) * drift for loss, body in found]


def test_no_drift_at_25_c():
    assert factor(25) == 1


# at 0 C: 1 + 2.47e-3 x 25 + 2.7e-6 x 625; at 100 C: 1 - 2.47e-3 x 75 + 2.7e-6 x 5625
@pytest.mark.parametrize("temperature, expected", [(0, 1.0634375), (100, 0.8299375)])
def test_body_follows_the_declared_coefficient(temperature, expected):
    assert factor(temperature) == pytest.approx(expected, rel=1e-9)
    text = parametrised(LINE)
    assert text.startswith(f".param {PARAMETER}=1\n")
    assert lengths(text, factor(temperature)) == pytest.approx([0.0592 + (20.31 - 0.0592) * expected], rel=1e-6)


@pytest.mark.parametrize("line, length, rest", [
    ("XR3 VDD VR VSS sky130_fd_pr__res_xhigh_po_0p35 l=20.31u mult=1", 20.31, " mult=1"),
    ("xr1 a b sub sky130_fd_pr__res_xhigh_po_0p69 mult=1 l=7.5", 7.5, ""),
])
def test_extracted_forms_are_parametrised(line, length, rest):
    text = parametrised(line)
    assert lengths(text, 1) == pytest.approx([length], rel=1e-6)
    assert text.endswith(f"*{PARAMETER}}}{rest}")


@pytest.mark.parametrize("netlist, says", [
    ("M0 d g s b nfet w=1 l=1", "no res_xhigh_po unit"),
    (LINE.replace("l=20.31", "l=20.31mm"), "is not a length in um"),
    (LINE.replace("l=20.31", "l=abc"), "is not a length in um"),
    (LINE.replace("l=20.31", "l=0.05"), "not longer than"),
    (LINE + "\nXunit_2 N1 B SUB sky130_fd_pr__res_xhigh_po_0p35\n+ l=20.31", "2 res_xhigh_po instances, but 1"),
    (f".param {PARAMETER}=2\n{LINE}", "already sets"),
])
def test_netlist_that_cannot_drift_fails(netlist, says):
    with pytest.raises(MeasureError, match=says):
        parametrised(netlist)


@pytest.mark.parametrize("length, passes", [("0.0593", True), ("0.0592", False)])
def test_length_just_past_the_kit_loss(length, passes):
    line = LINE.replace("l=20.31", f"l={length}")
    if passes:
        assert lengths(parametrised(line), 1) == pytest.approx([0.0593], abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="not longer than"):
            parametrised(line)


def test_comment_is_left_alone():
    text = parametrised("* sky130_fd_pr__res_xhigh_po_0p35 l=1\n" + LINE)
    assert "* sky130_fd_pr__res_xhigh_po_0p35 l=1\n" in text and len(lengths(text, 1)) == 1


# the benches' decks step the parameter up before each temperature, in order

ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_CELL": "tvc"}


@pytest.mark.parametrize("name, runs", [("tempco", "op"), ("crossing", "tran")])
def test_deck_sets_drift_and_temperature_before_each_run(name, runs):
    text = bench(name).deck(ENVIRONMENT, "netlist_drift.spice")
    body = text.split(".control")[1].splitlines()
    drifted = [i for i, line in enumerate(body) if line.startswith("alterparam")]
    assert len(drifted) == {"tempco": 13, "crossing": 11}[name]
    # the tempco bench's last two are the one-point trim's 27 C and the corner's own temperature
    temperatures = [0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 27, 27]
    for index, temperature in zip(drifted, temperatures):
        assert body[index] == f"alterparam {PARAMETER} = {factor(temperature):.9g}"
        assert body[index + 1:index + 3] == ["reset", f"option temp={temperature}"]
        assert body[index + 3].startswith(runs)


def test_tempco_deck_runs_flat_r_first():
    body = bench("tempco").deck(ENVIRONMENT, "netlist_drift.spice").split(".control")[1]
    assert body.index("flat_100") < body.index("alterparam")


def test_bench_fails_without_its_netlist(tmp_path, capsys, monkeypatch):
    for key, text in ENVIRONMENT.items():
        monkeypatch.setenv(key, text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert bench("tempco").main() == 1 and "tempco: FAIL" in capsys.readouterr().out


# a second simulation: the stepped parameter against lengths written out as numbers

DRIFT_DECK = """drift against written lengths
.lib {models} {corner}
.option seed=3 reltol=1e-5
.include {netlist}
Vsupply vdd 0 3.3
xtvc vdd 0 vsen vramp vdd ibias tvc
{load}.nodeset v(xtvc.pg)=2.4 v(xtvc.ng)=0.65
.control
set num_threads=1
{body}
.endc
.end
"""


def vsen(folder, corner, netlist, body):
    printed = run_deck(folder, f"drift_{corner}", DRIFT_DECK.format(
        models=MODELS, corner=corner, netlist=netlist, load=LOAD, body="\n".join(body)))
    return {name: float(values[0]) for name, values in printed.items()}


def test_stepped_drift_equals_written_lengths(tmp_path):
    netlist = (ROOT / "build" / "spice" / "tvc.spice").read_text()
    (tmp_path / "stepped.spice").write_text(parametrised(netlist))
    body = []
    for temperature in (0, 100):
        body += [f"alterparam {PARAMETER} = {factor(temperature):.9g}", "reset", f"option temp={temperature}", "op",
                 f"let stepped_{temperature} = 1000 * v(vsen)", f"print stepped_{temperature}"]
    stepped = vsen(tmp_path, "tt", "stepped.spice", body)

    for temperature in (0, 100):
        drift = factor(temperature)
        written = re.sub(r"l=\{([0-9.]+)\+([0-9.]+)\*rdrift\}",
                         lambda match: f"l={float(match[1]) + float(match[2]) * drift:.9g}",
                         parametrised(netlist).split("\n", 1)[1])
        (tmp_path / f"written_{temperature}.spice").write_text(written)
        alone = vsen(tmp_path, "tt", f"written_{temperature}.spice",
                     [f"option temp={temperature}", "op", "let alone = 1000 * v(vsen)", "print alone"])
        assert stepped[f"stepped_{temperature}"] == pytest.approx(alone["alone"], abs=0.005)

    # about 1.94 mV/C with the coefficient against 2.10 with R flat
    assert (stepped["stepped_0"] - stepped["stepped_100"]) / 100 == pytest.approx(1.94, abs=0.02)


def test_sample_keeps_its_mismatch_across_reset(tmp_path):
    netlist = (ROOT / "build" / "spice" / "tvc.spice").read_text()
    (tmp_path / "stepped.spice").write_text(parametrised(netlist))
    body = ["op", "let before = 1000 * v(vsen)", "print before",
            f"alterparam {PARAMETER} = 0.9", "reset", "op", "let away = 1000 * v(vsen)", "print away",
            f"alterparam {PARAMETER} = 1", "reset", "op", "let after = 1000 * v(vsen)", "print after"]
    typical = vsen(tmp_path, "tt", "stepped.spice", ["op", "let typical = 1000 * v(vsen)", "print typical"])
    sample = vsen(tmp_path, "tt_mm", "stepped.spice", body)
    assert sample["after"] == pytest.approx(sample["before"], abs=1e-4)
    assert abs(sample["away"] - sample["before"]) > 1
    assert abs(sample["before"] - typical["typical"]) > 0.1

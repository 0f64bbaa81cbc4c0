import importlib.util
from pathlib import Path

import pytest

from petrel.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossing", ROOT / "benches" / "tvc" / "crossing.py")
crossing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossing)

LINE = "X0 a b SUB sky130_fd_pr__res_xhigh_po_0p35 l=20.31"


def length(text):
    return float(text.split("l=")[1])


def test_no_drift_at_25_c():
    assert length(crossing.scaled(LINE, 25)) == pytest.approx(20.31)


@pytest.mark.parametrize("temperature", [0, 100])
def test_body_follows_the_declared_coefficient(temperature):
    # at 0 C: 1 + 2.47e-3 x 25 + 2.7e-6 x 625 = 1.0634375; at 100 C: 1 - 2.47e-3 x 75 + 2.7e-6 x 5625 = 0.8299375
    factor = {0: 1.0634375, 100: 0.8299375}[temperature]
    assert length(crossing.scaled(LINE, temperature)) == pytest.approx(0.0592 + (20.31 - 0.0592) * factor, rel=1e-5)


def test_netlist_without_resistor_fails():
    with pytest.raises(MeasureError):
        crossing.scaled("M0 d g s b nfet w=1 l=1", 0)

import math
from pathlib import Path

import pytest

from petrel.loader import load
from petrel.sizing import SLOPE, capacitance_for, ramp_share, resistance_for

ROOT = Path(__file__).resolve().parent.parent


def test_resistance_from_equation_1():
    # kT/q = 25.865 mV at 27 C; 25.865 mV x 1.9468 x ln 8 (2.0794) / 70 nA = 1.4958 MOhm
    assert resistance_for(70e-9, 1.9468, 8, 27.0) == pytest.approx(1.4958e6, rel=1e-3)


def test_capacitance_for_the_ramp_slope():
    # 17.5 nA / 1.7 mV/us = 10.294 pF
    assert capacitance_for(17.5e-9, 1.7e3) == pytest.approx(10.294e-12, rel=1e-3)


def test_ramp_takes_a_quarter_of_the_core_current():
    share = ramp_share(load(ROOT / "designs" / "mirror_tvc_out.toml"))
    assert share == 0.25
    assert capacitance_for(70e-9 * share, SLOPE) == pytest.approx(10.294e-12, rel=1e-3)


@pytest.mark.parametrize("units", [[4, 1], [4, 1, 4, 1]])
def test_ramp_share_refuses_other_outputs(units):
    outputs = load(ROOT / "designs" / "mirror_tvc_out.toml")
    outputs.output_units = units
    with pytest.raises(ValueError, match="must have three outputs"):
        ramp_share(outputs)


@pytest.mark.parametrize("current, m, ratio", [
    (0.0, 1.9468, 8),
    (-70e-9, 1.9468, 8),
    (math.nan, 1.9468, 8),
    (70e-9, -1.9468, 8),
    (70e-9, 1.9468, 1),      # ln K = 0
])
def test_resistance_refuses_nonsense(current, m, ratio):
    with pytest.raises(ValueError):
        resistance_for(current, m, ratio, 27.0)


@pytest.mark.parametrize("current, slope", [
    (17.5e-9, 0.0),
    (17.5e-9, -1.7e3),
    (0.0, 1.7e3),
    (-17.5e-9, 1.7e3),
    (17.5e-9, math.inf),
])
def test_capacitance_refuses_nonsense(current, slope):
    with pytest.raises(ValueError):
        capacitance_for(current, slope)

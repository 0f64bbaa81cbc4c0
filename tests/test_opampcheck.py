import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from petrel.opampcheck import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "opampcheck"
DESIGN = CASES / "opamp.toml"
MODELS = CASES / "models_global.spice"
CHARGE = 1.602176634e-19


def run(capsys, case, design=DESIGN, models=MODELS):
    status = main([str(CASES / case), str(design), str(models)])
    return status, capsys.readouterr().out


def failures(out):
    return [line for line in out.splitlines() if line.startswith("opampcheck: FAIL")]


def noise_by_hand(gm, current):
    # 2qI from each of the two pair and two load devices, referred to the input by the pair's gm
    return 1e9 * math.sqrt(4 * 2 * CHARGE * current) / gm


# agreement

@pytest.mark.parametrize("case", ["agree.csv", "agree_edges.csv"])
def test_figures_that_agree_pass(capsys, case):
    # agree_edges.csv stands 4.99 deg, 1.99 dB, 9.9 %, 19.9 % and 29.9 % off, each side where it can
    status, out = run(capsys, case)
    assert status == 0, out
    assert out.splitlines()[-1] == "opampcheck: pass (12 figures agree with their second calculation)"


def test_noise_is_held_to_the_pair_by_hand(capsys):
    # 10 uS and 0.5 uA in the case's [sizing]
    hand = noise_by_hand(10e-6, 0.5e-6)
    assert hand == pytest.approx(80.0544, rel=1e-5)
    status, out = run(capsys, "agree.csv")
    assert status == 0
    line = next(line for line in out.splitlines() if line.startswith("noise_density"))
    assert line.split()[2:4] == ["75.82", f"{hand:.4g}"]


def test_committed_design_gives_the_hand_figure(capsys):
    with (ROOT / "designs" / "opamp.toml").open("rb") as stream:
        sizing = tomllib.load(stream)["sizing"]
    hand = noise_by_hand(sizing["gm_pair_us"] * 1e-6, sizing["id_pair_ua"] * 1e-6)
    assert main([str(CASES / "agree.csv")]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("noise_density"))
    assert line.split()[3] == f"{hand:.4g}"


def test_offset_is_held_to_the_pair_and_load_by_hand(capsys):
    # 1 mV a side for the pair (10 mV um over 100 um2), 2 mV for the load (8 mV um over 16 um2), gm ratio 0.5
    hand = math.sqrt(2 * 1.0 ** 2 + 0.5 ** 2 * 2 * 2.0 ** 2)
    assert hand == pytest.approx(2.0)
    status, out = run(capsys, "agree.csv")
    assert status == 0
    found = [line.split()[:4] for line in out.splitlines() if line.startswith("offset_")]
    assert found == [["offset_low_sigma", "tt", "2.3", "2"], ["offset_high_sigma", "tt", "2.2", "2"]]


def test_committed_design_gives_the_offset_by_hand(capsys):
    models = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"))
    text = models.read_text()
    coefficient = {kind: 1000 * float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_g5v0d10v5\s*=\s*(\S+)", text)[1])
                   for kind in ("nfet", "pfet")}
    designs = {}
    for name in ("opamp", "pair_opamp_p", "mirror_opamp_load"):
        with (ROOT / "designs" / f"{name}.toml").open("rb") as stream:
            designs[name] = tomllib.load(stream)
    pair, load, sizing = designs["pair_opamp_p"], designs["mirror_opamp_load"], designs["opamp"]["sizing"]
    pair_side = pair["units"] * pair["fingers"] * pair["unit_w"] * pair["unit_l"]
    load_side = load["input_units"] * load["fingers"] * load["unit_w"] * load["unit_l"]
    ratio = sizing["gm_load_us"] / sizing["gm_pair_us"]
    hand = math.sqrt(2 * coefficient["pfet"] ** 2 / pair_side + ratio ** 2 * 2 * coefficient["nfet"] ** 2 / load_side)
    assert hand == pytest.approx(2.48, abs=0.01)
    assert main([str(CASES / "agree.csv")]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("offset_low_sigma"))
    assert line.split()[3] == f"{hand:.4g}"


# one figure just past its tolerance

@pytest.mark.parametrize("case, row, where", [
    # +5.01 and -5.01 deg
    ("phase_margin_high.csv", "phase_margin", "tt"),
    ("phase_margin_low.csv", "phase_margin", "ss"),
    # +2.01 and -2.01 dB
    ("thd_high.csv", "thd", "ff"),
    ("thd_low.csv", "thd", "tt"),
    # 1.101 and 0.899 MHz against 1 MHz
    ("bandwidth_high.csv", "unity_gain_bandwidth", "ss"),
    ("bandwidth_low.csv", "unity_gain_bandwidth", "ff"),
    # 1.201 and 0.799 times the hand figure, and twice it
    ("noise_high.csv", "noise_density", "tt"),
    ("noise_low.csv", "noise_density", "tt"),
    ("noise_double.csv", "noise_density", "tt"),
    # 1.301 and 0.699 times the hand figure, twice it and half of it, one level each
    ("offset_sigma_high.csv", "offset_low_sigma", "tt"),
    ("offset_sigma_low.csv", "offset_high_sigma", "tt"),
    ("offset_sigma_double.csv", "offset_high_sigma", "tt"),
    ("offset_sigma_half.csv", "offset_low_sigma", "tt"),
])
def test_figure_past_its_tolerance_fails(capsys, case, row, where):
    status, out = run(capsys, case)
    assert status == 1
    found = failures(out)
    assert len(found) == 1 and found[0].startswith(f"opampcheck: FAIL {row} at {where}: "), out
    assert f"{row:<22} {where:<8}" in out and "DIFFERS" in out


# tables and designs that cannot be compared

@pytest.mark.parametrize("case, says", [
    ("missing_second.csv", "loop_crossover: no figure at ff"),
    ("missing_noise.csv", "noise_density: no figure at tt"),
    ("missing_offset.csv", "offset_high_sigma: no sigma of samples at tt"),
    ("offset_garbled.csv", "offset_garbled.csv:21: value '2.3.1' is not a number"),
    ("offset_garbled_where.csv", "offset_high_sigma: no sigma of samples at tt"),
    ("garbled.csv", "garbled.csv:6: garbled line"),
    ("not_a_number.csv", "not_a_number.csv:12: value 'n/a' is not a number"),
    ("infinite.csv", "value 'inf' is not finite"),
    ("twice.csv", "twice.csv:21: phase_margin at tt twice"),
    ("zero_crossover.csv", "loop_crossover at tt is 0, not positive"),
    ("no_such_file.csv", "no such file"),
])
def test_table_that_cannot_be_compared_fails(capsys, case, says):
    status, out = run(capsys, case)
    assert status == 1
    found = failures(out)
    assert len(found) == 1 and says in found[0], out


@pytest.mark.parametrize("design, says", [
    ("no_sizing.toml", "no_sizing.toml has no [sizing] table"),
    ("no_pair_current.toml", "sizing has no gm_pair_us and id_pair_ua"),
    ("no_such_design.toml", "no such parameter file"),
    ("no_load_gm.toml", "sizing has no gm_pair_us and gm_load_us"),
    ("no_cells.toml", "design names no pair cell"),
    ("load_is_pair.toml", "load cell pair_case_p is not a mirror"),
])
def test_design_without_the_hand_figure_fails(capsys, design, says):
    status, out = run(capsys, "agree.csv", CASES / design)
    assert status == 1
    found = failures(out)
    assert len(found) == 1 and says in found[0], out


@pytest.mark.parametrize("models, says", [
    ("models_no_pfet.spice", "gives sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 0 times, not once"),
    ("models_garbled.spice", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = '1.0e-02x' is not a number"),
    ("no_such_models.spice", "no such file"),
])
def test_models_without_the_coefficient_fail(capsys, models, says):
    status, out = run(capsys, "agree.csv", models=CASES / models)
    assert status == 1
    found = failures(out)
    assert len(found) == 1 and says in found[0], out


def test_corner_without_phase_margin_is_still_compared(capsys):
    # thd -91.3 dB against thd_fourier -81.3 dB at ss
    status, out = run(capsys, "corner_without_margin.csv")
    assert status == 1 and any(line.startswith("opampcheck: FAIL thd at ss") for line in failures(out))


def test_usage(capsys):
    assert main([]) == 2
    assert capsys.readouterr().out == ""


# the folded cascode

FOLDED = CASES / "folded.toml"
BOLTZMANN = 1.380649e-23


def folded_noise_by_hand():
    # 4kT (2/3) g_m of two pair devices (18 uS), two sinks (22 uS) and two loads (4.5 uS), over the pair's g_m
    return 1e9 * math.sqrt(4 * BOLTZMANN * 300.15 * 2 / 3 * 2 * 44.5e-6) / 18e-6


def test_folded_figures_that_agree_pass(capsys):
    # 9.9 % above and below the loaded share at ss and ff, and the noise 19.9 % above the hand figure
    status, out = run(capsys, "folded_agree.csv", FOLDED)
    assert status == 0, out
    assert out.splitlines()[-1] == "opampcheck: pass (10 figures agree with their second calculation)"


def test_folded_noise_is_held_to_the_pair_sinks_and_load_by_hand(capsys):
    status, out = run(capsys, "folded_agree.csv", FOLDED)
    line = next(line for line in out.splitlines() if line.startswith("noise_density"))
    assert float(line.split()[3]) == pytest.approx(folded_noise_by_hand(), rel=1e-3)


def test_folded_bandwidth_is_scaled_by_the_load_share(capsys):
    # 2 pF and 2 fF against 2 pF, 2 fF and the 248 fF gate of INN
    status, out = run(capsys, "folded_agree.csv", FOLDED)
    line = next(line for line in out.splitlines() if line.startswith("unity_gain_bandwidth") and " tt " in line)
    figure, second = float(line.split()[2]), float(line.split()[3])
    assert figure * 2002 / 2250 / second == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("case, row, where", [
    ("folded_bandwidth_high.csv", "unity_gain_bandwidth", "ss"),
    ("folded_bandwidth_low.csv", "unity_gain_bandwidth", "ff"),
    # the open-loop figure equal to the crossover, as if the input's gate loaded nothing
    ("folded_bandwidth_unloaded.csv", "unity_gain_bandwidth", "tt"),
    ("folded_noise_high.csv", "noise_density", "tt"),
    ("folded_noise_low.csv", "noise_density", "tt"),
])
def test_folded_figure_past_its_tolerance_fails(capsys, case, row, where):
    status, out = run(capsys, case, FOLDED)
    assert status == 1
    found = failures(out)
    assert len(found) == 1 and found[0].startswith(f"opampcheck: FAIL {row} at {where}: "), out


@pytest.mark.parametrize("design, says", [
    ("folded_no_sink_gm.toml", "sizing has no gm_pair_us, gm_sink_us and gm_load_us"),
    ("folded_no_input.toml", "sizing has no load_pf, output_ff and input_ff"),
    ("folded_sink_gm_text.toml", "sizing has no gm_pair_us, gm_sink_us and gm_load_us"),
    ("folded_negative_input.toml", "output_ff and input_ff not negative"),
])
def test_folded_design_without_the_hand_figure_fails(capsys, design, says):
    status, out = run(capsys, "folded_agree.csv", CASES / design)
    assert status == 1
    found = failures(out)
    assert len(found) == 1 and says in found[0], out


def test_folded_table_without_a_second_calculation_fails(capsys):
    status, out = run(capsys, "missing_second.csv", FOLDED)
    assert status == 1 and any("loop_crossover: no figure at ff" in line for line in failures(out))


def test_committed_folded_design_gives_its_hand_figures():
    from petrel.opampcheck import hand_noise_folded, load_share
    sizing = tomllib.loads((ROOT / "designs" / "opamp_folded.toml").read_text())["sizing"]
    gm = [sizing[key] * 1e-6 for key in ("gm_pair_us", "gm_sink_us", "gm_load_us")]
    expected = 1e9 * math.sqrt(4 * BOLTZMANN * 300.15 * 2 / 3 * 2 * sum(gm)) / gm[0]
    assert hand_noise_folded(sizing) == pytest.approx(expected)
    capacitance = 1e3 * sizing["load_pf"] + sizing["output_ff"]
    assert load_share(sizing) == pytest.approx(capacitance / (capacitance + sizing["input_ff"]))


@pytest.mark.parametrize("case, says", [
    ("garbled.csv", "garbled.csv:6: garbled line"),
    ("not_a_number.csv", "not_a_number.csv:12: value 'n/a' is not a number"),
    ("no_such_file.csv", "no such file"),
])
def test_folded_table_that_cannot_be_compared_fails(capsys, case, says):
    status, out = run(capsys, case, FOLDED)
    assert status == 1
    found = failures(out)
    assert len(found) == 1 and says in found[0], out

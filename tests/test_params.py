import re
from pathlib import Path

import pytest

from petrel.build import build, load
from petrel.kit import SKY130, ParameterError
from petrel.rings import DEVICE_CLEARANCE, RING_WIDTH_MIN

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
CASES = ROOT / "tests" / "cases" / "params"


def edited(tmp_path, design, **lines):
    """Copy of a design with the given keys set to TOML text, or dropped when None."""
    text = (DESIGNS / f"{design}.toml").read_text().splitlines()
    kept = [line for line in text if line.split(" = ")[0] not in lines]
    kept += [f"{key} = {value}" for key, value in lines.items() if value is not None]
    path = tmp_path / f"{design}.toml"
    path.write_text("\n".join(kept) + "\n")
    return path


def assert_rejected(path, tmp_path, *words):
    out = tmp_path / "out"
    with pytest.raises(ParameterError) as caught:
        build(path, out)
    for word in words:
        assert re.search(rf"\b{re.escape(word)}\b", str(caught.value)), str(caught.value)
    assert not out.exists() or not any(out.iterdir())


def um_text(nm):
    return f"{nm / 1000:g}"


# case files in tests/cases/params

@pytest.mark.parametrize("case, key", [
    ("unknown_key", "multiplier"),
    ("missing_fingers", "fingers"),
    ("wrong_kit", "kit"),
    ("unknown_polarity", "polarity"),
    ("output_units_empty", "output_units"),
    ("output_units_scalar", "output_units"),
    ("cascoded_short", "cascoded"),
    ("ring_width_small", "ring_width"),
    ("ring_device_unknown_key", "m"),
    ("ring_device_not_table", "device"),
    ("ring_device_missing_l", "l"),
    ("ring_net_on_terminal", "net"),
    ("resistor_zero_units", "units"),
    ("resistor_width_not_offered", "unit_w"),
    ("resistor_unknown_strap", "strap"),
    ("mim_unit_above_max", "unit"),
    ("mim_unit_below_min", "unit"),
    ("mim_zero_rows", "rows"),
    ("pair_cc_odd_units", "units"),
    ("pair_zero_units", "units"),
    ("pair_centred_nmos", "pmos"),
    ("pair_centred_odd_a", "units_a"),
    ("pair_centred_missing_b", "units_b"),
    ("pair_centred_with_units", "units"),
    ("pair_units_a_not_centred", "units_a"),
    ("pair_unknown_arrangement", "arrangement"),
])
def test_case_file_is_rejected_by_key(case, key, tmp_path):
    assert_rejected(CASES / f"{case}.toml", tmp_path, key)


def test_case_file_not_toml_is_rejected(tmp_path):
    assert_rejected(CASES / "not_toml.toml", tmp_path, "not_toml.toml", "not TOML")


def test_missing_file_is_rejected(tmp_path):
    path = CASES / "no_such_design.toml"
    assert_rejected(path, tmp_path, "no_such_design.toml", "no such parameter file")


# edited copies of designs/mirror_n_small.toml and designs/ring_ptap_small.toml

@pytest.mark.parametrize("key, rule", [("unit_w", "w_min_nm"), ("unit_l", "l_min_nm")])
def test_edited_length_one_grid_step_below_minimum_is_rejected(key, rule, tmp_path):
    minimum = SKY130.mos["nmos"][rule]
    path = edited(tmp_path, "mirror_n_small", **{key: um_text(minimum - SKY130.grid_nm)})
    assert_rejected(path, tmp_path, key, "minimum")


@pytest.mark.parametrize("design, polarity, key, rule", [
    ("mirror_p_small", "pmos", "unit_w", "w_min_nm"),
    ("mirror_n_small", "nmos", "unit_l", "l_min_nm"),
])
def test_edited_length_at_minimum_loads(design, polarity, key, rule, tmp_path):
    minimum = SKY130.mos[polarity][rule]
    mirror = load(edited(tmp_path, design, **{key: um_text(minimum)}))
    assert getattr(mirror, key.removeprefix("unit_")) == minimum


def test_edited_nmos_width_below_row_minimum_is_rejected(tmp_path):
    path = edited(tmp_path, "mirror_n_small", unit_w="0.46")
    assert_rejected(path, tmp_path, "unit_w", "thick-oxide")


def test_edited_nmos_width_at_row_minimum_loads(tmp_path):
    mirror = load(edited(tmp_path, "mirror_n_small", unit_w="0.47"))
    assert mirror.w == SKY130.mos["nmos"]["row_w_min_nm"] == 470


def test_kit_minimums_are_the_thick_oxide_rules():
    for polarity in ("nmos", "pmos"):
        assert SKY130.mos[polarity]["w_min_nm"] == 420
        assert SKY130.mos[polarity]["l_min_nm"] == 500
    assert SKY130.grid_nm == 5


def test_edited_length_off_grid_is_rejected(tmp_path):
    assert_rejected(edited(tmp_path, "mirror_n_small", unit_l="1.002"), tmp_path, "unit_l", "grid")


@pytest.mark.parametrize("value", ["0", "2.5", '"2"', "true"])
@pytest.mark.parametrize("key, text", [("fingers", "{}"), ("output_units", "[{}]")])
def test_edited_count_not_a_positive_whole_number_is_rejected(key, text, value, tmp_path):
    path = edited(tmp_path, "mirror_n_small", **{key: text.format(value)})
    assert_rejected(path, tmp_path, key)


@pytest.mark.parametrize("value", ["-1", "2.5", '"2"', "true"])
def test_edited_input_units_not_a_whole_number_is_rejected(value, tmp_path):
    assert_rejected(edited(tmp_path, "mirror_n_small", input_units=value), tmp_path, "input_units")


def test_mirror_without_input_units_has_in_as_gate_only(tmp_path):
    mirror = load(edited(tmp_path, "mirror_n_small", input_units="0"))
    assert "IN" in mirror.ports() and all(u.branch != "IN" for u in mirror.units())


def test_edited_mirror_ring_width_below_minimum_is_rejected(tmp_path):
    path = edited(tmp_path, "mirror_n_small", ring_width=um_text(RING_WIDTH_MIN - SKY130.grid_nm))
    assert_rejected(path, tmp_path, "ring_width", "minimum")


@pytest.mark.parametrize("design", ["mirror_n_small", "ring_ptap_small"])
def test_edited_ring_width_at_minimum_loads(design, tmp_path):
    primitive = load(edited(tmp_path, design, ring_width=um_text(RING_WIDTH_MIN)))
    width = primitive.spec.width if design.startswith("ring") else primitive.ring_width
    assert width == RING_WIDTH_MIN


# the device inside a ring cell

@pytest.mark.parametrize("design", ["ring_ptap_small", "ring_ntap_small"])
@pytest.mark.parametrize("key, extent", [("inner_width", "width"), ("inner_height", "height")])
def test_edited_ring_one_grid_step_too_small_for_its_device_is_rejected(design, key, extent, tmp_path):
    ring = load(DESIGNS / f"{design}.toml")
    needed = getattr(ring.device.extent(), extent) + 2 * DEVICE_CLEARANCE
    path = edited(tmp_path, design, **{key: um_text(needed - SKY130.grid_nm)})
    assert_rejected(path, tmp_path, key, "room")
    attribute = {"inner_width": "inner_w", "inner_height": "inner_h"}[key]
    assert getattr(load(edited(tmp_path, design, **{key: um_text(needed)})), attribute) == needed


@pytest.mark.parametrize("device, key", [
    ("{ w = 0.415, l = 1.0, fingers = 1 }", "w"),
    ("{ w = 2.0, l = 0.495, fingers = 1 }", "l"),
    ("{ w = 2.0, l = 1.0, fingers = 0 }", "fingers"),
    ("{ w = 2.005, l = 1.0, fingers = 1 }", "w"),
])
def test_edited_ring_device_out_of_range_is_rejected(device, key, tmp_path):
    assert_rejected(edited(tmp_path, "ring_ptap_small", device=device), tmp_path, key)


@pytest.mark.parametrize("design, polarity", [("ring_ptap_small", "nmos"), ("ring_ntap_small", "pmos")])
def test_ring_kind_sets_device_polarity(design, polarity):
    assert load(DESIGNS / f"{design}.toml").device.polarity == polarity


# inputs of the wrong kind

def test_file_not_utf8_is_rejected(tmp_path):
    path = tmp_path / "latin1.toml"
    text = "# lengths in \u00b5m\n" + (DESIGNS / "mirror_n_small.toml").read_text()
    path.write_bytes(text.encode("latin-1"))
    assert_rejected(path, tmp_path, "not TOML")


def test_folder_is_rejected(tmp_path):
    folder = tmp_path / "design.toml"
    folder.mkdir()
    with pytest.raises(ParameterError):
        load(folder)


@pytest.mark.parametrize("key, value", [
    ("kit", '["sky130"]'),
    ("primitive", '{ kind = "mirror" }'),
    ("unit_w", "inf"),
    ("unit_w", "nan"),
])
def test_edited_value_of_wrong_kind_is_rejected(key, value, tmp_path):
    assert_rejected(edited(tmp_path, "mirror_n_small", **{key: value}), tmp_path, key)


# passives: the edges of the offered sizes

@pytest.mark.parametrize("width", [w / 1000 for w in SKY130.resistor["widths_nm"]])
def test_every_offered_resistor_width_loads(width, tmp_path):
    assert load(edited(tmp_path, "res_small", unit_w=width)).w == round(width * 1000)


@pytest.mark.parametrize("width", ["0.36", "0.34", "0", "-0.35", "true", '"0.35"'])
def test_resistor_width_off_the_list_is_rejected(width, tmp_path):
    assert_rejected(edited(tmp_path, "res_small", unit_w=width), tmp_path, "unit_w", "offered")


def test_resistor_length_below_minimum_is_rejected(tmp_path):
    length = um_text(SKY130.resistor["l_min_nm"] - SKY130.grid_nm)
    assert_rejected(edited(tmp_path, "res_small", unit_l=length), tmp_path, "unit_l", "minimum")


def test_resistor_length_off_the_even_grid_is_rejected(tmp_path):
    assert_rejected(edited(tmp_path, "res_small", unit_l="5.005"), tmp_path, "unit_l", "multiple")


@pytest.mark.parametrize("side, words", [
    (SKY130.mim["max_nm"] + SKY130.grid_nm, ("unit", "above")),
    (SKY130.mim["min_nm"] - SKY130.grid_nm, ("unit", "below", "smallest")),
    (SKY130.mim["kit_min_nm"] - SKY130.grid_nm, ("unit", "minimum")),
])
def test_mim_unit_one_grid_step_outside_is_rejected(side, words, tmp_path):
    assert_rejected(edited(tmp_path, "mim_small", unit=um_text(side)), tmp_path, *words)


@pytest.mark.parametrize("side", [SKY130.mim["min_nm"], SKY130.mim["max_nm"]])
def test_mim_unit_at_its_limits_loads(side, tmp_path):
    assert load(edited(tmp_path, "mim_small", unit=um_text(side))).side == side


@pytest.mark.parametrize("key", ["units"])
def test_resistor_zero_units_writes_nothing(key, tmp_path):
    assert_rejected(edited(tmp_path, "res_tvc", **{key: "0"}), tmp_path, key, "at least")


# pairs: the unit counts at their edges

@pytest.mark.parametrize("units", [2, 4])
def test_common_centroid_even_units_load(units, tmp_path):
    assert load(edited(tmp_path, "pair_cc_n_small", units=str(units))).units_a == units


@pytest.mark.parametrize("units", ["1", "5"])
def test_common_centroid_odd_units_are_rejected(units, tmp_path):
    assert_rejected(edited(tmp_path, "pair_cc_n_small", units=units), tmp_path, "units", "even")


def test_interdigitated_single_unit_a_side_loads(tmp_path):
    assert load(edited(tmp_path, "pair_id_n_small", units="1")).slots() == ["", "A", "B", ""]


@pytest.mark.parametrize("design, key", [("pair_id_p_small", "units"), ("pair_tvc_core", "units_a"),
                                         ("pair_tvc_core", "units_b")])
def test_pair_zero_units_write_nothing(design, key, tmp_path):
    assert_rejected(edited(tmp_path, design, **{key: "0"}), tmp_path, key, "at least")

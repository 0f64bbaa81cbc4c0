import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FAULTS = [
    ("no_ring.patch", "mirror_n_small", "not inside a closed p+ tap ring"),
    ("no_ring.patch", "mirror_p_small", "not inside a closed n+ tap ring"),
    ("no_ring.patch", "ring_ptap_small", "2 NMOS gates not inside a closed p+ tap ring"),
    ("no_ring.patch", "ring_ntap_small", "1 PMOS gates not inside a closed n+ tap ring"),
    ("no_dummies.patch", "mirror_n_small", "has no dummy at its left end"),
    ("no_dummies.patch", "mirror_p_small", "has no dummy at its right end"),
    ("no_ring_tie.patch", "ring_ptap_small", "is tied to no port label"),
    ("no_ring_tie.patch", "ring_ntap_small", "is tied to no port label"),
    ("no_ring.patch", "res_small", "6 resistor bodies not inside a closed p+ tap ring"),
    ("no_ring.patch", "mim_small", "4 MiM top plates not inside a closed p+ tap ring"),
    ("no_resistor_dummies.patch", "res_small", "resistor row at y=0.0 um has no dummy at its left end"),
    ("no_resistor_dummies.patch", "res_tvc", "resistor row at y=0.0 um has no dummy at its right end"),
    ("no_ring.patch", "pair_opamp_p", "48 PMOS gates not inside a closed n+ tap ring"),
    ("no_ring.patch", "pair_tvc_core", "60 PMOS gates not inside a closed n+ tap ring"),
    ("no_ring.patch", "pair_id_n_small", "10 NMOS gates not inside a closed p+ tap ring"),
    ("no_pair_dummies.patch", "pair_opamp_p", "row at y=-18.175 um has no dummy at its left end"),
    ("no_pair_dummies.patch", "pair_cc_n_small", "has no dummy at its right end"),
    ("no_pair_dummies.patch", "pair_tvc_core", "row at y=-0.025 um has no dummy at its right end"),
    ("no_pair_dummies.patch", "pair_id_p_small", "has no dummy at its left end"),
    ("well_pulled_back.patch", "mirror_p_small",
     "1 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at x=13.255, y=-6.1 um)"),
    ("well_pulled_back.patch", "mirror_tvc_p",
     "1 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at x=190.79, y=-14.6 um)"),
    ("well_pulled_back.patch", "pair_opamp_p",
     "1 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at x=44.59, y=-9.1 um)"),
    ("well_pulled_back.patch", "pair_tvc_core",
     "3 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at x=100.54, y=-1.33 um)"),
    ("split_well.patch", "mirror_p_small",
     "1 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at x=-1.99, y=-6.1 um)"),
    ("split_well.patch", "mirror_tvc_p",
     "1 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at x=-9.925, y=-14.6 um)"),
    ("split_well.patch", "pair_opamp_p",
     "1 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at x=-6.875, y=-9.1 um)"),
    ("split_well.patch", "pair_tvc_core",
     "3 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at x=-9.925, y=-1.33 um)"),
    ("no_dummy_strap.patch", "pair_id_p_small", "row at y=-0.025 um has its left end dummy off the net of its tap ring"),
    ("no_dummy_strap.patch", "pair_tvc_core", "row at y=-0.025 um has its right end dummy off the net of its tap ring"),
    ("no_island_dummies.patch", "pair_tvc_core",
     "row at y=-0.025 um has no dummy at its right end; row at y=-0.025 um has no dummy at its left end; "
     "row at y=-0.025 um has no dummy at its right end; row at y=-0.025 um has no dummy at its left end"),
    ("no_sensor_ring.patch", "tvc", "4 NMOS gates not inside a closed p+ tap ring"),
    ("no_pair_ring.patch", "opamp", "opamp: FAIL pair_opamp_p: row at y=-31.43 um has its left end dummy in no "
     "closed tap ring"),
    ("no_pair_ring.patch", "opamp", "48 PMOS gates not inside a closed n+ tap ring"),
    # the same faults one level down, in the blocks that the buffered converter places
    ("no_pair_ring.patch", "tvc_buffered", "tvc_buffered: FAIL pair_opamp_p: row at y=-31.43 um has its left end "
     "dummy in no closed tap ring"),
    ("no_sensor_ring.patch", "tvc_buffered", "4 NMOS gates not inside a closed p+ tap ring"),
]
PATCHES = sorted(path.name for path in (ROOT / "tests" / "faults").glob("*.patch"))


def planted_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    for folder in ("petrel", "designs"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    with (ROOT / "tests" / "faults" / patch).open() as stream:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=stream, check=True)
    return copy


def run(copy, *args):
    return subprocess.run([sys.executable, "-m", *args], cwd=copy, capture_output=True, text=True)


def build(copy, cell):
    """Builds a cell in the copy; a block's primitives and placed blocks first, as make does."""
    table = tomllib.loads((copy / "designs" / f"{cell}.toml").read_text())
    for part in table.get("cells", {}).values():
        built = run(copy, "petrel.build", f"designs/{part}.toml", "--out", "build")
        assert built.returncode == 0, built.stderr
    for entry in table.values():
        if isinstance(entry, dict) and "cell" in entry:
            built = build(copy, entry["cell"])
            assert built.returncode == 0, built.stderr
    return run(copy, "petrel.build", f"designs/{cell}.toml", "--out", "build")


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug(patch):
    first = (ROOT / "tests" / "faults" / patch).read_text().splitlines()[0]
    assert "deliberate test bug" in first.lower()


@pytest.mark.parametrize("patch, cell, says", FAULTS)
def test_layout_check_fails_on_planted_fault(tmp_path, patch, cell, says):
    copy = planted_copy(tmp_path, patch)
    built = build(copy, cell)
    assert built.returncode == 0, built.stderr
    checked = run(copy, "petrel.layoutcheck", f"build/gds/{cell}.gds")
    assert checked.returncode == 1
    assert says in checked.stdout


def test_layout_check_passes_on_clean_copy(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("petrel", "designs"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for cell in ("mirror_n_small", "ring_ptap_small", "ring_ntap_small", "res_small", "mim_small",
                 "pair_cc_n_small", "pair_tvc_core", "tvc", "opamp", "tvc_buffered"):
        assert build(copy, cell).returncode == 0
        checked = run(copy, "petrel.layoutcheck", f"build/gds/{cell}.gds")
        assert checked.returncode == 0, checked.stdout


def test_no_miller_cap_leaves_the_capacitor_out_of_both_views(tmp_path):
    copy = planted_copy(tmp_path, "no_miller_cap.patch")
    assert build(copy, "opamp").returncode == 0
    assert "Xcapacitor" not in (copy / "build" / "spice" / "opamp.spice").read_text()
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(copy / "build" / "gds" / "opamp.gds"))
    assert layout.cell("mim_opamp_miller") is None
    assert layout.cell("res_opamp_null") is not None


@pytest.mark.parametrize("patch", ["ramp_m7_min_l.patch", "ramp_m7_cascode_min_l.patch", "ramp_min_l_w_kept.patch"])
def test_recorded_ramp_attempts_still_apply(tmp_path, patch):
    # the attempts of the design note's ramp faults are records, run by hand, so they must stay appliable
    planted_copy(tmp_path, patch)


def test_unfolded_cascodes_drains_the_pair_above_the_cascodes(tmp_path):
    copy = planted_copy(tmp_path, "unfolded_cascodes.patch")
    built = run(copy, "petrel.build", "designs/opamp_folded.toml", "--out", "build")
    assert built.returncode == 0, built.stderr
    lines = (copy / "build" / "spice" / "opamp_folded.spice").read_text().splitlines()
    assert "Xpair OUT D1 INN INP TAIL VDD pair_opamp_p" in lines
    # the cascodes stay, with nothing but the sinks below them
    assert "Xsink NB D1 OUT VCP F1 F2 VCN VSS mirror_folded_sink" in lines

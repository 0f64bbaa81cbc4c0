from pathlib import Path

import klayout.db as db
import pytest

from petrel.lef import LefError, check_pins, main
from petrel.loader import load
from petrel.tvc import PORTS

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "tvc.toml"
GDS = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases" / "lef"


def macro(text):
    """SIZE and (name, DIRECTION, USE) of each pin, as a LEF states them."""
    size, pins = None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            size = (float(words[1]), float(words[3]))
        elif words[:1] == ["PIN"]:
            pins.append([words[1]])
        elif words[:1] in (["DIRECTION"], ["USE"]) and pins:
            pins[-1].append(words[1])
    return size, [tuple(pin) for pin in pins]


def run(tmp_path, design=DESIGN, gds=None):
    target = tmp_path / "out" / "tvc.lef"
    target.parent.mkdir(exist_ok=True)
    options = [] if gds is None else ["--gds", str(gds)]
    return main([str(design), str(target)] + options), target


def spoiled_cells(tmp_path, edit):
    """The block's GDS folder with tvc.gds changed by edit(layout); every other cell is linked."""
    folder = tmp_path / "gds"
    folder.mkdir()
    for path in GDS.glob("*.gds"):
        if path.name != "tvc.gds":
            (folder / path.name).symlink_to(path)
    layout = db.Layout()
    layout.read(str(GDS / "tvc.gds"))
    edit(layout)
    layout.write(str(folder / "tvc.gds"))
    return folder


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    status, target = run(tmp_path_factory.mktemp("lef"))
    assert status == 0
    return target.read_text()


# the converter's LEF

def test_pins_follow_the_subcircuit_order_with_their_directions(written):
    _, pins = macro(written)
    assert [(name, direction.upper()) for name, direction, _ in pins] == [
        (name, direction.upper()) for name, direction in PORTS]


def test_supplies_are_power_and_ground(written):
    uses = {name: use for name, _, use in macro(written)[1]}
    assert (uses["VDD"], uses["VSS"], uses["RST"]) == ("POWER", "GROUND", "SIGNAL")
    assert {uses[name] for name in ("VSEN", "VRAMP", "IBIAS")} == {"ANALOG"}


def test_size_is_the_floorplan_box(written):
    boxes = [instance.box() for instance in load(DESIGN).instances(GDS)]
    width = max(box.x1 for box in boxes) - min(box.x0 for box in boxes)
    height = max(box.y1 for box in boxes) - min(box.y0 for box in boxes)
    assert macro(written)[0] == (width / 1000, height / 1000)
    assert "ORIGIN 0.000 0.000 ;" in written


def test_first_line_names_the_writer(written):
    first, second = written.splitlines()[:2]
    assert first == "# written by python3 -m petrel.lef from " + DESIGN.as_posix()
    assert second.startswith("VERSION ")


# failures

def test_missing_gds_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    status, target = run(tmp_path, gds=tmp_path / "empty")
    assert status == 1
    assert "no GDS of tvc" in capsys.readouterr().err
    assert not target.exists()


def test_gds_without_a_port_label_fails(tmp_path, capsys):
    def drop_rst(layout):
        top = layout.cell("tvc")
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text_string == "RST":
                    top.shapes(index).erase(shape)

    status, target = run(tmp_path, gds=spoiled_cells(tmp_path, drop_rst))
    assert status == 1
    assert "RST is no port of tvc" in capsys.readouterr().err
    assert not target.exists()


def test_garbled_gds_fails(tmp_path):
    folder = spoiled_cells(tmp_path, lambda layout: None)
    (folder / "tvc.gds").write_bytes(b"not a stream file\n" * 8)
    status, target = run(tmp_path, gds=folder)
    assert status == 1
    assert not target.exists()


@pytest.mark.parametrize("design", [CASES / "garbled.toml", CASES / "absent.toml",
                                    ROOT / "designs" / "mirror_n_small.toml"])
def test_bad_design_fails(tmp_path, design):
    assert run(tmp_path, design)[0] == 1


def test_failed_run_leaves_no_stale_lef(tmp_path):
    stale = tmp_path / "out" / "tvc.lef"
    stale.parent.mkdir()
    stale.write_text("MACRO tvc\n")
    status, target = run(tmp_path, CASES / "garbled.toml")
    assert status == 1 and target == stale and not stale.exists()


@pytest.mark.parametrize("pins", [["VDD", "VSS", "VSEN", "VRAMP", "RST"],
                                  ["VSS", "VDD", "VSEN", "VRAMP", "RST", "IBIAS"]])
def test_pins_read_back_must_be_the_ports_in_order(pins):
    text = "MACRO tvc\n" + "".join(f"  PIN {name}\n  END {name}\n" for name in pins) + "END tvc\n"
    with pytest.raises(LefError, match="has pins"):
        check_pins(text, "tvc")

from pathlib import Path

import klayout.db as db
import pytest

from petrel import buffered, opamp, tvc
from petrel.lef import LefError, Port, block_ports, check_pins, main, ports
from petrel.loader import load

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "tvc.toml"
OPAMP_DESIGN = ROOT / "designs" / "opamp.toml"
GDS = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases" / "lef"
BLOCKS = {"tvc": tvc.PORTS, "opamp": opamp.PORTS, "tvc_buffered": buffered.PORTS}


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
    target = tmp_path / "out" / f"{Path(design).stem}.lef"
    target.parent.mkdir(exist_ok=True)
    options = [] if gds is None else ["--gds", str(gds)]
    return main([str(design), str(target)] + options), target


def spoiled_cells(tmp_path, edit, cell="tvc"):
    """The block's GDS folder with its own GDS changed by edit(layout); every other cell is linked."""
    folder = tmp_path / "gds"
    folder.mkdir()
    for path in GDS.glob("*.gds"):
        if path.name != f"{cell}.gds":
            (folder / path.name).symlink_to(path)
    layout = db.Layout()
    layout.read(str(GDS / f"{cell}.gds"))
    edit(layout)
    layout.write(str(folder / f"{cell}.gds"))
    return folder


def drop_label(cell, name):
    def edit(layout):
        top = layout.cell(cell)
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text_string == name:
                    top.shapes(index).erase(shape)
    return edit


@pytest.fixture(scope="module", params=list(BLOCKS))
def written(request, tmp_path_factory):
    cell = request.param
    status, target = run(tmp_path_factory.mktemp("lef"), ROOT / "designs" / f"{cell}.toml")
    assert status == 0
    return cell, target.read_text()


# each block's LEF

def test_pins_follow_the_subcircuit_order_with_their_directions(written):
    cell, text = written
    _, pins = macro(text)
    assert [(name, direction.upper()) for name, direction, _ in pins] == [
        (name, direction.upper()) for name, direction in BLOCKS[cell]]


def test_size_is_the_floorplan_box(written):
    cell, text = written
    boxes = [instance.box() for instance in load(ROOT / "designs" / f"{cell}.toml").instances(GDS)]
    width = max(box.x1 for box in boxes) - min(box.x0 for box in boxes)
    height = max(box.y1 for box in boxes) - min(box.y0 for box in boxes)
    assert macro(text)[0] == (width / 1000, height / 1000)
    assert "ORIGIN 0.000 0.000 ;" in text


def test_first_line_names_the_writer(written):
    cell, text = written
    first, second = text.splitlines()[:2]
    assert first == "# written by python3 -m petrel.lef from " + (ROOT / "designs" / f"{cell}.toml").as_posix()
    assert second.startswith("VERSION ")


def test_supplies_are_power_and_ground(written):
    cell, text = written
    uses = {name: use for name, _, use in macro(text)[1]}
    supplies = {"VDD", "VDDA"} & set(uses)
    assert {uses[name] for name in supplies} == {"POWER"} and uses["VSS"] == "GROUND"
    signals = {"RST"} & set(uses)
    assert {name for name, use in uses.items() if use == "SIGNAL"} == signals
    assert {name for name, use in uses.items() if use == "ANALOG"} == set(uses) - signals - supplies - {"VSS"}


# ports of each block

def test_converter_ports():
    assert ports(load(DESIGN)) == [
        Port("VDD", 1, "bidirectional", "power"), Port("VSS", 2, "bidirectional", "ground"),
        Port("VSEN", 3, "output", "analog"), Port("VRAMP", 4, "output", "analog"),
        Port("RST", 5, "input", "signal"), Port("IBIAS", 6, "output", "analog")]


def test_opamp_ports():
    # IBIAS is the converter's output and the op-amp's input
    assert ports(load(OPAMP_DESIGN)) == [
        Port("VDD", 1, "bidirectional", "power"), Port("VSS", 2, "bidirectional", "ground"),
        Port("INP", 3, "input", "analog"), Port("INN", 4, "input", "analog"),
        Port("OUT", 5, "output", "analog"), Port("IBIAS", 6, "input", "analog")]


def test_ports_that_the_netlist_does_not_hold_fail(monkeypatch):
    monkeypatch.setattr(opamp.OpAmp, "ports", lambda block: ["VDD", "VSS", "INP", "INN", "OUT"])
    with pytest.raises(LefError, match="has ports VDD VSS INP INN OUT, but PORTS lists VDD VSS INP INN OUT IBIAS$"):
        block_ports(load(OPAMP_DESIGN))


def test_block_without_ports_fails(monkeypatch):
    block = load(OPAMP_DESIGN)
    monkeypatch.delattr(opamp, "PORTS")
    with pytest.raises(LefError, match="opamp has no list of ports"):
        block_ports(block)


def test_unknown_port_direction_fails(monkeypatch):
    monkeypatch.setattr(opamp, "PORTS", opamp.PORTS[:-1] + (("IBIAS", "bias"),))
    with pytest.raises(LefError, match="not input, output or inout: IBIAS bias"):
        block_ports(load(OPAMP_DESIGN))


# failures

def test_missing_gds_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    status, target = run(tmp_path, gds=tmp_path / "empty")
    assert status == 1
    assert "no GDS of tvc" in capsys.readouterr().err
    assert not target.exists()


@pytest.mark.parametrize("cell, name", [("tvc", "RST"), ("opamp", "IBIAS")])
def test_gds_without_a_port_label_fails(tmp_path, capsys, cell, name):
    status, target = run(tmp_path, ROOT / "designs" / f"{cell}.toml",
                         gds=spoiled_cells(tmp_path, drop_label(cell, name), cell))
    assert status == 1
    assert f"{name} is no port of {cell}" in capsys.readouterr().err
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


def test_block_without_a_layout_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delattr(opamp.OpAmp, "instances")
    status, target = run(tmp_path, OPAMP_DESIGN)
    assert status == 1
    assert "opamp has no layout" in capsys.readouterr().err
    assert not target.exists()


def test_failed_run_leaves_no_stale_lef(tmp_path):
    stale = tmp_path / "out" / "garbled.lef"
    stale.parent.mkdir()
    stale.write_text("MACRO tvc\n")
    status, target = run(tmp_path, CASES / "garbled.toml")
    assert status == 1 and target == stale and not stale.exists()


@pytest.mark.parametrize("cell, pins", [
    ("tvc", ["VDD", "VSS", "VSEN", "VRAMP", "RST"]),
    ("tvc", ["VSS", "VDD", "VSEN", "VRAMP", "RST", "IBIAS"]),
    ("opamp", ["VDD", "VSS", "INP", "INN", "OUT"]),
    ("opamp", ["VDD", "VSS", "INN", "INP", "OUT", "IBIAS"]),
    ("opamp", ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "RST"]),
])
def test_pins_read_back_must_be_the_ports_in_order(cell, pins):
    text = f"MACRO {cell}\n" + "".join(f"  PIN {name}\n  END {name}\n" for name in pins) + f"END {cell}\n"
    with pytest.raises(LefError, match="has pins"):
        check_pins(text, cell, ports(load(ROOT / "designs" / f"{cell}.toml")))


def test_pins_of_another_block_fail():
    text = "MACRO tvc\n" + "".join(f"  PIN {name}\n  END {name}\n" for name, _ in tvc.PORTS) + "END tvc\n"
    with pytest.raises(LefError, match="the LEF has no macro opamp"):
        check_pins(text, "opamp", ports(load(OPAMP_DESIGN)))

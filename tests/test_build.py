import os
import shutil
from collections import Counter
from pathlib import Path

import pytest

from petrel.build import build, run_magic
from petrel.layoutcheck import main
from petrel.loader import load
from petrel.render import spice, tcl

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
BAD_COMMAND = ROOT / "tests" / "cases" / "build" / "bad_command.tcl"


def design(name):
    return load(DESIGNS / f"{name}.toml")


def netlist(name):
    """Ports and devices of the SPICE rendered for a design."""
    path = DESIGNS / f"{name}.toml"
    text = spice(load(path), path.as_posix())
    lines = text.splitlines()
    subckt = next(line for line in lines if line.startswith(".subckt"))
    devices = []
    for line in lines:
        if line.startswith("X"):
            name, d, g, s, b, model, *values = line.split()
            devices.append({"name": name[1:], "d": d, "g": g, "s": s, "b": b,
                            "model": model, "values": values})
    return text, subckt.split()[2:], devices


def wrapper(text):
    lines = text.rstrip("\n").splitlines()
    return lines[0], lines[-5:]


def run_bad_command(workdir):
    assert shutil.which("magic"), "magic is not on PATH"
    run_magic(BAD_COMMAND, workdir, os.devnull, workdir / "broken.gds")


# magic failure

def test_bad_command_case_uses_the_template_wrapper(tmp_path):
    rendered = tcl(design("mirror_n_small"), tmp_path / "mirror_n_small.gds")
    assert wrapper(BAD_COMMAND.read_text()) == wrapper(rendered)


def test_magic_error_inside_catch_raises(tmp_path):
    with pytest.raises(RuntimeError, match="exited 1"):
        run_bad_command(tmp_path)
    assert "no_such_command" in (tmp_path / "magic.out").read_text()


def test_stale_target_is_gone_after_failed_run(tmp_path):
    stale = tmp_path / "broken.gds"
    stale.write_bytes(b"stale layout")
    with pytest.raises(RuntimeError):
        run_bad_command(tmp_path)
    assert not stale.exists()


@pytest.mark.parametrize("name", ["mirror_n_small", "mirror_tvc_p", "ring_ptap_small"])
def test_rendered_script_runs_inside_catch(name, tmp_path):
    rendered = tcl(design(name), tmp_path / f"{name}.gds")
    assert rendered.startswith("if {[catch {\n")
    assert "    exit 1\n" in rendered


# netlist

def test_cascoded_pmos_mirror_netlist():
    mirror = design("mirror_tvc_p")
    text, ports, devices = netlist("mirror_tvc_p")
    assert ports == ["IN", "OUT1", "OUT2", "CASC", "VDD"]

    # units per row, dummies included
    row_one = mirror.input_units + sum(mirror.output_units) + 2
    row_two = sum(n for n, c in zip(mirror.output_units, mirror.cascoded) if c) + 2
    rows = Counter(device["name"].split("_")[0] for device in devices)
    assert rows == {"row1": row_one * mirror.fingers, "row2": row_two * mirror.fingers}
    assert sum(device["d"] == "IN" for device in devices) == mirror.input_units * mirror.fingers

    # one model and size, no multiplier
    assert all(device["model"] == "sky130_fd_pr__pfet_g5v0d10v5" for device in devices)
    assert all(device["values"] == ["w=20", "l=4"] for device in devices)
    assert not any(word.startswith("m=") for line in text.splitlines() for word in line.split())


def test_nmos_mirror_dummies_are_tied_to_vss():
    mirror = design("mirror_n_small")
    _, _, devices = netlist("mirror_n_small")
    last = mirror.input_units + sum(mirror.output_units) + 1
    dummy_units = {"row1_0", f"row1_{last}"}

    dummies = [device for device in devices if device["name"].rsplit("_", 1)[0] in dummy_units]
    assert len(dummies) == 2 * mirror.fingers
    assert all({device[t] for t in "dgsb"} == {"VSS"} for device in dummies)
    assert sum(device["d"] == "VSS" for device in devices) == len(dummies)


@pytest.mark.parametrize("name, model, rail", [
    ("ring_ptap_small", "sky130_fd_pr__nfet_g5v0d10v5", "VSS"),
    ("ring_ntap_small", "sky130_fd_pr__pfet_g5v0d10v5", "VDD"),
])
def test_ring_cell_device_has_its_body_on_the_ring(name, model, rail):
    ring = design(name)
    _, ports, devices = netlist(name)
    assert ports == ["D", "G", "S", rail]
    assert len(devices) == ring.device.fingers
    for device in devices:
        assert (device["d"], device["g"], device["s"], device["b"]) == ("D", "G", "S", rail)
        assert device["model"] == model
        assert device["values"] == [f"w={ring.device.w / 1000:g}", f"l={ring.device.l / 1000:g}"]


def test_ring_cell_labels_every_port_once():
    ring = design("ring_ptap_small")
    labels = [label.text for label in ring.drawing().labels]
    assert labels == ring.ports()


def test_bare_ring_builds_with_one_port_and_no_device(tmp_path):
    ring = build(ROOT / "tests" / "cases" / "build" / "ring_bare.toml", tmp_path)
    text = (tmp_path / "spice" / "ring_bare.spice").read_text()
    assert ring.ports() == ["VSS"] and ".subckt ring_bare VSS\n" in text
    assert not any(line.startswith("X") for line in text.splitlines())
    assert main([str(tmp_path / "gds" / "ring_bare.gds")]) == 0


# passives

def passive_netlist(name, pins):
    path = DESIGNS / f"{name}.toml"
    lines = spice(load(path), path.as_posix()).splitlines()
    ports = next(line for line in lines if line.startswith(".subckt")).split()[2:]
    devices = []
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            devices.append({"name": words[0][1:], "pins": words[1:1 + pins], "model": words[1 + pins],
                            "values": words[2 + pins:]})
    return ports, devices


@pytest.mark.parametrize("name", ["res_tvc", "res_small"])
def test_series_array_is_one_chain_from_a_to_b(name):
    array = design(name)
    ports, devices = passive_netlist(name, 3)
    assert ports == ["A", "B", "SUB"]
    assert len(devices) == array.units + 2
    dummies = [d for d in devices if d["name"].startswith("dummy_")]
    assert [d["pins"] for d in dummies] == [["SUB", "SUB", "SUB"]] * 2
    units = [d for d in devices if d["name"].startswith("unit_")]
    assert all(d["pins"][2] == "SUB" for d in units)
    assert all(d["values"] == [f"l={array.l / 1000:g}"] for d in devices)
    # walk the chain from A; every unit is passed once and the walk ends on B
    ends = [set(d["pins"][:2]) for d in units]
    net, passed = "A", 0
    while ends:
        step = [e for e in ends if net in e]
        assert len(step) == 1, f"{net} joins {len(step)} units"
        ends.remove(step[0])
        (net,) = step[0] - {net}
        passed += 1
    assert net == "B" and passed == array.units


def test_series_array_models_follow_the_width():
    assert passive_netlist("res_tvc", 3)[1][0]["model"] == "sky130_fd_pr__res_xhigh_po_0p35"
    assert passive_netlist("res_small", 3)[1][0]["model"] == "sky130_fd_pr__res_xhigh_po_0p69"


def test_parallel_array_units_all_join_a_and_b():
    array = design("res_parallel_small")
    _, devices = passive_netlist("res_parallel_small", 3)
    units = [d for d in devices if d["name"].startswith("unit_")]
    assert len(units) == array.units and all(d["pins"] == ["A", "B", "SUB"] for d in units)
    assert array.nodes() == []


@pytest.mark.parametrize("name", ["res_tvc", "res_small", "res_parallel_small"])
def test_array_labels_ports_once_and_inner_nodes_once_without_port(name):
    array = design(name)
    labels = array.drawing().labels
    ports = [label.text for label in labels if label.port]
    inner = [label.text for label in labels if not label.port]
    assert sorted(ports) == sorted(array.ports())
    assert sorted(inner, key=lambda net: int(net[1:])) == array.nodes()


@pytest.mark.parametrize("name", ["mim_ramp", "mim_small"])
def test_mim_netlist_has_one_device_a_unit_top_plate_first(name):
    mim = design(name)
    ports, devices = passive_netlist(name, 2)
    assert ports == ["TOP", "BOT", "SHIELD", "SUB"]
    assert len(devices) == mim.columns * mim.rows
    side = f"{mim.side / 1000:g}"
    assert all(d["pins"] == ["TOP", "BOT"] and d["values"] == [f"w={side}", f"l={side}"] for d in devices)
    assert all(d["model"] == "sky130_fd_pr__cap_mim_m3_1" for d in devices)
    assert sorted(label.text for label in mim.drawing().labels) == sorted(ports)


# pairs

@pytest.mark.parametrize("name", ["pair_opamp_p", "pair_cc_n_small", "pair_id_p_small"])
def test_shared_body_pair_netlist(name):
    pair = design(name)
    ports, devices = passive_netlist(name, 4)
    assert ports == ["DA", "DB", "GA", "GB", "S", pair.rail]
    for side in "AB":
        mine = [d for d in devices if d["pins"][0] == f"D{side}"]
        assert len(mine) == pair.units_a * pair.fingers
        assert all(d["pins"] == [f"D{side}", f"G{side}", "S", pair.rail] for d in mine)
    dummies = [d for d in devices if d["pins"] == [pair.rail] * 4]
    assert len(dummies) + 2 * pair.units_a * pair.fingers == len(devices)
    assert all(d["values"] == [f"w={pair.w / 1000:g}", f"l={pair.l / 1000:g}"] for d in devices)


def test_centred_pair_has_each_side_in_its_own_well():
    pair = design("pair_tvc_core")
    ports, devices = passive_netlist("pair_tvc_core", 4)
    assert ports == ["DA", "DB", "GA", "GB", "SA", "SB"]
    a = [d for d in devices if d["pins"][0] == "DA"]
    b = [d for d in devices if d["pins"][0] == "DB"]
    assert len(a) == 8 * pair.fingers and len(b) == pair.fingers
    assert all(d["pins"] == ["DA", "GA", "SA", "SA"] for d in a)
    assert all(d["pins"] == ["DB", "GB", "SB", "SB"] for d in b)
    dummies = [d for d in devices if d not in a and d not in b]
    # two dummies at the ends of each of the three islands
    assert sorted(d["pins"][0] for d in dummies) == ["SA"] * 4 * pair.fingers + ["SB"] * 2 * pair.fingers
    assert all(len(set(d["pins"])) == 1 for d in dummies)


def test_centred_pair_puts_b_at_the_centroid_of_a():
    pair = design("pair_tvc_core")
    a = [u.x for u in pair.units() if u.side == "A"]
    b = [u.x for u in pair.units() if u.side == "B"]
    assert len(a) == 8 and len(b) == 1 and sum(a) / len(a) == b[0]


def test_common_centroid_rows_mirror_each_other():
    pair = design("pair_cc_n_small")
    units = pair.units()
    first = "".join(u.side or "." for u in units if u.row == 1)
    second = "".join(u.side or "." for u in units if u.row == 2)
    assert (first, second) == (".ABBA.", ".BAAB.")
    assert sum(1 for u in units if u.row == 0) == 2 * len(first)


@pytest.mark.parametrize("name", ["pair_opamp_p", "pair_tvc_core", "pair_id_n_small"])
def test_pair_labels_every_port_once(name):
    pair = design(name)
    labels = [label.text for label in pair.drawing().labels if label.port]
    assert sorted(labels) == sorted(pair.ports())

import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
VIA = (68, 44)
TOP = "tvc"


def drop_left_dummy(cell):
    devices = list(cell.each_inst())
    assert len({device.trans.disp.y for device in devices}) == 1, f"{cell.name} has more than one row"
    cell.erase(min(devices, key=lambda device: device.trans.disp.x))


def cut_right_rail_tie(cell):
    # the dummy at the right end of the upper row reaches the rail bus through one via 1 a column
    layout = cell.layout()
    devices = list(cell.each_inst())
    upper = max(device.trans.disp.y for device in devices)
    dummy = max((device for device in devices if device.trans.disp.y == upper), key=lambda device: device.trans.disp.x)
    span = dummy.cell.bbox(layout.layer(*DIFF)).transformed(dummy.trans)
    vias = cell.shapes(layout.layer(*VIA))
    ties = [shape for shape in vias.each() if span.left <= shape.bbox().center().x <= span.right]
    assert len(ties) == 2, f"{cell.name}: {len(ties)} vias over the right end dummy, expected 2"
    for shape in ties:
        vias.erase(shape)


# name: (placed cell, levels flattened into the top, -1 for all, fault applied first)
VARIANTS = {
    "flat_n": ("mirror_tvc_n", 1, None),
    "flat_n_no_left_dummy": ("mirror_tvc_n", 1, drop_left_dummy),
    "flat_out_no_rail_tie": ("mirror_tvc_out", 1, cut_right_rail_tie),
    "full_n": ("mirror_tvc_n", -1, None),
    "full_n_no_left_dummy": ("mirror_tvc_n", -1, drop_left_dummy),
    "full_out_no_rail_tie": ("mirror_tvc_out", -1, cut_right_rail_tie),
}


def make(source, folder, variant):
    name, levels, fault = VARIANTS[variant]
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(TOP)
    cell = layout.cell(name)
    if fault:
        fault(cell)
    instance = next(instance for instance in top.each_inst() if instance.cell_index == cell.cell_index())
    instance.flatten(levels)
    layout.prune_cell(cell.cell_index(), -1)
    path = folder / variant / f"{TOP}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv):
    if len(argv) < 2:
        print("usage: make_flat_cases.py TVC.gds FOLDER [VARIANT ...]", file=sys.stderr)
        return 2
    source, folder = Path(argv[0]), Path(argv[1])
    for variant in argv[2:] or VARIANTS:
        print(make(source, folder, variant))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

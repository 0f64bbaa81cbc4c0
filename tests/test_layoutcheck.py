import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from petrel.layoutcheck import (CAPM, DIFF, LI1, LICON, MCON, MET1, NSDM, NWELL, POLY, POLY_RES, PSDM,
                                TAP, main)

ROOT = Path(__file__).resolve().parents[1]
UNIT_PITCH = 3500
RING_WIDTH = 800
CLEARANCE = 1000
ROW_PITCH = 6000
GAP_Y = 1000         # the cut in the right side of an open ring, beside the first row
ISLAND_PITCH = 20000


def draw_contact(box, x, y):
    box(LICON, x - 85, y - 85, x + 85, y + 85)
    box(LI1, x - 150, y - 150, x + 150, y + 150)
    box(MCON, x - 85, y - 85, x + 85, y + 85)


def draw_unit(box, x, y, kind):
    """Two fingers on one diffusion; D and F tie everything to one plate (at a row end, D's plate
    is strapped to the ring), A ties only the gates, and X ties only source and drain."""
    box(DIFF, x, y, x + 2500, y + 2000)
    for k in range(3):
        draw_contact(box, x + 250 + 1000 * k, y + 1000)
    for k in range(2):
        left = x + 500 + 1000 * k
        box(POLY, left, y - 300, left + 500, y + 2600)
        draw_contact(box, left + 250, y + 2400)
    plates = {"D": (y, y + 2600), "F": (y, y + 2600), "A": (y + 2200, y + 2600), "X": (y + 800, y + 1200)}
    low, high = plates[kind]
    box(MET1, x, low, x + 2500, high)


RESISTOR_PITCH = 1500


def draw_resistor(box, x, kind):
    """A poly bar with its body marked; D and F tie both heads to one plate (at a row end, D's
    plate is strapped to the ring), U leaves them apart."""
    box(POLY, x, -200, x + 350, 2500)
    box(POLY_RES, x, 500, x + 350, 1800)
    for y in (150, 2150):
        draw_contact(box, x + 175, y)
    if kind in "DF":
        box(MET1, x, 0, x + 350, 2300)
    else:
        box(MET1, x, 0, x + 350, 300)
        box(MET1, x, 2000, x + 350, 2300)


def ring_outer(rows=("DAAD",)):
    """Outer edges of the ring around these rows."""
    width = max([len(row) * UNIT_PITCH for row in rows] + [10000])
    return (-CLEARANCE - RING_WIDTH, -300 - CLEARANCE - max(len(rows) - 1, 0) * ROW_PITCH - RING_WIDTH,
            width + CLEARANCE + RING_WIDTH, 2600 + CLEARANCE + RING_WIDTH)


def well_around(rows=("DAAD",), left=2000, bottom=2000, right=2000, top=2000):
    """One n-well box reaching past the ring's outer edges by the given amounts."""
    x0, y0, x1, y1 = ring_outer(rows)
    return [(x0 - left, y0 - bottom, x1 + right, y1 + top)]


def frame_hole(rows=("DAAD",), inside=330):
    x0, y0, x1, y1 = ring_outer(rows)
    return x0 + RING_WIDTH + inside, y0 + RING_WIDTH + inside, x1 - RING_WIDTH - inside, y1 - RING_WIDTH - inside


def well_frame(rows=("DAAD",), inside=330, islands=()):
    """An n-well under the ring reaching inside past its inner edge by the given amount, with a
    hole within, and islands of n-well in that hole."""
    hole = frame_hole(rows, inside)
    x0, y0, x1, y1 = well_around(rows)[0]
    return [(x0, y0, x1, hole[1]), (x0, hole[3], x1, y1), (x0, hole[1], hole[0], hole[3]),
            (hole[2], hole[1], x1, hole[3])] + list(islands)


def draw_ring(box, inner, layers, gap=0, strips=()):
    """Tap ring of RING_WIDTH around inner, cut at GAP_Y on the right by gap, with a contact at
    its lower left corner."""
    x0, y0, x1, y1 = inner
    for layer in layers:
        box(layer, x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y0)
        box(layer, x0 - RING_WIDTH, y1, x1 + RING_WIDTH, y1 + RING_WIDTH)
        box(layer, x0 - RING_WIDTH, y0, x0, y1)
        box(layer, x1, y0, x1 + RING_WIDTH, GAP_Y)
        box(layer, x1, GAP_Y + gap, x1 + RING_WIDTH, y1)
        for strip in strips:
            box(layer, x0, strip, x1, strip + 500)
    draw_contact(box, x0 - RING_WIDTH // 2, y0)
    box(MET1, x0 - RING_WIDTH, y0 - 300, x0, y0 + 300)


def end_dummies(rows, resistors):
    """(kind, x, y, height, width) of the plate strap of each unit at a row end."""
    ends = []
    for number, row in enumerate(rows):
        y = -number * ROW_PITCH + 1700
        ends.append((row[0], 0, y, 400, 2500))
        if len(row) > 1:
            ends.append((row[-1], (len(row) - 1) * UNIT_PITCH, y, 400, 2500))
    if resistors:
        ends.append((resistors[0], 0, 1000, 300, 350))
        if len(resistors) > 1:
            ends.append((resistors[-1], (len(resistors) - 1) * RESISTOR_PITCH, 1000, 300, 350))
    return ends


def draw_cell(layout, top, shift=0, rows=("DAAD",), ring=True, gap=0, stray=None, well=False, implant=PSDM,
              label="VSS", resistors="", plates=(), outer_label=None, tie_outer=False):
    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.Box(x0 + shift, y0, x1 + shift, y1))

    def text(name, x, y):
        top.shapes(layout.layer(68, 5)).insert(db.Text(name, x + shift, y))

    # rows, each below the one before
    for number, row in enumerate(rows):
        for index, kind in enumerate(row):
            draw_unit(box, index * UNIT_PITCH, -number * ROW_PITCH, kind)
    if stray is not None:
        draw_unit(box, 0, stray, "A")
    for index, kind in enumerate(resistors):
        draw_resistor(box, index * RESISTOR_PITCH, kind)
    for x, y in plates:
        box(CAPM, x, y, x + 2000, y + 2000)

    # ring with tap strips between rows, and any second p+ ring around it
    x0, y0, x1, y1 = ring_outer(rows)
    inner = (x0 + RING_WIDTH, y0 + RING_WIDTH, x1 - RING_WIDTH, y1 - RING_WIDTH)
    layers = (TAP,) if implant is None else (TAP, implant)
    if ring:
        strips = [-number * ROW_PITCH + 3900 for number in range(1, len(rows))]
        draw_ring(box, inner, layers, gap, strips)
        if label:
            text(label, inner[0] - RING_WIDTH // 2, inner[1])
    if outer_label:
        around = (x0 - CLEARANCE, y0 - CLEARANCE, x1 + CLEARANCE, y1 + CLEARANCE)
        draw_ring(box, around, (TAP, PSDM))
        text(outer_label, around[0] - RING_WIDTH // 2, around[1])

    # end dummies strapped out to a ring side
    reach = RING_WIDTH + CLEARANCE if tie_outer else 0
    for kind, x, y, height, width in end_dummies(rows, resistors):
        if kind != "D" or not ring:
            continue
        side = inner[0] - RING_WIDTH // 2 - reach if x == 0 else inner[2] + RING_WIDTH // 2 + reach
        box(MET1, min(side, x), y, max(side, x + width), y + height)
        draw_contact(box, side, y + height // 2)

    if well is True:
        well = well_around(rows)
    for x0, y0, x1, y1 in well or ():
        box(NWELL, x0, y0, x1, y1)


def write_cell(folder, name="cell", **options):
    return write_cells(folder, [options], name)


def write_cells(folder, cells, name="cell"):
    """Cells drawn side by side, ISLAND_PITCH apart, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for number, options in enumerate(cells):
        draw_cell(layout, top, **{"shift": number * ISLAND_PITCH, **options})
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(capsys, path):
    status = main([str(path)])
    return status, capsys.readouterr().out


@pytest.mark.parametrize("well, implant", [(False, PSDM), (True, NSDM)])
def test_row_with_ring_and_dummies_passes(tmp_path, capsys, well, implant):
    status, out = run(capsys, write_cell(tmp_path, well=well, implant=implant))
    assert status == 0
    assert out == ("layoutcheck: cell: pass "
                   "(ring closed around 8 gates; 1 row with dummies at both ends)\n")


def test_ring_with_one_grid_step_gap_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, gap=5))
    assert status == 1 and "8 NMOS gates not inside a closed p+ tap ring" in out


def test_no_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, ring=False))
    assert status == 1 and "not inside a closed p+ tap ring" in out


@pytest.mark.parametrize("stray", [20000, 3000])
def test_device_outside_ring_fails(tmp_path, capsys, stray):
    status, out = run(capsys, write_cell(tmp_path, stray=stray))
    assert status == 1 and "2 NMOS gates not inside" in out


def test_pmos_in_p_tap_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, well=True))
    assert status == 1 and "8 PMOS gates not inside a closed n+ tap ring" in out


@pytest.mark.parametrize("row, end", [("AAD", "left"), ("DAA", "right")])
def test_row_without_end_dummy_fails(tmp_path, capsys, row, end):
    status, out = run(capsys, write_cell(tmp_path, rows=(row,)))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL row at y=1.0 um has no dummy at its {end} end\n"


def test_two_rows_in_one_ring_pass(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=("DAAD", "DAD")))
    assert status == 0 and "ring closed around 14 gates; 2 rows with dummies at both ends" in out


def test_second_row_without_end_dummy_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=("DAAD", "DAA")))
    assert status == 1
    assert out == "layoutcheck: cell: FAIL row at y=-5.0 um has no dummy at its right end\n"


def test_dummy_with_gate_on_other_net_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=("XAAD",)))
    assert status == 1 and "left end" in out and "right end" not in out


def test_single_unit_needs_no_dummy(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=("A",)))
    assert status == 0
    assert out == "layoutcheck: cell: pass (ring closed around 2 gates; no row of two or more units)\n"


def test_bare_closed_ring_passes(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=()))
    assert status == 0 and "pass (closed tap loop, no devices)" in out


def test_bare_open_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=(), gap=5))
    assert status == 1 and "no closed tap loop" in out


def test_missing_file_fails(tmp_path):
    command = [sys.executable, "-m", "petrel.layoutcheck", str(tmp_path / "cell.gds")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "layoutcheck: cell: FAIL no such file" in result.stdout


# plain text, and a gds header cut off after its first record
@pytest.mark.parametrize("content, message", [
    (b"not a layout\n", "is not a GDS file"),
    (b"\x00\x06\x00\x02\x02\x58\x00\x1c", "cannot be read"),
])
def test_garbled_file_fails(tmp_path, capsys, content, message):
    path = tmp_path / "cell.gds"
    path.write_bytes(content)
    status, out = run(capsys, path)
    assert status == 1 and message in out


def test_oasis_named_gds_fails(tmp_path, capsys):
    path = write_cell(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.write(str(tmp_path / "cell.oas"))
    status, out = run(capsys, (tmp_path / "cell.oas").rename(path))
    assert status == 1 and "is not a GDS file" in out


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_cell(tmp_path, name="other").rename(tmp_path / "mirror.gds")
    status, out = run(capsys, path)
    assert status == 1 and "has no top cell mirror" in out


def test_one_failing_file_fails_the_run(tmp_path, capsys):
    status = main([str(write_cell(tmp_path)), str(tmp_path / "absent.gds")])
    first, second = capsys.readouterr().out.splitlines()
    assert status == 1 and ": pass (" in first and ": FAIL no such file" in second


@pytest.mark.parametrize("rows", [(), ("DAAD",)])
def test_ring_without_port_label_fails(tmp_path, capsys, rows):
    status, out = run(capsys, write_cell(tmp_path, rows=rows, label=None))
    assert status == 1 and "tied to no port label" in out


# resistor rows and MiM plates, in a ring with no transistor

@pytest.mark.parametrize("resistors", ["DUUD", "DUD"])
def test_resistor_row_with_end_dummies_passes(tmp_path, capsys, resistors):
    status, out = run(capsys, write_cell(tmp_path, rows=(), resistors=resistors))
    assert status == 0
    assert out == (f"layoutcheck: cell: pass (ring closed around {len(resistors)} resistor bodies; "
                   "1 row with dummies at both ends)\n")


@pytest.mark.parametrize("resistors, end", [("UUD", "left"), ("DUU", "right")])
def test_resistor_row_without_end_dummy_fails(tmp_path, capsys, resistors, end):
    status, out = run(capsys, write_cell(tmp_path, rows=(), resistors=resistors))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL resistor row at y=1.15 um has no dummy at its {end} end\n"


def test_resistor_row_without_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=(), resistors="DUUD", ring=False))
    assert status == 1 and "4 resistor bodies not inside a closed p+ tap ring" in out


def test_resistor_in_n_tap_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=(), resistors="DUD", implant=NSDM))
    assert status == 1 and "3 resistor bodies not inside a closed p+ tap ring" in out


def test_mim_plates_inside_ring_pass(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, rows=(), plates=[(0, 0), (4000, 0)]))
    assert status == 0
    assert out == ("layoutcheck: cell: pass (ring closed around 2 MiM top plates; "
                   "no row of two or more units)\n")


@pytest.mark.parametrize("plates", [[(0, 0), (0, 20000)], [(0, 20000), (0, 0)]])
def test_mim_plate_outside_ring_fails(tmp_path, capsys, plates):
    status, out = run(capsys, write_cell(tmp_path, rows=(), plates=plates))
    assert status == 1 and "1 MiM top plates not inside a closed p+ tap ring (one at x=1.0, y=21.0 um)" in out


# n-well under the n+ taps, and the wells of the pmos units

def n_cell(**options):
    return {"implant": NSDM, "label": "VDD", **options}


SHORT = "1 n+ taps not over one unbroken n-well reaching 0.33 um past the tap (well short at "


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_well_at_kit_enclosure_passes(tmp_path, capsys, side):
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=well_around(**{side: 330}))))
    assert status == 0, out


@pytest.mark.parametrize("side, spot", [("left", "x=-2.128, y=1.15 um"), ("bottom", "x=7.0, y=-2.428 um"),
                                        ("right", "x=16.127, y=1.15 um"), ("top", "x=7.0, y=4.727 um")])
def test_well_one_grid_step_short_fails(tmp_path, capsys, side, spot):
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=well_around(**{side: 325}))))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL {SHORT}{spot})\n"


@pytest.mark.parametrize("inside", [330, 335])
def test_well_with_hole_at_kit_enclosure_passes(tmp_path, capsys, inside):
    status, out = run(capsys, write_cell(tmp_path, **n_cell(rows=(), well=well_frame((), inside))))
    assert status == 0 and "pass (closed tap loop, no devices)" in out


def test_well_with_hole_one_grid_step_short_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, **n_cell(rows=(), well=well_frame((), 325))))
    assert status == 1 and SHORT in out


def test_well_pulled_back_from_one_side_fails(tmp_path, capsys):
    well = well_around(right=-RING_WIDTH)
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=well)))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL {SHORT}x=15.565, y=1.15 um)\n"


def test_well_split_under_ring_side_fails(tmp_path, capsys):
    x0, y0, x1, y1 = well_around()[0]
    left = ring_outer()[0]
    well = [(x0, y0, left + 100, y1), (left + 1100, y0, x1, y1)]
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=well)))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL {SHORT}x=-1.2, y=1.15 um)\n"


def test_well_split_between_units_fails(tmp_path, capsys):
    x0, y0, x1, y1 = well_around()[0]
    well = [(x0, y0, 2500, y1), (3500, y0, x1, y1)]
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=well)))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL {SHORT}x=3.0, y=-1.7 um)\n"


# each cell in an n-well of its own; the one named pulled back from its right side
@pytest.mark.parametrize("short, spot", [(0, "x=15.565"), (1, "x=35.565")])
def test_one_of_two_wells_short_fails(tmp_path, capsys, short, spot):
    cells = [n_cell(well=well_around(right=-RING_WIDTH if k == short else 2000)) for k in range(2)]
    status, out = run(capsys, write_cells(tmp_path, cells))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL {SHORT}{spot}, y=1.15 um)\n"


def test_n_tap_without_well_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, **n_cell(rows=())))
    assert status == 1 and f"{SHORT}x=5.0, y=1.15 um)" in out


LEFT_ISLAND = (-300, -600, 6250, 2900)
RIGHT_ISLAND = (6750, -600, 13300, 2900)
BRIDGE = 400


def joined(island, side):
    """An island widened on one side until it overlaps the well under the ring by BRIDGE."""
    x0, y0, x1, y1 = island
    left, _, right, _ = frame_hole()
    if side == "left":
        return (left - BRIDGE, y0, x1, y1)
    return (x0, y0, right + BRIDGE, y1)


def test_pmos_islands_joined_to_tied_well_pass(tmp_path, capsys):
    islands = [joined(LEFT_ISLAND, "left"), joined(RIGHT_ISLAND, "right")]
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=well_frame(islands=islands))))
    assert status == 0, out


def test_pmos_island_inside_ring_without_tap_fails(tmp_path, capsys):
    well = well_frame(islands=[LEFT_ISLAND, RIGHT_ISLAND])
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=well)))
    assert status == 1
    assert out == ("layoutcheck: cell: FAIL 4 PMOS units not inside an n-well that holds an n+ tap tied to a "
                   "port label (one at x=1.25, y=1.0 um)\n")


# one island joined to the well under the ring, the other left apart
@pytest.mark.parametrize("side, spot", [("left", "x=8.25"), ("right", "x=1.25")])
def test_one_pmos_island_without_tap_fails(tmp_path, capsys, side, spot):
    left, right = LEFT_ISLAND, RIGHT_ISLAND
    if side == "left":
        left = joined(left, "left")
    else:
        right = joined(right, "right")
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=well_frame(islands=[left, right]))))
    assert status == 1
    assert out == ("layoutcheck: cell: FAIL 2 PMOS units not inside an n-well that holds an n+ tap tied to a "
                   f"port label (one at {spot}, y=1.0 um)\n")


def test_pmos_well_tied_by_unlabelled_tap_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=True, label=None)))
    assert status == 1
    assert "4 PMOS units not inside an n-well that holds an n+ tap tied to a port label" in out
    assert "tied to no port label" in out


def test_pmos_well_with_unimplanted_tap_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, **n_cell(well=True, implant=None)))
    assert status == 1
    assert "4 PMOS units not inside an n-well that holds an n+ tap tied to a port label" in out


# dummies on the net of their ring

@pytest.mark.parametrize("row, end", [("FAAD", "left"), ("DAAF", "right")])
def test_dummy_shorted_off_ring_net_fails(tmp_path, capsys, row, end):
    status, out = run(capsys, write_cell(tmp_path, rows=(row,)))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL row at y=1.0 um has its {end} end dummy off the net of its tap ring\n"


def test_pmos_dummy_shorted_off_ring_net_fails(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, **n_cell(rows=("DAAF",), well=True)))
    assert status == 1
    assert out == "layoutcheck: cell: FAIL row at y=1.0 um has its right end dummy off the net of its tap ring\n"


@pytest.mark.parametrize("resistors, end", [("FUUD", "left"), ("DUUF", "right")])
def test_resistor_dummy_shorted_off_ring_net_fails(tmp_path, capsys, resistors, end):
    status, out = run(capsys, write_cell(tmp_path, rows=(), resistors=resistors))
    assert status == 1
    assert out == ("layoutcheck: cell: FAIL resistor row at y=1.15 um has its "
                   f"{end} end dummy off the net of its tap ring\n")


def test_dummies_on_inner_of_two_rings_pass(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, outer_label="VSUB"))
    assert status == 0, out


def test_dummies_on_outer_of_two_rings_fail(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, outer_label="VSUB", tie_outer=True))
    assert status == 1
    assert out == ("layoutcheck: cell: FAIL row at y=1.0 um has its left end dummy off the net of its tap ring; "
                   "row at y=1.0 um has its right end dummy off the net of its tap ring\n")


def test_dummy_with_rail_label_but_apart_from_ring_fails(tmp_path, capsys):
    path = write_cell(tmp_path, rows=("FAAD",))
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(68, 5)).insert(db.Text("VSS", 1250, 1000))
    layout.write(str(path))
    status, out = run(capsys, path)
    assert status == 1 and "row at y=1.0 um has its left end dummy off the net of its tap ring" in out


def test_dummies_without_ring_fail(tmp_path, capsys):
    status, out = run(capsys, write_cell(tmp_path, ring=False))
    assert status == 1
    assert "has its left end dummy in no closed tap ring" in out
    assert "has its right end dummy in no closed tap ring" in out


# rows at one y in rings side by side, each ring's row checked at both of its ends

def test_rows_in_two_rings_at_one_y_pass(tmp_path, capsys):
    status, out = run(capsys, write_cells(tmp_path, [{}, {}]))
    assert status == 0
    assert out == "layoutcheck: cell: pass (ring closed around 16 gates; 2 rows with dummies at both ends)\n"


# the left ring's row without its right dummy, or the right ring's without its left, with either ring
# drawn first
@pytest.mark.parametrize("rows, end", [(("DAA", "DAAD"), "right"), (("DAAD", "AAD"), "left")])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_inner_end_of_two_rings_without_dummy_fails(tmp_path, capsys, rows, end, order):
    cells = [{"rows": (rows[k],), "shift": k * ISLAND_PITCH} for k in order]
    status, out = run(capsys, write_cells(tmp_path, cells))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL row at y=1.0 um has no dummy at its {end} end\n"


def test_single_unit_ring_between_two_rows_fails(tmp_path, capsys):
    cells = [{"rows": ("DAD",)}, {"rows": ("A",)}, {"rows": ("DAD",)}]
    status, out = run(capsys, write_cells(tmp_path, cells))
    assert status == 1
    assert out == ("layoutcheck: cell: FAIL row at y=1.0 um has no dummy at its left end; "
                   "row at y=1.0 um has no dummy at its right end\n")


def test_unit_at_row_y_outside_every_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write_cells(tmp_path, [{}, {"rows": ("A",), "ring": False}]))
    assert status == 1
    assert out == ("layoutcheck: cell: FAIL 2 NMOS gates not inside a closed p+ tap ring (one at x=20.75, y=1.0 um); "
                   "row at y=1.0 um has no dummy at its left end; row at y=1.0 um has no dummy at its right end\n")


def test_resistor_rows_in_two_rings_at_one_y_pass(tmp_path, capsys):
    cells = [{"rows": (), "resistors": "DUUD"}] * 2
    status, out = run(capsys, write_cells(tmp_path, cells))
    assert status == 0
    assert out == ("layoutcheck: cell: pass (ring closed around 8 resistor bodies; "
                   "2 rows with dummies at both ends)\n")


@pytest.mark.parametrize("resistors, end", [(("DUU", "DUUD"), "right"), (("DUUD", "UUD"), "left")])
def test_inner_end_of_two_resistor_rings_without_dummy_fails(tmp_path, capsys, resistors, end):
    cells = [{"rows": (), "resistors": resistors[0]}, {"rows": (), "resistors": resistors[1]}]
    status, out = run(capsys, write_cells(tmp_path, cells))
    assert status == 1
    assert out == f"layoutcheck: cell: FAIL resistor row at y=1.15 um has no dummy at its {end} end\n"


# blocks: a top cell that places cells which hold cells, as the converter places its primitives

def write_block(folder, cells, top_labels=True, own_unit=False, name="block", flat=(), in_top=()):
    """Each cell of options drawn in a body cell under a placed cell, ISLAND_PITCH apart, or drawn
    straight into the placed cell (numbers in flat) or into the top (numbers in in_top); the top
    labels each ring's net at the spot where the body labels it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for number, options in enumerate(cells):
        shift = number * ISLAND_PITCH
        if number in in_top:
            draw_cell(layout, top, **{"shift": shift, **options})
        else:
            placed = layout.create_cell(f"part{number}")
            if number in flat:
                draw_cell(layout, placed, **options)
            else:
                body = layout.create_cell(f"body{number}")
                draw_cell(layout, body, **options)
                placed.insert(db.CellInstArray(body.cell_index(), db.Trans()))
            top.insert(db.CellInstArray(placed.cell_index(), db.Trans(shift, 0)))
        x0, y0, _, _ = ring_outer(options.get("rows", ("DAAD",)))
        if top_labels:
            top.shapes(layout.layer(68, 5)).insert(db.Text("VSS", shift + x0 + RING_WIDTH // 2, y0 + RING_WIDTH))
    if own_unit:
        draw_unit(lambda layer, *box: top.shapes(layout.layer(*layer)).insert(db.Box(*box)),
                  len(cells) * ISLAND_PITCH, 0, "A")
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def test_single_unit_rings_at_one_y_pass_in_a_block(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{"rows": ("A",)}] * 3))
    assert status == 0
    assert out == ("layoutcheck: block: pass (ring closed around 6 gates in 3 placed cells; "
                   "no row of two or more units)\n")


def test_the_same_rings_drawn_flat_fail(tmp_path, capsys):
    status, out = run(capsys, write_cells(tmp_path, [{"rows": ("A",)}] * 3))
    assert status == 1 and "row at y=1.0 um has no dummy at its left end" in out


def test_rows_of_placed_cells_pass(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{}, {"rows": ("A",)}, {"rows": ("DAAD", "DAD")}]))
    assert status == 0
    assert out == ("layoutcheck: block: pass (ring closed around 24 gates in 3 placed cells; "
                   "3 rows with dummies at both ends)\n")


# the row without its dummy in the first or in the last placed cell
@pytest.mark.parametrize("cells, part, end", [
    ([{"rows": ("DAA",)}, {}], "part0", "right"),
    ([{}, {"rows": ("AAD",)}], "part1", "left"),
])
def test_placed_row_without_end_dummy_fails(tmp_path, capsys, cells, part, end):
    status, out = run(capsys, write_block(tmp_path, cells))
    assert status == 1
    assert out == f"layoutcheck: block: FAIL {part}: row at y=1.0 um has no dummy at its {end} end\n"


def test_placed_cell_without_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{}, {"rows": ("A",), "ring": False}]))
    assert status == 1
    assert out == ("layoutcheck: block: FAIL 2 NMOS gates not inside a closed p+ tap ring "
                   "(one at x=20.75, y=1.0 um)\n")


def test_block_ring_tied_only_to_a_label_of_its_cell_fails(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{}, {}], top_labels=False))
    assert status == 1 and out.count("is tied to no port label") == 2


def test_block_device_of_its_own_outside_a_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{"rows": ("DAD",)}], own_unit=True))
    assert status == 1
    assert out == ("layoutcheck: block: FAIL 2 NMOS gates not inside a closed p+ tap ring "
                   "(one at x=20.75, y=1.0 um)\n")


def test_placed_cell_with_units_and_no_row_fails(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{}, {"rows": ("A", "A")}]))
    assert status == 1
    assert out == "layoutcheck: block: FAIL part1: 2 transistor units but no row of two or more\n"


# placed cells drawn flat, with no cell of their own under them

def test_single_unit_rings_at_one_y_pass_in_flat_placed_cells(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{"rows": ("A",)}] * 3, flat=(0, 1, 2)))
    assert status == 0
    assert out == ("layoutcheck: block: pass (ring closed around 6 gates in 3 placed cells; "
                   "no row of two or more units)\n")


def test_flat_placed_row_without_end_dummy_fails(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{}, {"rows": ("AAD",)}], flat=(1,)))
    assert status == 1
    assert out == "layoutcheck: block: FAIL part1: row at y=1.0 um has no dummy at its left end\n"


# a cell drawn straight into the top of a block, checked as its top level

def test_row_drawn_in_the_top_passes(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{}, {}], in_top=(1,)))
    assert status == 0
    assert out == ("layoutcheck: block: pass (ring closed around 16 gates in 2 placed cells; "
                   "2 rows with dummies at both ends)\n")


@pytest.mark.parametrize("cell, message", [
    ({"rows": ("DAA",)}, "row at y=1.0 um has no dummy at its right end"),
    ({"rows": (), "resistors": "UUD"}, "resistor row at y=1.15 um has no dummy at its left end"),
    ({"rows": ("A", "A")}, "2 transistor units but no row of two or more"),
])
def test_top_level_without_end_dummy_or_row_fails(tmp_path, capsys, cell, message):
    status, out = run(capsys, write_block(tmp_path, [{}, cell], in_top=(1,)))
    assert status == 1
    assert out == f"layoutcheck: block: FAIL block (top level): {message}\n"


@pytest.mark.xfail(strict=True, reason="the top level is searched as one part, so single units in rings "
                                       "of their own at one height are taken for islands of one row")
def test_single_unit_rings_at_one_y_pass_in_the_top(tmp_path, capsys):
    status, out = run(capsys, write_block(tmp_path, [{"rows": ("A",)}] * 3, in_top=(1, 2)))
    assert status == 0, out


# the converter with a mirror flattened into its top cell, from tests/cases/layoutcheck_flat/

CONVERTER = ROOT / "build" / "gds" / "tvc.gds"
MAKE_FLAT_CASES = ROOT / "tests" / "cases" / "layoutcheck_flat" / "make_flat_cases.py"
TOP_LEVEL_ROW = r"layoutcheck: tvc: FAIL tvc \(top level\): row at y=-?[\d.]+ um has "


@pytest.fixture(scope="module")
def flat_cases(tmp_path_factory):
    assert CONVERTER.is_file(), "build the layout first (make layouts)"
    folder = tmp_path_factory.mktemp("layoutcheck_flat")
    made = subprocess.run([sys.executable, str(MAKE_FLAT_CASES), str(CONVERTER), str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return folder


@pytest.mark.parametrize("variant", ["flat_n", "full_n"])
def test_converter_with_mirror_flattened_reads_as_the_original(flat_cases, capsys, variant):
    status, original = run(capsys, CONVERTER)
    assert status == 0 and " placed cells; " in original
    status, out = run(capsys, flat_cases / variant / "tvc.gds")
    assert status == 0
    assert out == original


@pytest.mark.parametrize("variant, fault", [
    ("flat_n_no_left_dummy", "no dummy at its left end"),
    ("full_n_no_left_dummy", "no dummy at its left end"),
    ("flat_out_no_rail_tie", "its right end dummy off the net of its tap ring"),
    ("full_out_no_rail_tie", "its right end dummy off the net of its tap ring"),
])
def test_converter_with_faulty_flattened_mirror_fails(flat_cases, capsys, variant, fault):
    status, out = run(capsys, flat_cases / variant / "tvc.gds")
    assert status == 1
    assert re.fullmatch(TOP_LEVEL_ROW + re.escape(fault) + "\n", out), out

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


def draw_contact(box, x, y):
    box(LICON, x - 85, y - 85, x + 85, y + 85)
    box(LI1, x - 150, y - 150, x + 150, y + 150)
    box(MCON, x - 85, y - 85, x + 85, y + 85)


def draw_unit(box, x, y, kind):
    """Two fingers on one diffusion; D ties everything to one plate, A ties only the gates,
    and X ties only source and drain."""
    box(DIFF, x, y, x + 2500, y + 2000)
    for k in range(3):
        draw_contact(box, x + 250 + 1000 * k, y + 1000)
    for k in range(2):
        left = x + 500 + 1000 * k
        box(POLY, left, y - 300, left + 500, y + 2600)
        draw_contact(box, left + 250, y + 2400)
    plates = {"D": (y, y + 2600), "A": (y + 2200, y + 2600), "X": (y + 800, y + 1200)}
    low, high = plates[kind]
    box(MET1, x, low, x + 2500, high)


RESISTOR_PITCH = 1500


def draw_resistor(box, x, kind):
    """A poly bar with its body marked; D ties both heads to one plate, U leaves them apart."""
    box(POLY, x, -200, x + 350, 2500)
    box(POLY_RES, x, 500, x + 350, 1800)
    for y in (150, 2150):
        draw_contact(box, x + 175, y)
    if kind == "D":
        box(MET1, x, 0, x + 350, 2300)
    else:
        box(MET1, x, 0, x + 350, 300)
        box(MET1, x, 2000, x + 350, 2300)


def write_cell(folder, rows=("DAAD",), ring=True, gap=0, stray=None, well=False, implant=PSDM,
               name="cell", label="VSS", resistors="", plates=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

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

    # ring with tap strips between rows
    width = max([len(row) * UNIT_PITCH for row in rows] + [10000])
    x0, y0 = -CLEARANCE, -300 - CLEARANCE - max(len(rows) - 1, 0) * ROW_PITCH
    x1, y1 = width + CLEARANCE, 2600 + CLEARANCE
    if ring:
        for layer in (TAP, implant):
            box(layer, x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y0)
            box(layer, x0 - RING_WIDTH, y1, x1 + RING_WIDTH, y1 + RING_WIDTH)
            box(layer, x0 - RING_WIDTH, y0, x0, y1)
            box(layer, x1, y0, x1 + RING_WIDTH, GAP_Y)
            box(layer, x1, GAP_Y + gap, x1 + RING_WIDTH, y1)
            for number in range(1, len(rows)):
                strip = -number * ROW_PITCH + 3900
                box(layer, x0, strip, x1, strip + 500)
        draw_contact(box, x0 - RING_WIDTH // 2, y0)
        box(MET1, x0 - RING_WIDTH, y0 - 300, x0, y0 + 300)
        if label:
            top.shapes(layout.layer(68, 5)).insert(db.Text(label, x0 - RING_WIDTH // 2, y0))
    if well:
        box(NWELL, x0 - 2000, y0 - 2000, x1 + 2000, y1 + 2000)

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

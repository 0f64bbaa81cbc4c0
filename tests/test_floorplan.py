import klayout.db as db
import pytest

from petrel.floorplan import CELL_GAP, Floorplan, FloorplanError, Instance

PIN = (69, 20)
PIN_TEXT = (69, 5)


def cell_gds(folder, name, pins=(("A", 0, 0),), plates=(), unlabelled_metal=False):
    """A 10 x 4 um cell with a metal 2 pad under each labelled pin, and any metal plates."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 10000, 4000))
    for text, x, y in pins:
        if not unlabelled_metal:
            top.shapes(layout.layer(*PIN)).insert(db.Box(x + 500, y + 500, x + 2500, y + 1500))
        top.shapes(layout.layer(*PIN_TEXT)).insert(db.Text(text, x + 1500, y + 1000))
    for layer, box in plates:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def place(folder, gap, name="part", nets=None, **options):
    path = cell_gds(folder, name, **options)
    nets = {"A": "N1"} if nets is None else nets
    return [Instance("x1", name, path, 0, 0, dict(nets)), Instance("x2", name, path, 10000 + gap, 0, dict(nets))]


def test_cells_at_the_gap_are_apart(tmp_path):
    Floorplan("block", place(tmp_path, CELL_GAP), {})


# either cell too near, listed first or second
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cells_one_step_nearer_than_the_gap_fail(tmp_path, order):
    cells = place(tmp_path, CELL_GAP - 5)
    with pytest.raises(FloorplanError, match="stand less than 2.5 um apart"):
        Floorplan("block", [cells[k] for k in order], {})


def test_overlapping_cells_fail(tmp_path):
    with pytest.raises(FloorplanError, match="x1 and x2 stand less than"):
        Floorplan("block", place(tmp_path, -3000), {})


def test_port_without_label_fails(tmp_path):
    with pytest.raises(FloorplanError, match="port B of part has no label"):
        Floorplan("block", place(tmp_path, CELL_GAP, nets={"A": "N1", "B": "N2"}), {})


def test_label_on_no_metal_fails(tmp_path):
    with pytest.raises(FloorplanError, match="label A lies on no metal2"):
        Floorplan("block", place(tmp_path, CELL_GAP, unlabelled_metal=True), {})


def test_missing_cell_file_fails(tmp_path):
    cells = place(tmp_path, CELL_GAP)
    cells[1].gds = tmp_path / "absent.gds"
    with pytest.raises(Exception):
        Floorplan("block", cells, {})


def test_two_pins_reach_one_track(tmp_path):
    plan = Floorplan("block", place(tmp_path, CELL_GAP), {})
    plan.tracks = {"N1": 12000}
    plan.route()
    shapes = plan.routes["N1"].shapes
    assert sum(1 for layer, _ in shapes if layer == "via2") == 2
    columns = [rect for layer, rect in shapes if layer == "metal4"]
    assert len(columns) == 2 and all(rect.y1 >= 12000 for rect in columns)
    track = plan.track_rect("N1")
    assert track.x0 <= min(r.x0 for r in columns) and track.x1 >= max(r.x1 for r in columns)


def test_a_pin_near_its_track_drops_in_metal3(tmp_path):
    plan = Floorplan("block", place(tmp_path, CELL_GAP), {})
    plan.tracks = {"N1": 4500}
    plan.route()
    assert not [rect for layer, rect in plan.routes["N1"].shapes if layer == "metal4"]


def test_pin_under_a_metal4_plate_finds_no_column(tmp_path):
    # a third cell above the two draws metal 4 across every lane between the pins and the track
    cells = place(tmp_path, CELL_GAP)
    blocker = cell_gds(tmp_path, "shield", pins=(), plates=[((71, 20), (-40000, 0, 60000, 10000))])
    cells.append(Instance("x3", "shield", blocker, 0, 4000 + CELL_GAP, {}))
    plan = Floorplan("block", cells, {})
    plan.tracks = {"N1": 12000}
    with pytest.raises(FloorplanError, match=r"x\d.A \(N1\) at .* finds no free column to its track"):
        plan.route()


def test_track_without_pin_fails(tmp_path):
    plan = Floorplan("block", place(tmp_path, CELL_GAP), {})
    plan.tracks = {"N1": 12000, "N9": 14000}
    with pytest.raises(FloorplanError, match="net N9 has a track but no pin"):
        plan.route()

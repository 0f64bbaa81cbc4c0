import sys
from pathlib import Path

import klayout.db as db

# sky130 gds layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
NSDM = (93, 44)
PSDM = (94, 20)
CAPM = (89, 44)

GDS_HEADER = b"\x00\x06\x00\x02"
ROW_TOLERANCE_UM = 0.05
WELL_TAP_ENCLOSURE_UM = 0.33   # diff/tap.19, n-well overlap of a thick-oxide n+ tap


class CheckError(Exception):
    """A cell that cannot be checked, which therefore fails."""


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file {path}")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    # klayout guesses the format, so a stray oasis or dxf file would read without complaint
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
    top = layout.cell(path.stem)
    if top is None:
        raise CheckError(f"{path} has no top cell {path.stem}")
    return layout, top


def region(top, layer):
    return db.Region(top.begin_shapes_rec(top.layout().layer(*layer)))


def holes(taps):
    """Each hole of each merged tap polygon, one region per hole."""
    result = []
    for polygon in taps.merged().each():
        for index in range(polygon.holes()):
            result.append(db.Region(db.Polygon(list(polygon.each_point_hole(index)))))
    return result


def unenclosed(gates, loops):
    for loop in loops:
        gates = gates.not_inside(loop)
    return gates


def where(polygon, dbu):
    centre = polygon.bbox().center()
    return f"x={round(centre.x * dbu, 3)}, y={round(centre.y * dbu, 3)} um"


def check_ring(top, gates):
    tap = region(top, TAP)
    nwell = region(top, NWELL)
    p_loops = holes(tap & region(top, PSDM))
    problems = []
    pmos = gates.overlapping(nwell)
    nmos = gates.not_overlapping(nwell)
    for kind, devices, loops, label in (
            ("NMOS gates", nmos, p_loops, "p+"),
            ("PMOS gates", pmos, holes(tap & region(top, NSDM)), "n+"),
            ("resistor bodies", region(top, POLY_RES).merged(), p_loops, "p+"),
            ("MiM top plates", region(top, CAPM).merged(), p_loops, "p+")):
        loose = unenclosed(devices, loops)
        if not loose.is_empty():
            first = next(iter(loose.each()))
            problems.append(f"{loose.count()} {kind} not inside a closed {label} tap ring "
                            f"(one at {where(first, top.layout().dbu)})")

    # bare guard-ring cell
    if devices_of(top, gates) == [] and not holes(tap & (region(top, PSDM) + region(top, NSDM))):
        problems.append("no devices and no closed tap loop")
    return problems


def labelled_net(l2n, layers, polygon):
    net = l2n.probe_net(layers["tap"], inner_point(polygon))
    return net is not None and bool(net.name)


def check_wells(layout, top, gates, l2n, layers):
    """Every n+ tap over one unbroken n-well, and every PMOS unit in a well that a tap ties."""
    dbu = layout.dbu
    nwell = region(top, NWELL).merged()
    wells = [db.Region(polygon) for polygon in nwell.each()]
    n_taps = (region(top, TAP) & region(top, NSDM)).merged()
    margin = round(WELL_TAP_ENCLOSURE_UM / dbu)
    problems = []

    # n+ taps; the merged well covers a tap only from one polygon, and a split leaves its gap
    # uncovered, so coverage alone finds both pull-backs and splits
    short = []
    for tap in n_taps.each():
        missing = db.Region(tap).sized(margin) - nwell
        if not missing.is_empty():
            short.append(next(iter(missing.each())))
    if short:
        problems.append(f"{len(short)} n+ taps not over one unbroken n-well reaching "
                        f"{WELL_TAP_ENCLOSURE_UM} um past the tap (well short at {where(short[0], dbu)})")

    # pmos units
    tied = [well for well in wells
            if any(labelled_net(l2n, layers, tap) for tap in n_taps.overlapping(well).each())]
    pmos = region(top, DIFF).merged().interacting(gates.overlapping(nwell))
    loose = [unit for unit in pmos.each()
             if not any((db.Region(unit) - well).is_empty() for well in tied)]
    if loose:
        problems.append(f"{len(loose)} PMOS units not inside an n-well that holds an n+ tap tied to a port label "
                        f"(one at {where(loose[0], dbu)})")
    return problems


def devices_of(top, gates):
    """Counted devices of a cell, as text: gates, resistor bodies and MiM top plates."""
    found = []
    for count, one, many in ((gates.count(), "gate", "gates"),
                             (region(top, POLY_RES).merged().count(), "resistor body", "resistor bodies"),
                             (region(top, CAPM).merged().count(), "MiM top plate", "MiM top plates")):
        if count:
            found.append(f"1 {one}" if count == 1 else f"{count} {many}")
    return found


def extract(layout, top):
    """Connectivity from diffusion and poly up to metal 4."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = {"diff": DIFF, "tap": TAP, "poly": POLY, "licon": LICON, "li1": LI1, "mcon": MCON, "met1": MET1,
             "via": VIA, "met2": MET2, "via2": VIA2, "met3": MET3, "via3": VIA3, "met4": MET4, "capm": CAPM}
    names["poly_drawn"] = names.pop("poly")
    layers = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in names.items()}
    layers["sd"] = layers["diff"] - layers["poly_drawn"]
    l2n.register(layers["sd"], "sd")
    # a resistor's body does not join its two heads
    layers["poly"] = layers["poly_drawn"] - l2n.make_layer(layout.layer(*POLY_RES), "poly_res")
    l2n.register(layers["poly"], "poly")
    # a via 3 on a MiM top plate meets the plate, not the metal 3 bottom plate under it
    layers["via3_m3"] = layers["via3"] - layers["capm"]
    l2n.register(layers["via3_m3"], "via3_m3")

    stack = [("sd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li1"),
             ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
             ("via2", "met3"), ("met3", "via3_m3"), ("via3_m3", "met4"), ("capm", "via3"), ("via3", "met4")]
    for name in sorted({name for pair in stack for name in pair}):
        l2n.connect(layers[name])
    for lower, upper in stack:
        l2n.connect(layers[lower], layers[upper])
    for name, layer in LABELS.items():
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(*layer), f"{name}_label"))
    l2n.extract_netlist()
    return l2n, layers


def inner_point(polygon):
    # the box centre of a trapezoid with horizontal parallel edges lies inside it
    return polygon.decompose_trapezoids()[0].bbox().center()


def nets(l2n, layer, pieces):
    result = set()
    for polygon in pieces.each():
        net = l2n.probe_net(layer, inner_point(polygon))
        result.add(None if net is None else net.cluster_id)
    return result


def one_net(found):
    return next(iter(found)) if len(found) == 1 and None not in found else None


def dummy_net(unit, gates, poly, l2n, layers):
    """The one net of a unit whose gates and diffusion pieces all lie on it, else None."""
    shape = db.Region(unit)
    return one_net(nets(l2n, layers["poly"], gates & shape) | nets(l2n, layers["sd"], shape - poly))


def innermost(unit, loops):
    """Index of the smallest closed tap loop whose hole holds the whole unit, else None."""
    shape = db.Region(unit)
    return next((index for index, loop in enumerate(loops) if (shape - loop[1]).is_empty()), None)


def lines(units, tolerance):
    """Units grouped by the y centre of their diffusion, each group ordered left to right."""
    groups = []
    for unit in sorted(units, key=lambda u: u.bbox().center().y):
        y = unit.bbox().center().y
        if groups and y - groups[-1][-1].bbox().center().y <= tolerance:
            groups[-1].append(unit)
        else:
            groups.append([unit])
    return [sorted(group, key=lambda u: u.bbox().center().x) for group in groups]


def rows(units, tolerance, loops):
    """Each line of two or more units split by the innermost closed tap loop around its units, as
    (loop, units left to right) with loop None outside every loop."""
    result = []
    for line in lines(units, tolerance):
        if len(line) < 2:
            continue
        # a one-unit piece still needs its dummies, because it is an island of a longer row
        pieces = {}
        for unit in line:
            pieces.setdefault(innermost(unit, loops), []).append(unit)
        result += [(None if index is None else loops[index], piece) for index, piece in pieces.items()]
    return result


def ring_nets(top, l2n, layers):
    """Each hole of each closed tap loop with the loop's net, smallest hole first."""
    loops = []
    for polygon in region(top, TAP).merged().each():
        net = l2n.probe_net(layers["tap"], inner_point(polygon))
        for hole in holes(db.Region(polygon)):
            loops.append((hole.area(), hole, None if net is None else net.cluster_id))
    return sorted(loops, key=lambda loop: loop[0])


def end_problems(groups, net_of, kind, dbu):
    problems = []
    for ring, row in groups:
        y = round(row[0].bbox().center().y * dbu, 3)
        for end, unit in (("left", row[0]), ("right", row[-1])):
            net = net_of(unit)
            if net is None:
                problems.append(f"{kind} at y={y} um has no dummy at its {end} end")
            elif ring is None:
                problems.append(f"{kind} at y={y} um has its {end} end dummy in no closed tap ring")
            elif net != ring[2]:
                problems.append(f"{kind} at y={y} um has its {end} end dummy off the net of its tap ring")
    return problems


def check_dummies(layout, top, gates, l2n, layers):
    """Rows of two or more transistor units or resistor bodies, each with a dummy at both ends."""
    tolerance = ROW_TOLERANCE_UM / layout.dbu
    poly = region(top, POLY)
    loops = ring_nets(top, l2n, layers)
    units = list(region(top, DIFF).merged().interacting(gates).each())
    mos_rows = rows(units, tolerance, loops)
    problems = end_problems(mos_rows, lambda unit: dummy_net(unit, gates, poly, l2n, layers), "row", layout.dbu)

    heads = poly - region(top, POLY_RES)
    bodies = list(region(top, POLY_RES).merged().each())
    res_rows = rows(bodies, tolerance, loops)
    problems += end_problems(
        res_rows, lambda body: tied_off_net(body, heads, l2n, layers), "resistor row", layout.dbu)
    return problems, len(mos_rows) + len(res_rows)


def tied_off_net(body, heads, l2n, layers):
    """The one net of both heads of a resistor body, else None."""
    touching = heads & db.Region(body).sized(1)
    return one_net(nets(l2n, layers["poly"], touching)) if touching.count() == 2 else None


def check_ties(layout, top, l2n, layers):
    """Every closed tap loop must be on a net that carries a port label."""
    problems = []
    for polygon in region(top, TAP).merged().each():
        if polygon.holes() == 0:
            continue
        net = l2n.probe_net(layers["tap"], inner_point(polygon))
        if net is None or not net.name:
            problems.append(f"tap ring at {where(polygon, layout.dbu)} is tied to no port label")
    return problems


def placed_cells(top):
    """The cells that a block places, or [] for a primitive.

    A primitive places only the kit's bare device cells, which hold neither cells nor a tap. A block
    places cells that hold cells, or cells drawn flat with a closed tap ring of their own. Rows are
    sought in each placed cell, because in a block two rings that stand at one height are no row.
    """
    layout = top.layout()
    children = [layout.cell(index) for index in top.each_child_cell()]
    return [child for child in children if child.child_cells() or holes(region(child, TAP))]


def blocks_and_cells(top):
    """The blocks down from top, top first, and the cells that they place.

    A block may place blocks, whose own cells and top levels are then checked as the block's are. A placed
    cell counts as a block when it places two or more cells of its own; one that wraps a single drawn
    cell is checked whole, under its own name.
    """
    blocks, cells, stack = [top], [], placed_cells(top)
    while stack:
        cell = stack.pop(0)
        inner = placed_cells(cell)
        if len(inner) > 1:
            blocks.append(cell)
            stack += inner
        else:
            cells.append(cell)
    return blocks, cells


def top_level(top, placed):
    """The top's own shapes and the kit device cells that it places directly, as one more cell.

    A placed cell flattened into the block leaves its ring and wiring among the top's shapes and its
    devices there or in kit device cells placed by the top, so these are searched for rows together.
    """
    layout = top.layout()
    part = layout.create_cell(f"{top.name} (top level)")
    for layer in layout.layer_indexes():
        part.shapes(layer).insert(top.shapes(layer))
    kept = {cell.cell_index() for cell in placed}
    for instance in top.each_inst():
        if instance.cell_index not in kept:
            part.insert(instance.cell_inst)
    part.flatten(True)
    return part


def rowless(layout, cell, gates):
    """Two or more transistor units, or two or more resistor bodies, with no row among them."""
    tolerance = ROW_TOLERANCE_UM / layout.dbu
    problems = []
    for kind, units in (("transistor units", region(cell, DIFF).merged().interacting(gates)),
                        ("resistor bodies", region(cell, POLY_RES).merged())):
        found = list(units.each())
        if len(found) > 1 and all(len(line) < 2 for line in lines(found, tolerance)):
            problems.append(f"{len(found)} {kind} but no row of two or more")
    return problems


def gates_of(top):
    return region(top, POLY) & region(top, DIFF)


def check(path):
    """Problems found in one cell, and a summary for a pass."""
    layout, top = read_top(path)
    placed = placed_cells(top)
    problems = []
    count = 0
    parts = []
    if placed:
        blocks, cells = blocks_and_cells(top)
        owns = [top_level(block, placed_cells(block)) for block in blocks]
        parts = cells + [own for own in owns if devices_of(own, gates_of(own))]
        for cell in parts:
            cell.flatten(True)
            part_gates = gates_of(cell)
            l2n, layers = extract(layout, cell)
            found, rows_found = check_dummies(layout, cell, part_gates, l2n, layers)
            found += rowless(layout, cell, part_gates)
            problems += [f"{cell.name}: {problem}" for problem in found]
            count += rows_found
        for own in owns:
            layout.delete_cell(own.cell_index())
        # only the labels of the block and of the blocks that it places name its nets
        kept = {block.cell_index() for block in blocks}
        for cell in layout.each_cell():
            if cell.cell_index() not in kept:
                for layer in LABELS.values():
                    cell.shapes(layout.layer(*layer)).clear()
    top.flatten(True)
    gates = gates_of(top)
    problems += check_ring(top, gates)
    l2n, layers = extract(layout, top)
    problems += check_wells(layout, top, gates, l2n, layers)
    if not placed:
        dummy_problems, count = check_dummies(layout, top, gates, l2n, layers)
        problems += dummy_problems
    problems += check_ties(layout, top, l2n, layers)
    devices = devices_of(top, gates)
    if not devices:
        return problems, "closed tap loop, no devices"
    devices_text = " and ".join(devices)
    if parts:
        devices_text += f" in {len(parts)} placed cells"
    if count == 0:
        return problems, f"ring closed around {devices_text}; no row of two or more units"
    rows_text = "1 row" if count == 1 else f"{count} rows"
    return problems, f"ring closed around {devices_text}; {rows_text} with dummies at both ends"


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m petrel.layoutcheck CELL.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        name = Path(path).stem
        try:
            problems, summary = check(path)
        except CheckError as error:
            problems = [str(error)]
        if problems:
            print(f"layoutcheck: {name}: FAIL {'; '.join(problems)}")
            status = 1
        else:
            print(f"layoutcheck: {name}: pass ({summary})")
    return status


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

from .floorplan import FloorplanError
from .kit import ParameterError
from .loader import load


def parts(plan):
    """(instance, cell, box) of each placed cell, largest first."""
    rows = [(inst.name, inst.cell, inst.box()) for inst in plan.instances]
    return sorted(rows, key=lambda row: -row[2].width * row[2].height)


def lengths(plan):
    """Metal of the block's own routing by net: {net: {layer: length in um}}, each shape's long side."""
    result = {}
    for net, route in plan.routes.items():
        layers = result.setdefault(net, {})
        for layer, rect in route.shapes:
            if layer.startswith("metal"):
                layers[layer] = layers.get(layer, 0.0) + max(rect.width, rect.height) / 1000
    return result


def report(block, gds):
    plan = block.floorplan(gds)
    boxes = [row[2] for row in parts(plan)]
    x0, y0 = min(b.x0 for b in boxes), min(b.y0 for b in boxes)
    x1, y1 = max(b.x1 for b in boxes), max(b.y1 for b in boxes)
    width, height = (x1 - x0) / 1000, (y1 - y0) / 1000
    lines = [f"{block.name}: {width:.2f} x {height:.2f} um = {width * height:,.0f} um2", "",
             "instance  cell              x (um)           y (um)           um2"]
    placed = 0.0
    for name, cell, box in parts(plan):
        area = box.width * box.height / 1e6
        placed += area
        lines.append(f"{name:9} {cell:16} {box.x0 / 1000:7.2f}..{box.x1 / 1000:7.2f} "
                     f"{box.y0 / 1000:7.2f}..{box.y1 / 1000:7.2f} {area:9,.0f}")
    lines += [f"placed cells {placed:,.0f} um2, {placed / (width * height):.0%} of the block", "",
              "net     track y (um)  metal3 (um)  metal4 (um)  other (um)"]
    for net, layers in sorted(lengths(plan).items(), key=lambda item: -plan.tracks[item[0]]):
        other = sum(v for k, v in layers.items() if k not in ("metal3", "metal4"))
        lines.append(f"{net:7} {plan.tracks[net] / 1000:12.2f}  {layers.get('metal3', 0):11.1f}  "
                     f"{layers.get('metal4', 0):11.1f}  {other:10.1f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m petrel.plan DESIGN.toml [GDS_FOLDER]", file=sys.stderr)
        return 2
    gds = Path(argv[1]) if len(argv) == 2 else Path("build") / "gds"
    try:
        block = load(argv[0])
        if not hasattr(block, "floorplan"):
            raise ParameterError(f"{argv[0]} is a primitive, which has no floorplan")
        print(report(block, gds))
    except (ParameterError, FloorplanError, OSError, RuntimeError) as error:
        print(f"plan: FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

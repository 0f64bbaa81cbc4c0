import re
import tomllib
from pathlib import Path

from petrel.build import load

ROOT = Path(__file__).resolve().parent.parent


def config():
    with (ROOT / "signoff" / "primitives.toml").open("rb") as stream:
        return tomllib.load(stream)


def test_every_mirror_output_has_a_mismatch_row():
    library = config()["library"]["cells"]
    outputs = set()
    for cell in library:
        primitive = load(ROOT / "designs" / f"{cell}.toml")
        if cell.startswith("mirror_"):
            stem = cell.removeprefix("mirror_")
            outputs |= {f"{stem}_out{k + 1}" for k in range(len(primitive.output_units))}

    deck = (ROOT / "benches" / "primitives" / "mirror.sp").read_text()
    printed = set(re.findall(r"^let deviation_(\w+)_pct = ", deck, re.MULTILINE))
    rows = {row["figure"].removeprefix("mirror.deviation_").removesuffix("_pct"): row
            for row in config()["spec"] if row["figure"].startswith("mirror.deviation_")}
    assert outputs and printed == outputs == set(rows)
    for row in rows.values():
        assert (row["samples"], row["statistic"], row["stretch"]) == (30, "3sigma", True)


def instances(deck):
    """Subcircuit instances of a deck: cell name to instance name."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[-1]] = words[0]
    return found


def test_every_series_array_has_each_unit_measured():
    library = config()["library"]["cells"]
    deck = (ROOT / "benches" / "primitives" / "resistors.sp").read_text()
    placed = instances(deck)
    arrays = [load(ROOT / "designs" / f"{cell}.toml") for cell in library if cell.startswith("res_")]
    assert arrays and {a.name for a in arrays} == set(placed)
    for array in arrays:
        if array.strap != "series":
            continue
        stem = placed[array.name].removeprefix("x")
        units = re.findall(rf"^let r_{stem}\[(\d+)\] = \((.*)\) / ", deck, re.MULTILINE)
        assert [int(k) for k, _ in units] == list(range(array.units))
        probed = set(re.findall(rf"v\({placed[array.name]}\.(\w+)\)", deck))
        assert probed == {node.lower() for node in array.nodes()}


def test_every_mim_is_driven_on_its_bottom_plate():
    library = config()["library"]["cells"]
    deck = (ROOT / "benches" / "primitives" / "mim.sp").read_text()
    placed = instances(deck)
    assert {cell for cell in library if cell.startswith("mim_")} == set(placed)
    for cell, instance in placed.items():
        stem = instance.removeprefix("x")
        line = next(line for line in deck.splitlines() if line.startswith(instance + " "))
        assert line.split()[1:5] == [f"top_{stem}", f"bot_{stem}", f"shield_{stem}", f"sub_{stem}"]
        assert f"Vbot_{stem} bot_{stem} 0 dc 0 ac 1" in deck


def test_every_pair_has_an_offset_row_at_the_limit():
    library = config()["library"]["cells"]
    pairs = {cell for cell in library if cell.startswith("pair_")}
    benches = {bench["name"]: bench["deck"] for bench in config()["bench"] if bench["name"].startswith("pair")}
    placed = {}
    for name, path in benches.items():
        deck = (ROOT / path).read_text()
        cells = instances(deck)
        assert len(cells) == 1, name
        cell, instance = next(iter(cells.items()))
        stem = instance.removeprefix("x")
        assert f"let offset_mv = 1000 * (v(gb_{stem}) - v(ga_{stem}))" in deck
        assert f".nodeset v(gb_{stem})=1.5 v(s_{stem})=" in deck
        placed[name] = cell
    assert pairs and pairs == set(placed.values())
    assert placed["pair"] == "pair_opamp_p"
    rows = {row["figure"]: row for row in config()["spec"] if row["figure"].startswith("pair_")}
    assert set(rows) == {f"{name}.offset_mv" for name in placed if name != "pair"}
    with (ROOT / "signoff" / "primitives.limits.toml").open("rb") as stream:
        locked = next(row for row in tomllib.load(stream)["spec"] if row["name"] == "pair_offset")
    assert locked["figure"] == "pair.offset_mv"
    for row in rows.values():
        assert (row["samples"], row["statistic"], row["max"]) == (locked["samples"], locked["statistic"], locked["max"])
        assert "stretch" not in row

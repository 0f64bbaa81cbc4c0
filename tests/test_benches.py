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

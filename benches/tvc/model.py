import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from petrel.drift import drifting_netlist, run_deck  # noqa: E402
from petrel.measures import MeasureError  # noqa: E402
from petrel.vamodel import COMPARE, ModelError, differences, model_deck, readings, table, transistor_deck  # noqa: E402


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        corner = environment["SIGNOFF_PROCESS"]
        header = environment["SIGNOFF_HEADER"]
        vdd = float(environment["SIGNOFF_VDD"])
        netlist = drifting_netlist(environment, folder)
        runs = {}
        decks = {"extracted": transistor_deck(header, netlist, COMPARE, "model: the extracted converter",
                                              flat=False, vdd=vdd),
                 "model": model_deck(header, corner, COMPARE, "model: the Verilog-A converter", flat=False, vdd=vdd)}
        for side, text in decks.items():
            runs[side] = readings(run_deck(folder, f"model_{side}", text), COMPARE, flat=False)
        rows, worst, figures = differences(runs["extracted"], runs["model"])
        (folder / "model_table.md").write_text(table(rows, worst, corner))
    except (ModelError, MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model: FAIL {error}")
        return 1
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

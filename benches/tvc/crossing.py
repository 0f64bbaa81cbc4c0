import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from petrel.drift import converter_deck, drifting_netlist, run_deck, steps  # noqa: E402
from petrel.measures import LOG, MeasureError, crossing, value  # noqa: E402

TEMPERATURES = range(0, 101, 10)


def deck(environment, netlist):
    body = []
    for temperature, lines in steps(TEMPERATURES):
        body += lines + ["tran 2u 1m", f"meas tran crossing_{temperature:03d} when v(vramp)=v(vsen) rise=1"]
    return converter_deck(environment, netlist, "crossing: VRAMP over Vsen from 0 to 100 C, with R's declared "
                          "temperature coefficient", body, ramp=True)


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        netlist = drifting_netlist(environment, folder)
        printed = run_deck(folder, "crossing", deck(environment, netlist))
        lines = [f"crossing_{t:03d} = {value(printed, f'crossing_{t:03d}'):.9g}" for t in TEMPERATURES]
        (folder / LOG).write_text("\n".join(lines) + "\n")
        figures = crossing(folder)
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"crossing: FAIL {error}")
        return 1
    for line in lines:
        print(line)
    for name, figure in figures.items():
        print(f"{name} = {float(figure):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

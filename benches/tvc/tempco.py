import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from petrel.drift import converter_deck, drifting_netlist, run_deck, steps  # noqa: E402
from petrel.measures import MeasureError, tempco, value  # noqa: E402
from petrel.trim import TRIM, errors, read_decoding  # noqa: E402

TEMPERATURES = range(0, 101, 10)


def probe(name):
    return ["op", f"let {name} = 1000 * v(vsen)", f"print {name}"]


def deck(environment, netlist):
    body = []
    # flat R, as ngspice simulates it
    for temperature in TEMPERATURES:
        body += [f"option temp={temperature:g}"] + probe(f"flat_{temperature:03d}")

    # R with its coefficient, then Vsen at the one-point trim's 27 C and at the corner's own temperature
    for temperature, lines in steps(TEMPERATURES):
        body += lines + probe(f"drift_{temperature:03d}")
    for _, lines in steps([TRIM]):
        body += lines + probe("vsen_027_mv")
    corner = float(environment["SIGNOFF_TEMP"])
    for _, lines in steps([corner]):
        body += lines + probe("vsen_mv")

    return converter_deck(environment, netlist, "tempco: Vsen from 0 to 100 C, with R flat and with R's "
                          "declared temperature coefficient", body)


def trace(folder, printed, prefix, name):
    """Vsen against temperature, in volts, as a two-column file for the fit."""
    rows = [f"{t:g} {value(printed, f'{prefix}_{t:03d}') / 1000:.9g}" for t in TEMPERATURES]
    (folder / name).write_text("\n".join(rows) + "\n")
    return tempco(folder, name)


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        constants = read_decoding(ROOT / "views" / "tvc_decoding.toml")
        netlist = drifting_netlist(environment, folder)
        printed = run_deck(folder, "tempco", deck(environment, netlist))
        drift = trace(folder, printed, "drift", "tempco.dat")
        flat = trace(folder, printed, "flat", "tempco_flat.dat")
        figures = {"slope_mv_per_c": drift["slope_mv_per_c"], "fit_error_c": drift["fit_error_c"],
                   "slope_flat_mv_per_c": flat["slope_mv_per_c"], "fit_error_flat_c": flat["fit_error_c"],
                   "vsen_mv": value(printed, "vsen_mv"), "vsen_027_mv": value(printed, "vsen_027_mv")}
        sweep = [value(printed, f"drift_{t:03d}") for t in TEMPERATURES]
        figures |= errors(list(TEMPERATURES), sweep, figures["vsen_027_mv"], constants)
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"tempco: FAIL {error}")
        return 1
    for name, figure in figures.items():
        print(f"{name} = {float(figure):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

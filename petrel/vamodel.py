import argparse
import csv
import datetime
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .drift import TC1, TC2, factor, parametrised, run_deck
from .measures import MeasureError, value

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
RUNS = VIEWS / "tvc_model_runs.csv"
COEFFICIENTS = VIEWS / "tvc_coefficients.vams"
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# the model's corner parameter counts in this order
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDD = 3.3
RELEASE = 20e-6
CRAMP = 11.39e-12
REFERENCE = 27.0
REFERENCE_LINE = 27

# characterisation
FIT = {"temperatures": range(0, 101, 5), "line": (0, 27, 100), "supplies": (3.0, 3.6),
       "ramp": (0, 25, 50, 75, 100), "levels": (50, 100, 200, 300, 400, 500, 600, 700),
       "step": "0.2u", "solver": ""}

# comparison with the extracted netlist, at temperatures, supplies and levels that FIT never holds;
# its crossings run with KLU at 2 us, because the wiring resistors made them ten times slower
COMPARE = {"temperatures": tuple(2.5 + 10 * k for k in range(10)) + (97.5,), "line": (13, 63),
           "supplies": (3.15, 3.45), "ramp": (12.5, 62.5, 87.5), "levels": (150, 450, 650),
           "step": "2u", "solver": ".option klu\n"}
QUANTITIES = ("vsen", "idd", "ibias")

# signoff runs its benches with these settings; without hsa the kit's ss and ff models move Vsen 0.14 mV at 0 C
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

LOAD = "".join(f"xload_{k} load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8\n" for k in range(4))

DECK = """{title}
.include {header}
{definition}
Vsupply vdd 0 {vdd:g}
Vrst rst 0 pwl(0 {vdd:g} 20u {vdd:g} 20.1u 0)
{instance} vdd 0 vsen vramp rst ibias {cell}
* IBIAS into the op-amp's bias diode through a 0 V source that reads it
Vload ibias load 0
{load}{nodeset}{solver}.control
set num_threads=1
set numdgt=10
{body}
.endc
.end
"""


class ModelError(Exception):
    """A characterisation or comparison that cannot give its figures, which therefore fails."""


def tag(temperature):
    """Temperature in a name, to a tenth of a degree: 12.5 C gives 012p5, -5 C gives m005p0."""
    text = f"{abs(temperature):05.1f}"
    if abs(float(text) - abs(temperature)) > 1e-9:
        raise ModelError(f"{temperature} C cannot be named to a tenth of a degree")
    return ("m" if temperature < 0 else "") + text.replace(".", "p")


def supply_tag(volts):
    return f"{volts:.2f}".replace(".", "v")


def body(plan, flat=True):
    """Control lines: operating points over temperature, the supply's ends, and the ramp's crossings."""
    lines = []
    if flat:
        for temperature in plan["temperatures"]:
            lines += [f"option temp={temperature:g}", "op"] + probe(f"flat_{{}}_{tag(temperature)}")

    def step(temperature):
        return [f"alterparam rdrift = {factor(temperature):.9g}", "reset", f"option temp={temperature:g}"]

    for temperature in plan["temperatures"]:
        lines += step(temperature) + ["op"] + probe(f"drift_{{}}_{tag(temperature)}")
    for temperature in plan["line"]:
        for volts in plan["supplies"]:
            lines += step(temperature) + [f"alter vsupply dc = {volts:g}", "op"]
            lines += probe(f"line_{{}}_{supply_tag(volts)}_{tag(temperature)}")
    for temperature in plan["ramp"]:
        lines += step(temperature) + [f"tran {plan['step']} 0.8m"]
        for level in plan["levels"]:
            lines.append(f"meas tran cross_{level:03d}_{tag(temperature)} when v(vramp)={level / 1000:g} rise=1")
    return lines


def probe(pattern):
    vectors = [pattern.format(quantity) for quantity in QUANTITIES]
    return [f"let {vectors[0]} = v(vsen)", f"let {vectors[1]} = -i(vsupply)", f"let {vectors[2]} = i(vload)",
            "print " + " ".join(vectors)]


def transistor_deck(header, netlist, plan, title, flat=True, vdd=VDD):
    return DECK.format(title=title, header=header, definition=f".include {netlist}", vdd=vdd, instance="xtvc",
                       cell="tvc", load=LOAD, nodeset=f".nodeset v(xtvc.pg)={vdd - 0.9:g} v(xtvc.ng)=0.65\n",
                       solver=plan["solver"], body="\n".join(body(plan, flat)))


def model_deck(header, corner, plan, title, flat=True, vdd=VDD):
    if corner not in CORNERS:
        raise ModelError(f"the model has no coefficient set for corner {corner!r}")
    # rdrift is declared so that the bench's alterparam lines run, though the model follows rtc instead
    definition = f".param rdrift=1\n.model tvc_va petrel_tvc corner={CORNERS.index(corner)}"
    return DECK.format(title=title, header=header, definition=definition, vdd=vdd, instance="Ntvc", cell="tvc_va",
                       load=LOAD, nodeset="", solver=plan["solver"], body="\n".join(body(plan, flat)))


def number(printed, name):
    try:
        return value(printed, name)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def names(plan, flat=True):
    """Every name that a run of plan prints, operating points first, then crossings."""
    points = []
    for kind in (["flat"] if flat else []) + ["drift"]:
        for temperature in plan["temperatures"]:
            points += [f"{kind}_{quantity}_{tag(temperature)}" for quantity in QUANTITIES]
    for temperature in plan["line"]:
        for volts in plan["supplies"]:
            points += [f"line_{quantity}_{supply_tag(volts)}_{tag(temperature)}" for quantity in QUANTITIES]
    crossings = [f"cross_{level:03d}_{tag(temperature)}" for temperature in plan["ramp"] for level in plan["levels"]]
    return points, crossings


def readings(printed, plan, flat=True):
    """Every figure of one run by name; crossing times from the reset's release."""
    points, crossings = names(plan, flat)
    values = {name: number(printed, name) for name in points}
    for name in crossings:
        time = number(printed, name) - RELEASE
        if not time > 0:
            raise ModelError(f"{name} lies at or before the reset's release")
        values[name] = time
    return values


# comparison of the model with the extracted netlist

FIGURES = {"vsen": ("vsen_diff_mv", "mV"), "cross": ("crossing_diff_pct", "%"), "current": ("current_diff_pct", "%")}


def group(name):
    if name.startswith("cross_"):
        return "cross"
    if "_vsen_" in name:
        return "vsen"
    return "current"


def differences(transistor, model):
    """Each point's difference, model less transistor, in the unit of its figure, and each figure's worst point."""
    if set(transistor) != set(model):
        raise ModelError("the two runs do not hold the same points: "
                         + ", ".join(sorted(set(transistor) ^ set(model))))
    rows = []
    for name in sorted(transistor):
        reference, result = transistor[name], model[name]
        kind = group(name)
        if kind == "vsen":
            difference = 1000 * (result - reference)
        else:
            if reference == 0:
                raise ModelError(f"{name} is zero in the extracted netlist, so it has no relative difference")
            difference = 100 * (result - reference) / abs(reference)
        rows.append((kind, name, reference, result, difference))
    worst = {}
    for kind in FIGURES:
        mine = [row for row in rows if row[0] == kind]
        if not mine:
            raise ModelError(f"the runs hold no {kind} point")
        worst[kind] = max(mine, key=lambda row: abs(row[4]))
    figures = {FIGURES[kind][0]: abs(row[4]) for kind, row in worst.items()}
    return rows, worst, figures


def table(rows, worst, corner):
    lines = [f"Model against the extracted converter at {corner}, R's coefficient on both sides", "",
             "| point | extracted | model | difference |", "| --- | --- | --- | --- |"]
    for kind, name, reference, result, difference in rows:
        unit = FIGURES[kind][1]
        mark = " (worst)" if worst[kind][1] == name else ""
        lines.append(f"| {name} | {reference:.6g} | {result:.6g} | {difference:+.4g} {unit}{mark} |")
    return "\n".join(lines) + "\n"


# characterisation

def header_file(folder, corner):
    path = Path(folder) / f"header_{corner}.spice"
    path.write_text(f".lib {MODELS} {corner}\n.option reltol=1e-5\n.temp 27\n")
    return path.name


def characterise(netlist, folder, jobs=1):
    """Rows of (corner, name, value) from the extracted netlist with R's coefficient at each corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist_drift.spice").write_text(parametrised(Path(netlist).read_text()))
    (folder / ".spiceinit").write_text(SPICEINIT)

    def corner_run(corner):
        deck = transistor_deck(header_file(folder, corner), "netlist_drift.spice", FIT,
                               f"characterisation of the converter at {corner}")
        try:
            printed = run_deck(folder, f"characterise_{corner}", deck)
        except MeasureError as error:
            raise ModelError(str(error)) from None
        print(f"characterised {corner}", flush=True)
        return readings(printed, FIT)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = dict(zip(CORNERS, pool.map(corner_run, CORNERS)))
    return [(corner, name, runs[corner][name]) for corner in CORNERS for name in sorted(runs[corner])]


def write_runs(rows, path, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python3 -m petrel.vamodel characterise: {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "name", "value"])
        for corner, name, value in rows:
            writer.writerow([corner, name, f"{value:.10g}"])


def read_runs(path):
    """The note and, for each corner, its figures by name."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise ModelError(f"{path} does not begin with the line that names its generator")
    note = lines[0].split(": ", 1)[-1]
    reader = csv.reader(lines[1:])
    if next(reader, None) != ["corner", "name", "value"]:
        raise ModelError(f"{path} has no header row corner,name,value")
    runs = {}
    for line, row in enumerate(reader, start=3):
        if len(row) != 3 or row[0] not in CORNERS:
            raise ModelError(f"{path}:{line}: cannot read {row}")
        try:
            figure = float(row[2])
        except ValueError:
            raise ModelError(f"{path}:{line}: {row[2]!r} is not a number") from None
        if not math.isfinite(figure):
            raise ModelError(f"{path}:{line}: {row[2]!r} is not finite")
        runs.setdefault(row[0], {})[row[1]] = figure
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise ModelError(f"{path} has no runs at {', '.join(missing)}")
    return note, runs


# fit

def thermal_voltage(temperature):
    return 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19


def polynomial(temperatures, values, degree):
    """Coefficients from the constant term up, in the offset from 27 C."""
    offsets = np.asarray(temperatures, dtype=float) - REFERENCE
    return list(np.polynomial.polynomial.polyfit(offsets, np.asarray(values, dtype=float), degree))


def evaluate(coefficients, temperature):
    return float(np.polynomial.polynomial.polyval(temperature - REFERENCE, coefficients))


def ramp_line(values, temperature, levels):
    """Slope in V/s and the voltage at the release, from the crossing times of one temperature."""
    times = [values[f"cross_{level:03d}_{tag(temperature)}"] for level in levels]
    slope, start = np.polyfit(times, [level / 1000 for level in levels], 1)
    return float(slope), float(start)


@dataclass
class Coefficients:
    vsen: list
    nsen: float
    kv: list
    ramp: list
    cfeed: float
    bias: list
    core: list
    kbias: float
    kcore: float


def fit_corner(values, plan=FIT):
    temperatures = list(plan["temperatures"])
    drift = [values[f"drift_vsen_{tag(t)}"] for t in temperatures]
    flat = [values[f"flat_vsen_{tag(t)}"] for t in temperatures]
    vsen = polynomial(temperatures, drift, 3)

    # nsen turns R's share of the coefficient into Vsen: flat = drift + nsen vt ln(factor)
    basis = np.array([thermal_voltage(t) * math.log(factor(t)) for t in temperatures])
    nsen = float(np.dot(basis, np.subtract(flat, drift)) / np.dot(basis, basis))

    low, high = plan["supplies"]
    kv_points = [(values[f"line_vsen_{supply_tag(high)}_{tag(t)}"] - values[f"line_vsen_{supply_tag(low)}_{tag(t)}"])
                 / (high - low) for t in plan["line"]]
    kv = polynomial(plan["line"], kv_points, 1)

    # the switch's charge at release sets the ramp's start; cfeed then loads the ramp too
    slopes, starts = zip(*(ramp_line(values, t, plan["levels"]) for t in plan["ramp"]))
    start = float(np.mean(starts))
    cfeed = -start * CRAMP / (VDD + start)
    ramp = polynomial(plan["ramp"], [s * (CRAMP + cfeed) for s in slopes], 2)

    bias = polynomial(temperatures, [values[f"drift_ibias_{tag(t)}"] for t in temperatures], 2)
    core = polynomial(temperatures, [values[f"drift_idd_{tag(t)}"] - values[f"drift_ibias_{tag(t)}"]
                                     - evaluate(ramp, t) for t in temperatures], 2)

    def relative(quantity):
        top = values[f"line_{quantity}_{supply_tag(high)}_{tag(REFERENCE_LINE)}"]
        bottom = values[f"line_{quantity}_{supply_tag(low)}_{tag(REFERENCE_LINE)}"]
        return (top - bottom) / (high - low) / ((top + bottom) / 2)

    kbias = relative("ibias")
    ibias_27 = (values[f"line_ibias_{supply_tag(high)}_{tag(REFERENCE_LINE)}"]
                + values[f"line_ibias_{supply_tag(low)}_{tag(REFERENCE_LINE)}"]) / 2
    idd_slope = (values[f"line_idd_{supply_tag(high)}_{tag(REFERENCE_LINE)}"]
                 - values[f"line_idd_{supply_tag(low)}_{tag(REFERENCE_LINE)}"]) / (high - low)
    bias_slope = kbias * ibias_27
    kcore = (idd_slope - bias_slope) / evaluate(core, REFERENCE_LINE)
    return Coefficients(vsen, nsen, kv, ramp, cfeed, bias, core, kbias, kcore)



def vams(note, fits):
    lines = ["// generated by python3 -m petrel.vamodel fit from views/tvc_model_runs.csv; do not edit",
             f"// runs: {note}",
             f"fit_tc1 = {TC1:.6e};",
             f"fit_tc2 = {TC2:.6e};"]
    for index, corner in enumerate(CORNERS):
        fit = fits[corner]
        keyword = "if" if index == 0 else "else if"
        lines.append(f"{keyword} (corner == {index}) begin")
        assignments = [(f"vsen{k}", c) for k, c in enumerate(fit.vsen)] + [("nsen", fit.nsen)]
        assignments += [(f"kv{k}", c) for k, c in enumerate(fit.kv)]
        assignments += [(f"ramp{k}", c) for k, c in enumerate(fit.ramp)] + [("cfeed", fit.cfeed)]
        assignments += [(f"bias{k}", c) for k, c in enumerate(fit.bias)]
        assignments += [(f"core{k}", c) for k, c in enumerate(fit.core)]
        assignments += [("kbias", fit.kbias), ("kcore", fit.kcore)]
        lines += [f"    {name} = {float(value):.9e};" for name, value in assignments]
        lines.append("end")
    return "\n".join(lines) + "\n"


def fit(runs_path=RUNS, out=COEFFICIENTS):
    note, runs = read_runs(runs_path)
    try:
        fits = {corner: fit_corner(runs[corner]) for corner in CORNERS}
    except KeyError as error:
        raise ModelError(f"{runs_path} has no {error.args[0]}") from None
    Path(out).write_text(vams(note, fits))
    return fits


def extract(folder):
    folder = Path(folder)
    result = subprocess.run(["signoff", "extract", "signoff/tvc.toml", "tvc", "--to", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    netlist = folder / "tvc.spice"
    if result.returncode or not netlist.is_file():
        raise ModelError(f"signoff extract failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    return netlist


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    if result.returncode:
        raise ModelError("git cannot name the commit of this run")
    return result.stdout.strip() + (" with uncommitted changes" if dirty.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m petrel.vamodel")
    parser.add_argument("step", choices=["characterise", "fit"])
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, one ngspice each")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "characterise":
            netlist = extract(Path(arguments.folder) / "extracted")
            rows = characterise(netlist, Path(arguments.folder) / "runs", arguments.jobs)
            note = (f"extracted converter, five corners, R's declared coefficient, on "
                    f"{datetime.date.today().isoformat()} at commit {commit()}")
            write_runs(rows, RUNS, note)
        fit()
    except (ModelError, MeasureError, OSError) as error:
        print(f"vamodel: FAIL {error}")
        return 1
    print(f"wrote {COEFFICIENTS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from petrel.measures import MeasureError, read_log, read_trace, value
from petrel.trim import read_decoding, readings

TRIMS = ("trim_one_point_c", "trim_two_point_c", "trim_one_point_decoded_c", "trim_two_point_decoded_c")
SAMPLE = re.compile(r"tt_sample_(\d+)$")
BIN_MV = 1.0


def sample_folders(runs):
    folder = Path(runs) / "spec" / "tempco"
    if not folder.is_dir():
        raise MeasureError(f"no such folder {folder}")
    found = {int(match[1]): path for path in folder.iterdir() if (match := SAMPLE.match(path.name))}
    if not found:
        raise MeasureError(f"{folder} holds no tt_sample_ runs")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MeasureError(f"{folder} lacks samples among 1 to {max(found)}")
    return [found[number] for number in sorted(found)], folder / "tt"


def one_run(folder, constants):
    """What the tempco bench printed for one run, and the temperature each trim reads at each step."""
    printed = read_log(folder, "command.log")
    figures = {name: value(printed, name, "command.log") for name in ("vsen_mv", "vsen_027_mv", *TRIMS)}
    temperature, vsen = read_trace(folder, "tempco.dat", 11, "temperature")
    read = readings(temperature, 1000 * vsen, figures["vsen_027_mv"], constants)
    return figures, temperature, 1000 * vsen, {name: read[name] - temperature for name in TRIMS}


def collect(runs, out, seconds, commit, expected=None, decoding=None):
    runs, out = Path(runs), Path(out)
    constants = read_decoding(decoding) if decoding else read_decoding()
    folders, nominal = sample_folders(runs)
    if expected is not None and len(folders) != expected:
        raise MeasureError(f"{len(folders)} samples found, {expected} expected")
    values = runs / "spec" / "values.csv"
    if not values.is_file():
        raise MeasureError(f"no such file {values}")

    rows, error_steps, temperature = [], {name: [] for name in TRIMS}, None
    for number, folder in enumerate(folders, start=1):
        figures, steps, vsen, found = one_run(folder, constants)
        if temperature is not None and not np.array_equal(steps, temperature):
            raise MeasureError(f"{folder} sweeps other temperatures than sample 1")
        temperature = steps
        for name in TRIMS:
            error_steps[name].append(found[name])
        rows.append([number, *(f"{figures[name]:.6g}" for name in ("vsen_mv", *TRIMS)),
                     *(f"{v:.4f}" for v in vsen)])
    _, _, _, nominal_errors = one_run(nominal, constants)

    out.mkdir(parents=True, exist_ok=True)
    header = ["sample", "vsen_mv", *TRIMS, *(f"vsen_{t:03.0f}_mv" for t in temperature)]
    with open(out / "samples.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)

    vsen = np.array([float(row[1]) for row in rows])
    low, high = math.floor(vsen.min() / BIN_MV) * BIN_MV, math.ceil(vsen.max() / BIN_MV) * BIN_MV
    edges = np.arange(low, high + BIN_MV / 2, BIN_MV)
    counts, _ = np.histogram(vsen, edges)
    with open(out / "histogram.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["from_mv", "to_mv", "samples"])
        writer.writerows([f"{a:g}", f"{b:g}", count] for a, b, count in zip(edges[:-1], edges[1:], counts))
    shutil.copyfile(values, out / "values.csv")

    summary = {}
    for name in TRIMS:
        worst = np.array([float(row[1 + TRIMS.index(name) + 1]) for row in rows])
        spread = 3 * np.std(np.array(error_steps[name]), axis=0, ddof=1)
        summary[name] = {"worst": worst.max(), "mean": worst.mean(), "nominal": np.max(np.abs(nominal_errors[name])),
                         "mismatch_3sigma": spread.max(), "at": temperature[np.argmax(spread)]}
    lines = [f"# written by python3 -m petrel.mc500 from {runs}", 'command = "make mc500"',
             f'date = "{date.today().isoformat()}"', f'commit = "{commit}"', f"seconds = {seconds}", f"cores = {len(os.sched_getaffinity(0))}",
             f"samples = {len(rows)}", f"vsen_mean_mv = {vsen.mean():.6g}"]
    for name, figures in summary.items():
        lines += ["", f"[{name.removesuffix('_c')}]", f"worst_c = {figures['worst']:.4g}", f"mean_c = {figures['mean']:.4g}",
                  f"nominal_c = {figures['nominal']:.4g}", f"mismatch_3sigma_c = {figures['mismatch_3sigma']:.4g}",
                  f"mismatch_3sigma_at_c = {figures['at']:g}"]
    (out / "run.toml").write_text("\n".join(lines) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m petrel.mc500")
    parser.add_argument("runs")
    parser.add_argument("out")
    parser.add_argument("--seconds", type=int, required=True)
    parser.add_argument("--commit")
    parser.add_argument("--samples", type=int)
    args = parser.parse_args(argv)
    commit = args.commit or subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                           text=True).stdout.strip() or "unknown"
    try:
        summary = collect(args.runs, args.out, args.seconds, commit, args.samples)
    except (MeasureError, OSError) as error:
        print(f"mc500: FAIL {error}", file=sys.stderr)
        return 1
    for name, figures in summary.items():
        print(f"{name}: worst {figures['worst']:.4g} C, 3 sigma of mismatch {figures['mismatch_3sigma']:.4g} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())

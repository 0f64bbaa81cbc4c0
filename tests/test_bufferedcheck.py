import csv
from pathlib import Path

import pytest

from petrel.bufferedcheck import main
from petrel.trim import read_decoding

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bufferedcheck"
SLOPE = abs(read_decoding(ROOT / "views" / "tvc_decoding.toml")["slope_mv_per_c"])


def table(path):
    with path.open(newline="") as stream:
        return list(csv.DictReader(stream))


def written(folder, name, rows):
    path = folder / name
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def value(rows, row, where):
    return next(float(record["value"]) for record in rows if record["row"] == row and record["where"] == where)


def changed(folder, name, source, changes):
    """A copy of a case table with {(row, where): value} set."""
    rows = table(source)
    for record in rows:
        key = (record["row"], record["where"])
        if key in changes:
            record["value"] = repr(changes[key])
    return written(folder, name, rows)


def run(capsys, buffered=CASES / "buffered.csv", converter=CASES / "tvc.csv"):
    status = main([str(buffered), str(converter)])
    return status, capsys.readouterr().out


def failures(out):
    return [line for line in out.splitlines() if line.startswith("bufferedcheck: FAIL")]


BUFFERED = table(CASES / "buffered.csv")
CONVERTER = table(CASES / "tvc.csv")


def test_committed_run_agrees(capsys):
    status, out = run(capsys)
    assert status == 0, out
    assert out.splitlines()[-1] == "bufferedcheck: pass (31 figures agree with their second calculation)"


# just inside and just past each tolerance, on both sides

@pytest.mark.parametrize("row, other, where, factor, passes", [
    ("sensitivity", "sensitivity", "sf", 1.0099, True), ("sensitivity", "sensitivity", "sf", 1.0101, False),
    ("sensitivity", "sensitivity", "sf", 0.9899, False),
    ("sensitivity_vsen", "sensitivity", "ff", 1.0049, True), ("sensitivity_vsen", "sensitivity", "ff", 0.9949, False),
])
def test_slope_against_the_converter(capsys, tmp_path, row, other, where, factor, passes):
    changes = {(row, where): value(CONVERTER, other, where) * factor}
    status, out = run(capsys, changed(tmp_path, "buffered.csv", CASES / "buffered.csv", changes))
    assert (status == 0) == passes, out
    assert passes or failures(out)[0].startswith(f"bufferedcheck: FAIL {row}/tvc at {where}:")


@pytest.mark.parametrize("shift, passes", [(0.0499, True), (0.0501, False), (-0.0501, False)])
def test_linearity_against_the_converter(capsys, tmp_path, shift, passes):
    changes = {("linearity_vsen", "ff"): value(CONVERTER, "linearity", "ff") + shift}
    status, out = run(capsys, changed(tmp_path, "buffered.csv", CASES / "buffered.csv", changes))
    assert (status == 0) == passes, out


@pytest.mark.parametrize("offset, passes", [(0.0199, True), (0.0201, False), (-0.0201, False), ("negated", False)])
def test_offset_against_the_supply_deck(capsys, tmp_path, offset, passes):
    alone = value(BUFFERED, "buffer_offset_supply", "tt")
    figure = -alone if offset == "negated" else alone + offset
    status, out = run(capsys, changed(tmp_path, "buffered.csv", CASES / "buffered.csv",
                                      {("buffer_offset", "tt"): figure}))
    assert (status == 0) == passes, out


@pytest.mark.parametrize("factor, passes", [(2.0, False), (0.5, False), (1.29, True)])
def test_drift_against_the_supply_deck(capsys, tmp_path, factor, passes):
    alone = value(BUFFERED, "buffer_offset_supply", "sf")
    ends = [value(BUFFERED, f"buffer_offset_{end}_flat_r", "sf") for end in ("0c", "100c")]
    by_supply = max(abs(end - alone) for end in ends) / SLOPE
    status, out = run(capsys, changed(tmp_path, "buffered.csv", CASES / "buffered.csv",
                                      {("buffer_offset_drift", "sf"): by_supply * factor}))
    assert any("buffer_offset_drift/supply at sf" in line for line in failures(out)) != passes, out


@pytest.mark.parametrize("cold, hot", [(-0.05, 0.01), (-0.01, 0.05)])
def test_drift_takes_the_farther_end_in_either_order(capsys, tmp_path, cold, hot):
    alone = value(BUFFERED, "buffer_offset_supply", "tt")
    changes = {("buffer_offset_0c_flat_r", "tt"): alone + cold, ("buffer_offset_100c_flat_r", "tt"): alone + hot}
    _, out = run(capsys, changed(tmp_path, "buffered.csv", CASES / "buffered.csv", changes))
    line = next(line for line in out.splitlines() if line.startswith("buffer_offset_drift/supply tt"))
    assert float(line.split()[3]) == pytest.approx(0.05 / SLOPE, rel=1e-3)


@pytest.mark.parametrize("beyond, passes", [(-0.0005, True), (0.0005, False)])
@pytest.mark.parametrize("sense", [1, -1])
def test_trim_against_the_converter_within_the_drift(capsys, tmp_path, beyond, passes, sense):
    drift = value(BUFFERED, "buffer_offset_drift", "ss")
    bound = 1.1 * drift + 0.002
    trim = value(CONVERTER, "trim_one_point_decoded", "ss") + sense * (bound + beyond)
    status, out = run(capsys, changed(tmp_path, "buffered.csv", CASES / "buffered.csv",
                                      {("trim_one_point_decoded", "ss"): trim}))
    assert (status == 0) == passes, out


@pytest.mark.parametrize("factor, passes", [(1.29, True), (1.31, False), (0.69, False), (0.71, True)])
def test_offset_sigma_against_the_hand_figure(capsys, tmp_path, factor, passes):
    _, out = run(capsys)
    hand = float(next(line for line in out.splitlines() if line.startswith("buffer_offset_sigma/hand")).split()[3])
    status, out = run(capsys, changed(tmp_path, "buffered.csv", CASES / "buffered.csv",
                                      {("buffer_offset_sigma", "tt, sigma of 40 samples"): hand * factor}))
    assert (status == 0) == passes, out


# inputs that cannot be compared

def test_missing_row_fails(capsys, tmp_path):
    rows = [record for record in BUFFERED if not (record["row"] == "buffer_offset_supply" and record["where"] == "fs")]
    status, out = run(capsys, written(tmp_path, "buffered.csv", rows))
    assert status == 1
    assert "bufferedcheck: FAIL the buffered block's table has no buffer_offset_supply at fs" in out


def test_missing_converter_corner_fails(capsys, tmp_path):
    rows = [record for record in CONVERTER if record["where"] != "ss"]
    status, out = run(capsys, converter=written(tmp_path, "tvc.csv", rows))
    assert status == 1 and "the converter's table has no sensitivity at ss" in out


def test_missing_sigma_fails(capsys, tmp_path):
    rows = [record for record in BUFFERED if record["row"] != "buffer_offset_sigma"]
    status, out = run(capsys, written(tmp_path, "buffered.csv", rows))
    assert status == 1 and "buffer_offset_sigma: no sigma of samples at tt" in out


def test_garbled_and_absent_tables_fail(capsys, tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text((CASES / "buffered.csv").read_text().replace("0.38339000381", "0.38x", 1))
    status, out = run(capsys, garbled)
    assert status == 1 and "is not a number" in out
    status, out = run(capsys, converter=tmp_path / "absent.csv")
    assert status == 1 and "no such file" in out

import shutil
import tomllib
from pathlib import Path

import pytest

from petrel.mc500 import collect, main
from petrel.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GOOD = CASES / "mc500" / "good"
DECODING = CASES / "trim" / "decoding.toml"

# three samples of a part with a nominal slope of -2 mV/C, their slopes 1 % low, true and 1 % high,
# so a one-point trim at 27 C reads -0.73, 0 and +0.73 C off at 100 C, 3 sigma = 2.19 C, and 0.81 C at 0 C


def run(tmp_path, runs=GOOD, expected=3):
    return collect(runs, tmp_path / "out", 120, "abc1234", expected, DECODING)


def test_the_spread_of_each_trim(tmp_path):
    summary = run(tmp_path)
    one = summary["trim_one_point_c"]
    assert one["mismatch_3sigma"] == pytest.approx(2.19, abs=1e-6)
    assert one["at"] == 100
    assert one["worst"] == pytest.approx(0.73)
    assert one["nominal"] == pytest.approx(0, abs=1e-9)
    assert summary["trim_two_point_c"]["mismatch_3sigma"] == pytest.approx(0, abs=1e-9)


def test_what_it_writes(tmp_path):
    run(tmp_path)
    out = tmp_path / "out"
    samples = (out / "samples.csv").read_text().splitlines()
    assert len(samples) == 4 and samples[0].startswith("sample,vsen_mv,trim_one_point_c")
    assert samples[3].split(",")[:2] == ["3", "502.2"]

    # 498.5, 500.5 and 502.2 mV in 1 mV bins from 498 to 503
    histogram = [line.split(",") for line in (out / "histogram.csv").read_text().splitlines()[1:]]
    assert histogram[0][:2] == ["498", "499"] and histogram[-1][:2] == ["502", "503"]
    assert [int(row[2]) for row in histogram] == [1, 0, 1, 0, 1]

    record = tomllib.loads((out / "run.toml").read_text())
    assert record["samples"] == 3 and record["seconds"] == 120 and record["commit"] == "abc1234"
    assert (out / "values.csv").read_text() == (GOOD / "spec" / "values.csv").read_text()


def copy(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(GOOD, runs)
    return runs, runs / "spec" / "tempco"


def test_a_missing_sample_fails(tmp_path):
    runs, tempco = copy(tmp_path)
    shutil.rmtree(tempco / "tt_sample_2")
    with pytest.raises(MeasureError, match="lacks samples"):
        run(tmp_path, runs, None)


def test_fewer_samples_than_asked_fail(tmp_path):
    with pytest.raises(MeasureError, match="3 samples found, 500 expected"):
        run(tmp_path, expected=500)


def test_a_sample_without_its_figure_fails(tmp_path):
    runs, tempco = copy(tmp_path)
    log = tempco / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("trim_two_point_c = 0\n", ""))
    with pytest.raises(MeasureError, match="trim_two_point_c"):
        run(tmp_path, runs)


def test_a_garbled_sweep_fails(tmp_path):
    runs, tempco = copy(tmp_path)
    (tempco / "tt_sample_3" / "tempco.dat").write_text("0 0.554\n10 zero\n")
    with pytest.raises(MeasureError):
        run(tmp_path, runs)


@pytest.mark.parametrize("lost", ["spec/values.csv", "spec/tempco/tt"])
def test_a_missing_part_of_the_run_fails(tmp_path, lost):
    runs, _ = copy(tmp_path)
    target = runs / lost
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    with pytest.raises(MeasureError):
        run(tmp_path, runs)


def test_the_command_fails_on_an_empty_folder(tmp_path, capsys):
    assert main([str(tmp_path), str(tmp_path / "out"), "--seconds", "1"]) == 1
    assert "mc500: FAIL" in capsys.readouterr().err


def test_one_sample_short_of_the_count_fails(tmp_path):
    with pytest.raises(MeasureError, match="3 samples found, 4 expected"):
        run(tmp_path, expected=4)


@pytest.mark.parametrize("sample", [1, 3])
def test_the_worst_sample_first_or_last(tmp_path, sample):
    runs, tempco = copy(tmp_path)
    log = tempco / f"tt_sample_{sample}" / "command.log"
    log.write_text(log.read_text().replace("trim_one_point_c = 0.73", "trim_one_point_c = 0.9"))
    assert run(tmp_path, runs)["trim_one_point_c"]["worst"] == pytest.approx(0.9)


def test_the_spread_worst_at_the_cold_end(tmp_path):
    # slopes 1 % off below 27 C only: 0.27 C either way at 0 C, nothing above 27 C
    runs, tempco = copy(tmp_path)
    for sample, change in ((1, -0.01), (3, 0.01)):
        rows = [line.split() for line in (tempco / f"tt_sample_{sample}" / "tempco.dat").read_text().splitlines()]
        offset = float(rows[0][1]) - (500 - 2.0 * (1 + change) * -27) / 1000
        text = "".join(f"{t} {(500 + 1000 * offset - 2.0 * (1 + (change if float(t) < 27 else 0)) * (float(t) - 27)) / 1000:.9g}\n"
                       for t, _ in rows)
        (tempco / f"tt_sample_{sample}" / "tempco.dat").write_text(text)
    one = run(tmp_path, runs)["trim_one_point_c"]
    assert one["at"] == 0
    assert one["mismatch_3sigma"] == pytest.approx(0.81, abs=1e-6)

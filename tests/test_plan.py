import re
from pathlib import Path

from petrel.plan import main

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"


def test_report_of_the_converter(capsys):
    assert (GDS / "tvc.gds").is_file(), "build the layout first (make layouts)"
    assert main([str(ROOT / "designs" / "tvc.toml"), str(GDS)]) == 0
    out = capsys.readouterr().out
    width, height, area = re.match(r"tvc: ([\d.]+) x ([\d.]+) um = ([\d,]+) um2", out).groups()
    assert abs(float(width) * float(height) - float(area.replace(",", ""))) < 1
    rows = re.findall(r"^x\w+ +\w+ +([\d.]+)\.\. *([\d.]+) +([\d.]+)\.\. *([\d.]+) +([\d,]+)$", out, re.MULTILINE)
    assert len(rows) == 14
    for x0, x1, y0, y1, part in rows:
        assert abs((float(x1) - float(x0)) * (float(y1) - float(y0)) - float(part.replace(",", ""))) < 1
    nets = re.findall(r"^([A-Z]+) +[\d.]+ ", out, re.MULTILINE)
    assert set(nets) == {"VDD", "VSS", "VR", "NG", "PG", "VCASC", "BIAS", "SU", "VSEN", "VRAMP", "IBIAS", "RST"}


def test_report_of_the_op_amp(capsys):
    assert (GDS / "opamp.gds").is_file(), "build the layout first (make layouts)"
    assert main([str(ROOT / "designs" / "opamp.toml"), str(GDS)]) == 0
    out = capsys.readouterr().out
    width, height, area = re.match(r"opamp: ([\d.]+) x ([\d.]+) um = ([\d,]+) um2", out).groups()
    assert abs(float(width) * float(height) - float(area.replace(",", ""))) < 1
    cells = re.findall(r"^(x\w+) +(\w+) +[\d.]+\.\.", out, re.MULTILINE)
    assert sorted(cells) == sorted([("xpair", "pair_opamp_p"), ("xload", "mirror_opamp_load"),
                                    ("xbias_n", "mirror_opamp_bias"), ("xbias_p", "mirror_opamp_p"),
                                    ("xcapacitor", "mim_opamp_miller"), ("xresistor", "res_opamp_null"),
                                    ("xm6", "opamp_m6")])
    nets = re.findall(r"^([A-Z]+) +[\d.]+ ", out, re.MULTILINE)
    assert set(nets) == {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "X", "DA", "TAIL", "PB", "Z"}


def test_a_primitive_has_no_floorplan(capsys):
    assert main([str(ROOT / "designs" / "res_tvc.toml")]) == 1
    assert "is a primitive, which has no floorplan" in capsys.readouterr().out


def test_missing_cells_fail(tmp_path, capsys):
    assert main([str(ROOT / "designs" / "tvc.toml"), str(tmp_path)]) == 1
    assert "plan: FAIL" in capsys.readouterr().out

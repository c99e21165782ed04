"""Tests of tools/datasheet.py: the datasheet's table of rows from a sign-off run's values."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

LIMITS = """
kind = "models"
[[spec]]
name = "sndr"
about = "SNDR in band: model"
figure = "model.sndr_db"
min = 66
unit = "dB"
[[spec]]
name = "settle"
about = "settling"
figure = "settle.error_pct"
max = 0.05
unit = "%"
corners = ["slow"]
"""

CONFIG = """
include = "{limits}"
[[spec]]
name = "vg_cm"
about = "common mode"
figure = "mod.vg_shift_mv"
max = 25
unit = "mV"
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "qmod.toml").write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    (tmp_path / "pending").write_text("# open\nqmod:spec:settle   measured and missed: 0.06% at slow\n")
    (tmp_path / "sheet.md").write_text(f"# sheet\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    return tmp_path


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def run(project, values):
    return datasheet.main([str(values), "--run", "run X", "--datasheet", str(project / "sheet.md"),
                           "--config", str(project / "qmod.toml"), "--pending", str(project / "pending")])


def test_known_table(project):
    values = write_values(project / "values.csv", [
        "sndr,tt,70.1,dB,model", "sndr,slow,65.0,dB,model", "sndr,fast,71.0,dB,model",
        "settle,slow,0.06,%,extracted", "vg_cm,tt,10,mV,extracted", "vg_cm,slow,1,mV,extracted",
        "vg_cm,fast,18,mV,extracted"])
    assert run(project, values) == 0
    text = (project / "sheet.md").read_text()
    assert "old" not in text and text.endswith("after\n") and "run X" in text
    rows = {line.split("|")[1].strip().split(":")[0]: line for line in text.splitlines() if line.startswith("| `")}
    # sndr misses at slow (65 < 66) whichever corner holds the low value
    assert "| 70.1 | 65 | 71 |" in rows["`sndr`"] and rows["`sndr`"].rstrip().endswith("| missed |")
    # a row on the pending list says so, and a row judged at one corner has dashes elsewhere
    assert "| - | 0.06 | - |" in rows["`settle`"] and "open (signoff/pending)" in rows["`settle`"]
    assert rows["`vg_cm`"].rstrip().endswith("| met |") and "extracted" in rows["`vg_cm`"]


def test_missed_in_either_order(project):
    for order in (["sndr,tt,60,dB,model", "sndr,slow,70,dB,model"], ["sndr,tt,70,dB,model", "sndr,slow,60,dB,model"]):
        values = write_values(project / "values.csv", order + ["sndr,fast,70,dB,model"])
        assert run(project, values) == 0
        line = next(l for l in (project / "sheet.md").read_text().splitlines() if l.startswith("| `sndr`"))
        assert line.rstrip().endswith("| missed |")


def test_missing_figure_is_said(project):
    values = write_values(project / "values.csv", ["sndr,tt,70,dB,model"])
    assert run(project, values) == 0
    line = next(l for l in (project / "sheet.md").read_text().splitlines() if l.startswith("| `sndr`"))
    assert "no figure" in line


@pytest.mark.parametrize("bad", ["sndr,tt,seventy,dB,model", "sndr,typical,70,dB,model", "sndr,tt,nan,dB,model"])
def test_garbled_values_fail(project, bad):
    values = write_values(project / "values.csv", [bad])
    assert run(project, values) == 1


def test_wrong_columns_fail(project):
    values = project / "values.csv"
    values.write_text("a,b\n1,2\n")
    assert run(project, values) == 1


def test_datasheet_without_markers_fails(project):
    (project / "sheet.md").write_text("# sheet without markers\n")
    values = write_values(project / "values.csv", ["sndr,tt,70,dB,model"])
    assert run(project, values) == 1


def test_sampled_row_takes_its_worst_in_either_order(project):
    for order in (["sndr,tt sample 1,70,dB,schematic", "sndr,tt sample 2,60,dB,schematic"],
                  ["sndr,tt sample 1,60,dB,schematic", "sndr,tt sample 2,70,dB,schematic"]):
        values = write_values(project / "values.csv", order + ["sndr,slow,70,dB,x", "sndr,fast,70,dB,x"])
        assert run(project, values) == 0
        line = next(l for l in (project / "sheet.md").read_text().splitlines() if l.startswith("| `sndr`"))
        assert "| 60 (sample " in line and line.rstrip().endswith("| missed |") and "model" in line


def test_sigma_line_is_the_figure(project):
    values = write_values(project / "values.csv", ["vg_cm,tt sample 1,40,mV,x", 'vg_cm,"tt, sigma of 2 samples",5,mV,x',
                                                   "vg_cm,slow,1,mV,x", "vg_cm,fast,1,mV,x"])
    assert run(project, values) == 0
    line = next(l for l in (project / "sheet.md").read_text().splitlines() if l.startswith("| `vg_cm`"))
    assert "| 5 (sigma of 2 samples) |" in line and line.rstrip().endswith("| met |")

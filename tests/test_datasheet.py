import json
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from dablna import datasheet
from dablna.datasheet import DatasheetError, Row, label, worst
from dablna.wrdata import write

CORNERS = ["tt", "ss"]

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"

[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 10
unit = "dB"
about = "lowest S21"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
min = 0
max = 5.5
unit = "dB"
about = "highest NF"

[[spec]]
name = "wakeup_fast"
figure = "wakeup.settle_ns"
min = 0
max = 100
unit = "ns"
about = "wake-up stretch"
stretch = true

[[spec]]
name = "selftest_mismatch"
figure = "selftest.error_db"
min = 0
max = 2
unit = "dB"
about = "self-test error over mismatch"
corners = ["tt"]
samples = 2

[[spec]]
name = "model"
figure = "model.s21_error_db"
min = 0
max = 0.5
unit = "dB"
about = "model S21 against the transistors"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
min = 0
max = 0
about = "failed checks"
corners = ["tt"]
"""

CONFIG = """
include = "signoff/dablna.limits.toml"

[library]
cells = ["core", "pad"]

[[cell]]
name = "core"
extracted = "build/pex/core.spice"

[[spec]]
name = "selftest_margin"
figure = "selftest.code_margin"
min = 4
about = "code margin"
"""

VALUES = """row,where,value,unit,netlist
s21,tt,14.5,dB,schematic
s21,ss,12.25,dB,schematic
nf,tt,3.5,dB,schematic
nf,ss,3.25,dB,schematic
wakeup_fast,tt,41.5,ns,schematic
wakeup_fast,ss,71.5,ns,schematic
selftest_mismatch,tt sample 2,1.5,dB,schematic
selftest_mismatch,tt sample 1,1.25,dB,schematic
selftest_margin,tt,6.0,,schematic
selftest_margin,ss,5.0,,schematic
"""

REPORT = {
    "name": "dablna",
    "version": "1.6c",
    "verdict": "OPEN",
    "checks": {"spec": {
        "seconds": 600.0,
        "items": [
            {"name": "s21", "status": "pass", "text": "12.25 dB (at least 10) at ss"},
            {"name": "nf", "status": "pass", "text": "3.25 dB (at least 0, at most 5.5) at ss"},
            {"name": "selftest_mismatch", "status": "pass", "text": "1.25 dB at tt sample 1"},
            {"name": "model", "status": "fail", "text": "there is no [[bench]] named model yet",
             "pending": "the model bench is not built yet"},
            {"name": "logic_failures", "status": "fail", "text": "no bench",
             "pending": "the logic bench is not built yet"},
            {"name": "selftest_margin", "status": "pass", "text": "5 (at least 4) at ss"},
        ],
        "notes": ["stretch row wakeup_fast, met on the schematic: 71.5 ns (at least 0, "
                  "at most 100) at ss"],
    }},
}

RTL = """module selftest_seq #(
  parameter int T_AZ     = 10,
  parameter int T_HOLD   = 2,
  parameter int T_WAKE   = 10,
  parameter int T_SETTLE = 3,
  parameter int T_SWITCH = 10
) ();
endmodule
"""

NOISE_FACTOR = 2.0
GAIN_DB = 18.0


def make_project(root):
    (root / "signoff").mkdir(parents=True)
    (root / "rtl").mkdir()
    (root / "signoff" / "dablna.limits.toml").write_text(LIMITS)
    (root / "signoff" / "dablna.toml").write_text(CONFIG)
    (root / "signoff" / "pending").write_text(
        "datasheet_extra   an item of our own\n"
        "dablna:spec:model the model bench is not built yet\n")
    (root / "rtl" / "selftest_seq.sv").write_text(RTL)

    run = root / "build" / "signoff" / "dablna"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(REPORT))
    (run / "spec" / "values.csv").write_text(VALUES)
    return run


def write_benches(run):
    frequency = np.linspace(0.1e9, 30e9, 120)
    band = np.linspace(6.2e9, 9.7e9, 8)
    inoise = np.sqrt((NOISE_FACTOR - 1) * 4 * BOLTZMANN * 290 * 50) * np.ones_like(band)

    step = 1 / (8e9 * 16)
    time = np.arange(0, 60e-9, step)
    tone = np.sin(2 * np.pi * 8e9 * time)
    emf = 0.02
    output = emf / 2 * 10 ** (GAIN_DB / 20) * tone * (time > 15e-9)
    enable = 1.2 * (time > 5e-9)

    for where in CORNERS + ["tt sample 1", "tt sample 2"]:
        folder = run / "spec" / "selftest" / where.replace(" ", "_")
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            "code_lna = 25\ncode_bypass = 7\ngain_code = 18\ns21_8g_db = 18.9\n")
    for corner in CORNERS:
        for bench in ("sparam", "noise", "wakeup"):
            (run / "spec" / bench / corner).mkdir(parents=True)
        folder = run / "spec" / "sparam" / corner
        write(folder / "sp_fwd.dat", "frequency", frequency,
              {"v(p1)": (1 - 0.2) / 2 + 0j * frequency, "v(p2)": 5.0 / 2 + 0j * frequency})
        write(folder / "sp_rev.dat", "frequency", frequency,
              {"v(p1)": 0.01 / 2 + 0j * frequency, "v(p2)": (1 - 0.3) / 2 + 0j * frequency})
        write(run / "spec" / "noise" / corner / "noise.dat", "frequency", band,
              {"inoise_spectrum": inoise})
        write(run / "spec" / "wakeup" / corner / "wakeup.dat", "time", time,
              {"v(rfout)": output, "v(src)": emf * tone, "v(en)": enable})


@pytest.fixture
def run(tmp_path):
    return make_project(tmp_path / "project")


def row(minimum, maximum, bench="sparam", values=(), on_schematic=False):
    return Row(name="x", figure=f"{bench}.x", minimum=minimum, maximum=maximum, unit="",
               about="x", stretch=False, own=False, values=list(values),
               on_schematic=on_schematic)


# WORST CORNER

@pytest.mark.parametrize("values", [[("a", 12.0), ("b", 15.0)], [("b", 15.0), ("a", 12.0)]])
def test_worst_of_a_min_row_is_the_lowest(values):
    assert worst(values, 10, None) == (12.0, ["a"])


@pytest.mark.parametrize("values", [[("a", -14.0), ("b", -11.0)], [("b", -11.0), ("a", -14.0)]])
def test_worst_of_a_max_row_is_the_highest(values):
    assert worst(values, None, -6) == (-11.0, ["b"])


@pytest.mark.parametrize("values", [[("a", 32.0), ("b", 72.0)], [("b", 72.0), ("a", 32.0)]])
def test_worst_under_a_floor_of_zero_is_the_highest(values):
    assert worst(values, 0, 250) == (72.0, ["b"])


@pytest.mark.parametrize("values", [[("a", 1.006), ("b", 0.997)], [("b", 0.997), ("a", 1.006)]])
def test_worst_of_a_window_is_nearest_an_edge(values):
    assert worst(values, 0.99, 1.01) == (1.006, ["a"])


@pytest.mark.parametrize("values", [[("a", 9.0), ("b", 10.5)], [("b", 10.5), ("a", 9.0)]])
def test_worst_outside_the_limits_beats_any_inside(values):
    assert worst(values, 0, 10) == (10.5, ["b"])


def test_worst_names_every_tie():
    assert worst([("a", 5.0), ("b", 7.0), ("c", 5.0)], 4, None) == (5.0, ["a", "c"])


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        worst([], 0, 1)


# LABELS

@pytest.mark.parametrize("netlists, expected", [
    (["extracted", "extracted"], "extracted"),
    (["extracted", "schematic"], "schematic"),
    (["schematic", "schematic"], "schematic"),
    (["model"], "model"),
])
def test_label_from_the_netlist(netlists, expected):
    values = [(f"c{index}", 1.0, netlist) for index, netlist in enumerate(netlists)]
    assert label(row(0, None, values=values)) == expected


def test_label_on_the_schematic_by_the_report():
    assert label(row(0, None, values=[("tt", 1.0, "extracted")], on_schematic=True)) == "schematic"


def test_label_of_the_extracted_core_among_schematics():
    mixed = row(0, None, values=[("tt", 1.0, "extracted")], on_schematic=True)
    assert label(mixed, drawn_core=True) == "extracted core"
    assert label(mixed, drawn_core=False) == "schematic"
    schematic = row(0, None, values=[("tt", 1.0, "schematic")], on_schematic=True)
    assert label(schematic, drawn_core=True) == "extracted core"
    assert label(schematic, drawn_core=False) == "schematic"
    assert label(row(0, None, values=[("tt", 1.0, "extracted")]), drawn_core=True) == "extracted"


@pytest.mark.parametrize("bench, expected", [("model", "model"), ("logic", "RTL"),
                                             ("flow", "routed netlist")])
def test_label_by_bench(bench, expected):
    assert label(row(0, None, bench=bench, values=[("tt", 1.0, "schematic")])) == expected


def test_label_of_an_unknown_netlist_fails():
    with pytest.raises(DatasheetError, match="netlist"):
        label(row(0, None, values=[("tt", 1.0, "guess")]))


# TABLE

def table_line(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.startswith(f"   * - ``{name}``: "))
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


def test_table_of_a_run(run):
    loaded = datasheet.load(run, run.parents[2])
    text = datasheet.table_rst(loaded, "a clean clone", "2026-12-25")
    assert text.splitlines()[0].startswith(".. Generated by python -m dablna.datasheet")
    assert "``signoff run signoff/dablna.toml`` (signoff 1.6c) in a clean clone on 2026-12-25" in text
    assert table_line(text, "s21") == ["at least 10 dB", "14.5 dB", "12.25 dB (ss)", "extracted core", "met"]
    assert table_line(text, "nf") == ["0 to 5.5 dB", "3.5 dB", "3.5 dB (tt)", "extracted core", "met"]
    assert table_line(text, "wakeup_fast")[2:] == ["71.5 ns (ss)", "extracted core", "met (stretch)"]
    assert table_line(text, "selftest_mismatch")[1:3] == ["mismatch samples only",
                                                          "1.5 dB (tt sample 2)"]
    assert table_line(text, "model") == ["0 to 0.5 dB", "not measured", "not measured", "model", "open"]
    assert table_line(text, "logic_failures")[3:] == ["RTL", "open"]
    assert "- ``model``: the model bench is not built yet" in text
    assert "- ``datasheet_extra``: an item of our own" in text
    assert "The rows from ``selftest_margin`` on are our own." in text
    assert "with core as drawn and extracted, and with pad as schematics" in text
    assert "   * - ss\n     - ss\n     - 1.14\n     - -40\n     - wcs, wcs, typical" in text


def test_corner_without_a_supply_fails(run, capsys):
    path = run.parents[2] / "signoff" / "dablna.limits.toml"
    path.write_text(path.read_text().replace("vdd = 1.14\n", ""))
    fails(run, capsys, "corner ss: no process, vdd or temp")


def test_timing_from_the_rtl(run):
    text = datasheet.timing_rst(datasheet.rtl_parameters(run.parents[2] / "rtl" / "selftest_seq.sv"))
    assert "     - 72\n     - 720" in text
    assert "     - 80\n     - 800" in text


def test_rtl_without_a_parameter_fails(tmp_path):
    path = tmp_path / "selftest_seq.sv"
    path.write_text(RTL.replace("T_HOLD", "T_KEEP"))
    with pytest.raises(DatasheetError, match="T_HOLD"):
        datasheet.rtl_parameters(path)


# CURVES

def test_whole_run(run, tmp_path):
    write_benches(run)
    out = tmp_path / "out"
    assert datasheet.main([str(run), "--context", "a clean clone", "--out", str(out)]) == 0
    for name in ("table.rst", "timing.rst", "curves.rst"):
        assert (out / name).read_text().startswith(".. Generated by")
    for name in ("sparam.png", "noise.png", "wakeup.png", "selftest.png"):
        assert 0 < (out / name).stat().st_size < datasheet.PNG_LIMIT


def test_curves_of_a_known_run(run):
    write_benches(run)
    loaded = datasheet.load(run, run.parents[2])
    frequency, nf = datasheet.noise_curves(loaded)["ss"]
    assert nf == pytest.approx(10 * np.log10(NOISE_FACTOR), abs=1e-6)

    frequency, s21, s11, s22 = datasheet.sparam_curves(loaded)["tt"]
    assert s21 == pytest.approx(20 * np.log10(5.0), abs=1e-6)
    assert s11 == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    assert s22 == pytest.approx(20 * np.log10(0.3), abs=1e-6)

    time, gain = datasheet.wakeup_curves(loaded)["tt"]
    assert gain[time > 20][-1] == pytest.approx(GAIN_DB, abs=0.01)
    assert gain[time < 5].max() < -100

    assert list(datasheet.selftest_codes(loaded)) == ["tt", "ss", "tt sample 1", "tt sample 2"]


# MISSING AND GARBLED INPUTS

def fails(run, capsys, message):
    assert datasheet.main([str(run), "--out", str(run / "out")]) == 1
    assert message in capsys.readouterr().err
    assert not (run / "out").exists()


def test_missing_values_fail(run, capsys):
    write_benches(run)
    (run / "spec" / "values.csv").unlink()
    fails(run, capsys, "values.csv: missing file")


def test_garbled_value_fails(run, capsys):
    write_benches(run)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("14.5", "14.5x"))
    fails(run, capsys, "'14.5x' is not a number")


def test_met_row_without_values_fails(run, capsys):
    write_benches(run)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("nf,")))
    fails(run, capsys, "no value of row nf")


def test_repeated_value_fails(run, capsys):
    write_benches(run)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "s21,ss,11.0,dB,schematic\n")
    fails(run, capsys, "row s21 at ss a second time")


def test_garbled_report_fails(run, capsys):
    write_benches(run)
    (run / "report.json").write_text('{"name": "dablna", ')
    fails(run, capsys, "not JSON")


def test_row_missing_from_the_report_fails(run, capsys):
    write_benches(run)
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"].pop(0)
    (run / "report.json").write_text(json.dumps(report))
    fails(run, capsys, "no item for row s21")


def test_missing_bench_data_fails(run, capsys):
    write_benches(run)
    (run / "spec" / "noise" / "ss" / "noise.dat").unlink()
    fails(run, capsys, "noise.dat: missing file")


def test_garbled_post_log_fails(run, capsys):
    write_benches(run)
    (run / "spec" / "selftest" / "tt_sample_2" / "post.log").write_text(
        "code_lna = 25\ncode_bypass = seven\ngain_code = 18\ns21_8g_db = 18.9\n")
    fails(run, capsys, "'seven' is not a number")


def test_missing_run_fails(tmp_path, capsys):
    fails(tmp_path / "nothing", capsys, "no such run folder")

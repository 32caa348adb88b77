from pathlib import Path

import numpy as np
import pytest

from dablna.wrdata import MeasureError, read, write

CASES = Path(__file__).parent / "cases"


# HELPERS FOR THE FAILURE CASES OF EVERY MEASURE
def garble(path, line=3):
    lines = Path(path).read_text().splitlines(keepends=True)
    fields = lines[line - 1].split()
    fields[1] = fields[1][:5] + "x" + fields[1][6:]
    lines[line - 1] = " " + " ".join(fields) + "\n"
    Path(path).write_text("".join(lines))


def rename_column(path, name, new_name):
    lines = Path(path).read_text().splitlines(keepends=True)
    names = lines[0].split()
    assert name in names
    lines[0] = " " + " ".join(new_name if n == name else n for n in names) + "\n"
    Path(path).write_text("".join(lines))


def put_nan(path, line=4):
    lines = Path(path).read_text().splitlines(keepends=True)
    fields = lines[line - 1].split()
    fields[-1] = "nan"
    lines[line - 1] = " " + " ".join(fields) + "\n"
    Path(path).write_text("".join(lines))


# NGSPICE OUTPUT
def test_reads_ngspice_ac_file():
    table = read(CASES / "wrdata_ac.dat", "frequency")
    frequency = table.scale
    assert np.allclose(frequency, [1e9, 2e9, 3e9, 4e9])
    expected = 1 / (1 + 2j * np.pi * frequency * 50 * 1e-12)
    assert np.allclose(table.complex("v(b)"), expected, rtol=1e-7)
    assert np.allclose(table.complex("b"), expected, rtol=1e-7)
    with pytest.raises(MeasureError, match="complex"):
        table.real("v(b)")


def test_round_trip(tmp_path):
    time = np.array([0.0, 1e-9, 2.5e-9])
    write(tmp_path / "t.dat", "time", time, {"sig": [1.0, -2.0, 3.5], "v(x)": [4.0, 5.0, 6.0]})
    table = read(tmp_path / "t.dat", "time")
    assert np.array_equal(table.scale, time)
    assert np.array_equal(table.real("v(sig)"), [1.0, -2.0, 3.5])
    assert np.array_equal(table.real("x"), [4.0, 5.0, 6.0])
    with pytest.raises(MeasureError, match="real"):
        table.complex("x")


# FAILURES
@pytest.fixture
def good(tmp_path):
    path = tmp_path / "t.dat"
    write(path, "time", np.arange(5) * 1e-9, {"v(a)": np.arange(5.0), "v(b)": -np.arange(5.0)})
    return path


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read(tmp_path / "none.dat", "time")


def test_missing_column(good):
    with pytest.raises(MeasureError, match="no column v\\(c\\)"):
        read(good, "time").real("v(c)")


def test_garbled_line(good):
    garble(good)
    with pytest.raises(MeasureError, match=":3: unparsed line"):
        read(good, "time")


def test_short_line(good):
    lines = good.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:2])
    good.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=":3: 2 fields"):
        read(good, "time")


def test_nan(good):
    put_nan(good)
    with pytest.raises(MeasureError, match="not a number"):
        read(good, "time")


def test_wrong_scale(good):
    with pytest.raises(MeasureError, match="first column is not frequency"):
        read(good, "frequency")


def test_empty_and_header_only(tmp_path):
    (tmp_path / "e.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read(tmp_path / "e.dat", "time")
    (tmp_path / "h.dat").write_text(" time v(a)\n")
    with pytest.raises(MeasureError, match="no data"):
        read(tmp_path / "h.dat", "time")


def test_repeated_name_apart(tmp_path):
    (tmp_path / "r.dat").write_text(" time v(a) v(b) v(a)\n 0 1 2 3\n")
    with pytest.raises(MeasureError, match="twice"):
        read(tmp_path / "r.dat", "time")


def test_scale_going_back(tmp_path):
    (tmp_path / "b.dat").write_text(" time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n")
    with pytest.raises(MeasureError, match="decreases"):
        read(tmp_path / "b.dat", "time")

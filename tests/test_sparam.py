import subprocess
from pathlib import Path

import numpy as np
import pytest

from dablna import measure, sparam
from dablna.wrdata import write
from test_wrdata import garble, rename_column

# A grid that misses 6.2, 8 and 9.7 GHz, so the band edges are interpolated.
FREQUENCY = np.linspace(0.1e9, 30e9, 240)


def write_network(folder, s11, s21, s12, s22, frequency=FREQUENCY):
    ones = np.ones_like(frequency)
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) * ones for s in (s11, s21, s12, s22))
    write(folder / "sp_fwd.dat", "frequency", frequency,
          {"v(p1)": (1 + s11) / 2, "v(p2)": s21 / 2})
    write(folder / "sp_rev.dat", "frequency", frequency,
          {"v(p1)": s12 / 2, "v(p2)": (1 + s22) / 2})


def ramp(low, high, frequency=FREQUENCY):
    # Linear in frequency from low at 6.2 GHz to high at 9.7 GHz, phase fixed,
    # so linear interpolation of the complex value is exact.
    return (low + (high - low) * (frequency - 6.2e9) / 3.5e9) * np.exp(0.7j)


def db(x):
    return 20 * np.log10(x)


@pytest.mark.parametrize("low, high", [(4.0, 2.5), (2.5, 4.0)])
def test_s21_worst_at_either_edge(tmp_path, low, high):
    write_network(tmp_path, 0.1, ramp(low, high), 0.0, 0.1)
    figures, _ = sparam.measure(tmp_path)
    assert figures["s21_min_db"] == pytest.approx(db(min(low, high)), abs=1e-6)
    assert figures["s21_8g_db"] == pytest.approx(db(low + (high - low) * 1.8 / 3.5), abs=1e-6)


@pytest.mark.parametrize("low, high", [(4.0, 2.5), (2.5, 4.0)])
def test_ripple_of_a_tilt_either_way(tmp_path, low, high):
    # a straight tilt from 4 to 2.5 (or back): 4.08 dB whichever edge is high
    write_network(tmp_path, 0.1, ramp(low, high), 0.0, 0.1)
    figures, _ = sparam.measure(tmp_path)
    assert figures["s21_ripple_db"] == pytest.approx(db(4.0 / 2.5), abs=1e-6)
    assert figures["s21_ripple_db"] > 0


def test_ripple_of_a_peak_inside_the_band(tmp_path):
    # 3 at the edges and 6 at 7.95 GHz, the middle of the band: 6.02 dB, not the edges' 0 dB
    shape = 6.0 - 3.0 * np.abs(FREQUENCY - 7.95e9) / 1.75e9
    write_network(tmp_path, 0.1, shape * np.exp(0.3j), 0.0, 0.1)
    figures, _ = sparam.measure(tmp_path)
    inside = shape[(FREQUENCY > 6.2e9) & (FREQUENCY < 9.7e9)]
    assert figures["s21_ripple_db"] == pytest.approx(db(inside.max() / 3.0), abs=1e-6)
    assert figures["s21_ripple_db"] > 5.5


def test_touchstone_of_the_run(tmp_path):
    write_network(tmp_path, 0.1, ramp(4.0, 2.5), 0.01j, -0.2)
    sparam.measure(tmp_path)
    written = sparam.skrf.Network(str(tmp_path / "receive_path.s2p"))
    assert np.allclose(written.f, FREQUENCY)
    assert np.allclose(written.s[:, 1, 0], ramp(4.0, 2.5), rtol=1e-6)
    assert np.allclose(written.s[:, 0, 1], 0.01j, atol=1e-9)
    assert np.allclose(written.s[:, 1, 1], -0.2, atol=1e-9)


@pytest.mark.parametrize("low, high", [(0.2, 0.4), (0.4, 0.2)])
def test_reflections_worst_at_either_edge(tmp_path, low, high):
    write_network(tmp_path, -ramp(low, high), 3.0, 0.0, ramp(high, low) * 1j)
    figures, _ = sparam.measure(tmp_path)
    assert figures["s11_max_db"] == pytest.approx(db(max(low, high)), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(db(max(low, high)), abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_mu_unilateral(tmp_path, rising):
    # With S12 = 0, mu is 1 / |S22| at every frequency.
    frequency = np.linspace(0.1e9, 35e9, 280)
    position = frequency / 30e9 if rising else 1 - frequency / 30e9
    s22 = 0.3 + 0.5 * np.clip(position, 0, 1)
    s22[frequency > 30e9] = 0.99    # outside the range, must be ignored
    write_network(tmp_path, 0.2, 3.0, 0.0, s22 * np.exp(-1j * frequency / 5e9),
                  frequency=frequency)
    figures, _ = sparam.measure(tmp_path)
    assert figures["mu_min"] == pytest.approx(1 / s22[frequency <= 30e9].max(), rel=1e-7)


@pytest.mark.parametrize("s11, s22, expected", [
    (0.5, 0.5, 0.75 / 0.675),
    (-0.5, 0.5, 0.75 / 0.475),
    (0.2, 0.6, 0.96 / 0.816),
    (0.6, 0.2, 0.64 / 0.448),
])
def test_mu_bilateral(tmp_path, s11, s22, expected):
    write_network(tmp_path, s11, 2.0, 0.1, s22)
    figures, _ = sparam.measure(tmp_path)
    assert figures["mu_min"] == pytest.approx(expected, rel=1e-7)


def test_band_not_covered(tmp_path, capsys):
    frequency = np.linspace(7e9, 30e9, 50)
    write_network(tmp_path, 0.1, 3.0, 0.0, 0.1, frequency=frequency)
    assert measure.main(["sparam", str(tmp_path)]) == 1


# FAILURES
@pytest.fixture
def good(tmp_path):
    write_network(tmp_path, 0.1, 3.0, 0.01, 0.1)
    return tmp_path


def run(folder, capsys):
    code = measure.main(["sparam", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def test_good_prints_figures(good, capsys):
    code, out, err = run(good, capsys)
    assert code == 0 and err == ""
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["s21_min_db", "s21_ripple_db", "s11_max_db", "s22_max_db", "s21_8g_db", "mu_min"]


@pytest.mark.parametrize("name", ["sp_fwd.dat", "sp_rev.dat"])
def test_missing_file(good, capsys, name):
    (good / name).unlink()
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and name in err and len(err.splitlines()) == 1


@pytest.mark.parametrize("name, column", [("sp_fwd.dat", "v(p2)"), ("sp_rev.dat", "v(p1)")])
def test_missing_column(good, capsys, name, column):
    rename_column(good / name, column, "v(other)")
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and column in err and len(err.splitlines()) == 1


def test_garbled_line(good, capsys):
    garble(good / "sp_rev.dat")
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "unparsed" in err and len(err.splitlines()) == 1


# NGSPICE RUN
def pad_s21_db():
    # Nodal solution of the pad in the deck.
    shunt, series = 150.48, 37.35
    nodes = np.array([[1 / 50 + 1 / shunt + 1 / series, -1 / series],
                      [-1 / series, 1 / 50 + 1 / shunt + 1 / series]])
    v1, v2 = np.linalg.solve(nodes, [1 / 50, 0])
    return db(2 * v2)


def test_ngspice_pad(tmp_path, capsys):
    deck = Path(__file__).parent / "cases" / "sparam_pad.cir"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    figures, _ = sparam.measure(tmp_path)
    assert figures["s21_min_db"] == pytest.approx(pad_s21_db(), abs=1e-4)
    assert figures["s21_8g_db"] == pytest.approx(pad_s21_db(), abs=1e-4)
    assert figures["s11_max_db"] < -60 and figures["s22_max_db"] < -60
    assert figures["mu_min"] == pytest.approx(10 ** (-pad_s21_db() / 10), rel=1e-4)

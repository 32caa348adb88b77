import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k

from dablna import measure, noise
from dablna.wrdata import write
from test_wrdata import garble, rename_column

FREQUENCY = np.linspace(5e9, 11e9, 37)     # misses 6.2, 8 and 9.7 GHz


def write_noise(folder, factor, frequency=FREQUENCY):
    inoise = np.sqrt((factor - 1) * 4 * k * 290 * 50)
    write(folder / "noise.dat", "frequency", frequency,
          {"inoise_spectrum": inoise, "onoise_spectrum": 3 * inoise})


def ramp(low, high):
    # Noise factor linear in frequency, low at 6.2 GHz and high at 9.7 GHz.
    return low + (high - low) * (FREQUENCY - 6.2e9) / 3.5e9


def test_factor_of_source_alone(tmp_path):
    write_noise(tmp_path, np.ones_like(FREQUENCY))
    figures, _ = noise.measure(tmp_path)
    assert figures["nf_max_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(2.0, 3.5), (3.5, 2.0)])
def test_worst_at_either_edge(tmp_path, low, high):
    write_noise(tmp_path, ramp(low, high))
    figures, _ = noise.measure(tmp_path)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(max(low, high)), abs=1e-6)
    at_8g = low + (high - low) * 1.8 / 3.5
    assert figures["nf_8g_db"] == pytest.approx(10 * np.log10(at_8g), abs=1e-6)


def test_peak_inside_band(tmp_path):
    factor = 2.0 + np.exp(-(((FREQUENCY - 7.5e9) / 0.3e9) ** 2))
    write_noise(tmp_path, factor)
    figures, _ = noise.measure(tmp_path)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(factor.max()), abs=1e-6)


# FAILURES
@pytest.fixture
def good(tmp_path):
    write_noise(tmp_path, ramp(2.0, 3.0))
    return tmp_path


def run(folder, capsys):
    code = measure.main(["noise", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def test_good_prints_figures(good, capsys):
    code, out, err = run(good, capsys)
    assert code == 0 and err == ""
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["nf_max_db", "nf_8g_db"]


def test_missing_file(good, capsys):
    (good / "noise.dat").unlink()
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "noise.dat" in err and len(err.splitlines()) == 1


def test_missing_column(good, capsys):
    rename_column(good / "noise.dat", "inoise_spectrum", "inoise")
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "inoise_spectrum" in err and len(err.splitlines()) == 1


def test_garbled_line(good, capsys):
    garble(good / "noise.dat", line=5)
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "unparsed" in err and len(err.splitlines()) == 1


def test_band_not_covered(tmp_path, capsys):
    write_noise(tmp_path, np.full(10, 2.0), frequency=np.linspace(7e9, 11e9, 10))
    code, out, err = run(tmp_path, capsys)
    assert code == 1 and out == ""


# NGSPICE RUN
def test_ngspice_pad(tmp_path):
    # A matched pad at 290 K has a noise figure equal to its loss.
    deck = Path(__file__).parent / "cases" / "noise_pad.cir"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    figures, _ = noise.measure(tmp_path)
    shunt, series = 150.48, 37.35
    nodes = np.array([[1 / 50 + 1 / shunt + 1 / series, -1 / series],
                      [-1 / series, 1 / 50 + 1 / shunt + 1 / series]])
    loss_db = -20 * np.log10(2 * np.linalg.solve(nodes, [1 / 50, 0])[1])
    assert figures["nf_max_db"] == pytest.approx(loss_db, abs=1e-3)
    assert figures["nf_8g_db"] == pytest.approx(loss_db, abs=1e-3)

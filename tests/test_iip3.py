import numpy as np
import pytest

from dablna import iip3, measure
from dablna.wrdata import write
from test_wrdata import garble, rename_column


def time_grid(stop=40e-9, seed=3):
    # Non-uniform steps of 0.5 to 1.5 ps, as a transient run writes them.
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(stop / 0.9e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write_two_tone(folder, emf, fund, im3, early_im3=0.0):
    time = time_grid()
    source = tone(time, 8.0e9, emf) + tone(time, 8.1e9, emf, 0.4)
    output = (0.3 + tone(time, 8.0e9, fund[0], 1.1) + tone(time, 8.1e9, fund[1], 2.0)
              + tone(time, 7.9e9, im3[0], 0.3) + tone(time, 8.2e9, im3[1], -0.9)
              + tone(time, 16.1e9, 0.01, 0.5))
    # A product that stops before the last 20 ns must not count.
    output += np.where(time < 15e-9, tone(time, 8.2e9, early_im3), 0.0)
    write(folder / "iip3.dat", "time", time, {"v(rfout)": output, "v(src)": source})


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


@pytest.mark.parametrize("fund, im3", [((0.10, 0.12), (2e-4, 1e-4)),
                                        ((0.12, 0.10), (1e-4, 2e-4))])
def test_weaker_tone_and_stronger_product(tmp_path, fund, im3):
    write_two_tone(tmp_path, 0.02, fund, im3, early_im3=0.01)
    figures, _ = iip3.measure(tmp_path)
    p_in = dbm(0.01)      # the emf's available power per tone: -30 dBm
    expected = p_in + (dbm(min(fund)) - dbm(max(im3))) / 2
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_input_level_sets_intercept(tmp_path):
    write_two_tone(tmp_path, 0.04, (0.1, 0.1), (1e-4, 1e-4))
    figures, _ = iip3.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(dbm(0.02) + 30.0, abs=0.01)


def test_too_short(tmp_path, capsys):
    time = time_grid(stop=15e-9)
    write(tmp_path / "iip3.dat", "time", time,
          {"v(rfout)": tone(time, 8e9, 0.1), "v(src)": tone(time, 8e9, 0.02)})
    assert measure.main(["iip3", str(tmp_path)]) == 1


# FAILURES
@pytest.fixture
def good(tmp_path):
    write_two_tone(tmp_path, 0.02, (0.1, 0.1), (1e-4, 1e-4))
    return tmp_path


def run(folder, capsys):
    code = measure.main(["iip3", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def test_good_prints_figure(good, capsys):
    code, out, err = run(good, capsys)
    assert code == 0 and err == "" and out.startswith("iip3_dbm = ")


def test_missing_file(good, capsys):
    (good / "iip3.dat").unlink()
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "iip3.dat" in err and len(err.splitlines()) == 1


def test_missing_column(good, capsys):
    rename_column(good / "iip3.dat", "v(src)", "v(tone)")
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "v(src)" in err and len(err.splitlines()) == 1


def test_garbled_line(good, capsys):
    garble(good / "iip3.dat", line=100)
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "unparsed" in err and len(err.splitlines()) == 1

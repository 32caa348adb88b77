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


def write_two_tone(path, emf, fund, im3, early_im3=0.0, stop=40e-9):
    time = time_grid(stop)
    source = tone(time, 8.0e9, emf) + tone(time, 8.1e9, emf, 0.4)
    output = (0.3 + tone(time, 8.0e9, fund[0], 1.1) + tone(time, 8.1e9, fund[1], 2.0)
              + tone(time, 7.9e9, im3[0], 0.3) + tone(time, 8.2e9, im3[1], -0.9)
              + tone(time, 16.1e9, 0.01, 0.5))
    # A product that stops before the last 20 ns must not count.
    output += np.where(time < 15e-9, tone(time, 8.2e9, early_im3), 0.0)
    write(path, "time", time, {"v(rfout)": output, "v(src)": source})


def write_levels(folder, emf, fund, im3, step_db=5.0, im3_slope=3.0, fund_slope=1.0,
                 early_im3=0.0):
    # Two levels step_db apart, the products scaled by their slopes.
    for index, name in enumerate(("iip3_m45.dat", "iip3_m40.dat")):
        up = index * step_db
        write_two_tone(folder / name, emf * 10 ** (up / 20),
                       [a * 10 ** (fund_slope * up / 20) for a in fund],
                       [a * 10 ** (im3_slope * up / 20) for a in im3], early_im3)


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


def test_known_intercept(tmp_path):
    # -30 dBm a tone, 0.1 V of output tone and 0.1 mV of product: 0 dBm.
    write_levels(tmp_path, 0.02, (0.1, 0.1), (1e-4, 1e-4))
    figures, _ = iip3.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_2tone_db"] == pytest.approx(dbm(0.1) + 30, abs=0.01)


@pytest.mark.parametrize("fund, im3", [((0.10, 0.12), (2e-4, 1e-4)),
                                        ((0.12, 0.10), (1e-4, 2e-4))])
def test_weaker_tone_and_stronger_product(tmp_path, fund, im3):
    write_levels(tmp_path, 0.02, fund, im3, early_im3=0.01)
    figures, _ = iip3.measure(tmp_path)
    expected = dbm(0.01) + (dbm(min(fund)) - dbm(max(im3))) / 2
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_input_level_sets_intercept(tmp_path):
    write_levels(tmp_path, 0.04, (0.1, 0.1), (1e-4, 1e-4))
    figures, _ = iip3.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(dbm(0.02) + 30.0, abs=0.01)


@pytest.mark.parametrize("im3_slope, fund_slope", [(2.0, 1.0), (3.6, 1.0), (3.0, 0.7)])
def test_slope_out_of_range_fails(tmp_path, capsys, im3_slope, fund_slope):
    write_levels(tmp_path, 0.02, (0.1, 0.1), (1e-4, 1e-4), im3_slope=im3_slope,
                 fund_slope=fund_slope)
    assert measure.main(["iip3", str(tmp_path)]) == 1
    assert "slope" in capsys.readouterr().err


def test_levels_too_close_fail(tmp_path, capsys):
    write_levels(tmp_path, 0.02, (0.1, 0.1), (1e-4, 1e-4), step_db=1.0)
    assert measure.main(["iip3", str(tmp_path)]) == 1
    assert "span" in capsys.readouterr().err


def test_too_short(tmp_path):
    write_levels(tmp_path, 0.02, (0.1, 0.1), (1e-4, 1e-4))
    write_two_tone(tmp_path / "iip3_m40.dat", 0.02, (0.1, 0.1), (1e-4, 1e-4), stop=15e-9)
    assert measure.main(["iip3", str(tmp_path)]) == 1


# FAILURES
@pytest.fixture
def good(tmp_path):
    write_levels(tmp_path, 0.02, (0.1, 0.1), (1e-4, 1e-4))
    return tmp_path


def run(folder, capsys):
    code = measure.main(["iip3", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def test_good_prints_figures(good, capsys):
    code, out, err = run(good, capsys)
    assert code == 0 and err == "" and out.startswith("iip3_dbm = ")


def test_one_level_fails(good, capsys):
    (good / "iip3_m45.dat").unlink()
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "two tone levels" in err and len(err.splitlines()) == 1


def test_missing_column(good, capsys):
    rename_column(good / "iip3_m40.dat", "v(src)", "v(tone)")
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "v(src)" in err and len(err.splitlines()) == 1


def test_garbled_line(good, capsys):
    garble(good / "iip3_m45.dat", line=100)
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "unparsed" in err and len(err.splitlines()) == 1

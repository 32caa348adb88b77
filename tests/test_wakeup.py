import numpy as np
import pytest

from dablna import measure, wakeup
from dablna.wrdata import write
from test_wrdata import garble, rename_column

TONE = 8e9
EMF = 0.02
FINAL = 0.05        # 14 dB over EMF / 2


def time_grid(stop=200e-9, seed=7):
    steps = np.random.default_rng(seed).uniform(1e-12, 3e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def ramp(time, start, low, high, edge=0.2e-9):
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def write_wakeup(folder, amplitude, enable):
    time = time_grid()
    carrier = np.sin(2 * np.pi * TONE * time + 0.3)
    drift = 0.05 * np.exp(-np.maximum(time - 40e-9, 0) / 50e-9)   # bias settling at RFOUT
    write(folder / "wakeup.dat", "time", time, {
        "v(rfout)": drift + amplitude(time) * carrier,
        "v(src)": EMF * np.sin(2 * np.pi * TONE * time),
        "v(en)": enable(time),
    })


def rising_en(time):
    return ramp(time, 40e-9, 0.0, 1.2)       # half level at 40.1 ns


def exponential_rise(start, tau):
    return lambda time: FINAL * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)


def test_exponential_rise(tmp_path):
    write_wakeup(tmp_path, exponential_rise(45e-9, 10e-9), rising_en)
    figures, _ = wakeup.measure(tmp_path)
    inside = 45e-9 + 10e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert figures["settle_ns"] == pytest.approx((inside - 40.1e-9) * 1e9, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(FINAL / (EMF / 2)), abs=0.01)


def test_overshoot(tmp_path):
    def amplitude(time):
        return FINAL * np.where(time > 45e-9, 1 + 0.5 * np.exp(-(time - 45e-9) / 10e-9), 0.0)
    write_wakeup(tmp_path, amplitude, rising_en)
    figures, _ = wakeup.measure(tmp_path)
    inside = 45e-9 + 10e-9 * np.log(0.5 / (10 ** (1 / 20) - 1))
    assert figures["settle_ns"] == pytest.approx((inside - 40.1e-9) * 1e9, abs=0.05)


def test_rising_edge_not_falling(tmp_path):
    # EN starts high, falls at 20 ns and rises again at 40 ns.
    def enable(time):
        return np.where(time < 30e-9, ramp(time, 20e-9, 1.2, 0.0), ramp(time, 40e-9, 0.0, 1.2))
    write_wakeup(tmp_path, exponential_rise(45e-9, 10e-9), enable)
    figures, _ = wakeup.measure(tmp_path)
    inside = 45e-9 + 10e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert figures["settle_ns"] == pytest.approx((inside - 40.1e-9) * 1e9, abs=0.05)


def test_never_outside_after_enable(tmp_path):
    write_wakeup(tmp_path, lambda time: np.full_like(time, FINAL), rising_en)
    figures, _ = wakeup.measure(tmp_path)
    assert figures["settle_ns"] == 0.0


def test_enable_never_rises(tmp_path, capsys):
    write_wakeup(tmp_path, exponential_rise(45e-9, 10e-9), lambda time: np.zeros_like(time))
    assert measure.main(["wakeup", str(tmp_path)]) == 1


# FAILURES
@pytest.fixture(scope="module")
def good_lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wakeup")
    write_wakeup(folder, exponential_rise(45e-9, 10e-9), rising_en)
    return (folder / "wakeup.dat").read_text()


@pytest.fixture
def good(tmp_path, good_lines):
    (tmp_path / "wakeup.dat").write_text(good_lines)
    return tmp_path


def run(folder, capsys):
    code = measure.main(["wakeup", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def test_good_prints_figures(good, capsys):
    code, out, err = run(good, capsys)
    assert code == 0 and err == ""
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["settle_ns", "gain_db"]


def test_missing_file(good, capsys):
    (good / "wakeup.dat").unlink()
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "wakeup.dat" in err and len(err.splitlines()) == 1


@pytest.mark.parametrize("column", ["v(rfout)", "v(src)", "v(en)"])
def test_missing_column(good, capsys, column):
    rename_column(good / "wakeup.dat", column, "v(other)")
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and column in err and len(err.splitlines()) == 1


def test_garbled_line(good, capsys):
    garble(good / "wakeup.dat", line=1000)
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "unparsed" in err and len(err.splitlines()) == 1

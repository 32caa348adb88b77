import numpy as np
import pytest

from dablna import measure, selftest
from dablna.wrdata import write
from test_wrdata import garble, rename_column

PERIOD = 10e-9
DELAY = 0.2e-9      # clock edge to logic outputs
EDGE = 0.1e-9
DECIDE = 2e-9       # strobe rise to comparator output
VDD = 1.14
START = 100e-9


# SEQUENCER MODEL
def schedule(level_lna, level_bypass):
    # Cycles of (code, en_st, en_sb, strobe) of one self-test, and each
    # search's code and out-of-range flag; level_* gives sig over threshold.
    cycles = [(31, 0, 0, 0)] * 16 + [(31, 1, 0, 0)] * 16

    def search(st, sb, level):
        kept = 0
        for k in range(4, -1, -1):
            code = kept | 1 << k
            cycles.extend([(code, st, sb, 0)] * 3 + [(code, st, sb, 1)])
            if level(code) > 1:
                kept = code
        if kept == 0:
            cycles.extend([(0, st, sb, 0)] * 3 + [(0, st, sb, 1)])
            return 0, not level(0) > 1
        return kept, kept == 31

    lna = search(1, 0, level_lna)
    cycles.extend([(31, 0, 1, 0)] * 5)
    bypass = search(0, 1, level_bypass)
    return cycles, lna, bypass


def stairs(time, values, before, after):
    # Logic level of one output that takes values[i] in cycle i.
    edges = START + PERIOD * np.arange(len(values) + 1) + DELAY
    levels = [before] + list(values) + [after]
    points_t, points_v = [0.0], [before]
    for edge, old, new in zip(edges, levels[:-1], levels[1:]):
        if new != old:
            points_t += [edge, edge + EDGE]
            points_v += [old, new]
    return VDD * np.interp(time, points_t, points_v)


def write_selftest(folder, gain_db=13.4, tone_db=8.3, s21_db=12.9, limits=(10, 15),
                   corrupt=None, both_paths_at=None, step_lna=None, step_bypass=None,
                   offset_bypass=None):
    # step_lna and step_bypass add dB to the detected level at given codes,
    # offset_bypass adds to sig itself in the bypass search.
    def level_lna(code):
        return 10 ** ((tone_db + gain_db - code + (step_lna or {}).get(code, 0)) / 10)

    def level_bypass(code):
        return 10 ** ((tone_db - code + (step_bypass or {}).get(code, 0)) / 10)

    cycles, (code_lna, out_lna), (code_bypass, out_bypass) = schedule(level_lna, level_bypass)
    end = START + PERIOD * len(cycles) + DELAY
    time = np.arange(0, end + 50e-9, 0.05e-9)

    # the sequencer's outputs
    code = [c[0] for c in cycles]
    columns = {
        "strobe": stairs(time, [c[3] for c in cycles], 0, 0),
        "en_st": stairs(time, [c[1] for c in cycles], 0, 0),
        "en_sb": stairs(time, [c[2] for c in cycles], 0, 0),
    }
    if both_paths_at is not None:
        columns["en_st"] = np.maximum(columns["en_st"], columns["en_sb"] * (time > both_paths_at))
    for bit in range(5):
        columns[f"code{bit}"] = stairs(time, [c >> bit & 1 for c in code], 1, 1)

    # results after done
    results = {
        "gain": max(code_lna - code_bypass, 0),
        "range": int(out_lna or out_bypass),
    }
    results["pass"] = int(limits[0] <= results["gain"] <= limits[1] and not results["range"])
    results["fail"] = 1 - results["pass"]
    results.update(corrupt or {})
    idle = [0] * len(cycles)
    columns["done"] = stairs(time, idle, 0, 1)
    for name in ("pass", "fail", "range"):
        columns[name] = stairs(time, idle, 0, results[name])
    for bit in range(5):
        columns[f"gain{bit}"] = stairs(time, idle, 0, results["gain"] >> bit & 1)
        columns[f"limlo{bit}"] = np.full_like(time, VDD * (limits[0] >> bit & 1))
        columns[f"limhi{bit}"] = np.full_like(time, VDD * (limits[1] >> bit & 1))
    columns["vdd"] = np.full_like(time, VDD)

    # detector and comparator
    sig = np.zeros_like(time)
    cmp = np.zeros_like(time)
    decision = 0.0
    for index, (c, st, sb, strobe) in enumerate(cycles):
        begin = START + PERIOD * index + DELAY
        target = level_lna(c) if st else level_bypass(c) if sb else 0.0
        if sb:
            target += (offset_bypass or {}).get(c, 0.0)
        inside = (time >= begin) & (time < begin + PERIOD)
        previous = sig[np.searchsorted(time, begin) - 1]
        sig[inside] = target + (previous - target) * np.exp(-(time[inside] - begin) / 1.5e-9)
        if strobe:
            # Kickback while the strobe is high and a dip before the last
            # 5 ns, both of which the average must skip.
            sig[inside & (time > begin + 0.5e-9) & (time < begin + 3e-9)] += 0.4
            sig[(time > begin - 8e-9) & (time < begin - 5.5e-9)] -= 0.3
            old, decision = decision, float(target > 1)
            cmp[time >= begin + DECIDE] = VDD * decision
            ramp = (time >= begin + DECIDE - EDGE) & (time < begin + DECIDE)
            cmp[ramp] = VDD * (old + (decision - old) * (time[ramp] - begin - DECIDE + EDGE) / EDGE)
    columns["sig"] = sig
    columns["cmp"] = cmp
    write(folder / "st_tran.dat", "time", time, columns)

    # ac S21, linear in frequency so that 8 GHz is interpolated exactly
    frequency = np.array([7.9e9, 8.05e9, 8.2e9])
    s21 = 10 ** (s21_db / 20) * (1 + 0.2j * (frequency - 8e9) / 1e9)
    write(folder / "st_ac.dat", "frequency", frequency,
          {"v(p1)": 0.3 + 0.1j * np.ones(3), "v(p2)": s21 / 2})
    return code_lna, code_bypass


# KNOWN ANSWERS
def test_in_range(tmp_path):
    assert write_selftest(tmp_path) == (21, 8)
    figures, notes = selftest.measure(tmp_path)
    assert notes == []
    assert figures["code_lna"] == 21 and figures["code_bypass"] == 8
    assert figures["gain_code"] == 13
    assert figures["gain_unq_db"] == pytest.approx(13.4, abs=1e-4)
    assert figures["s21_8g_db"] == pytest.approx(12.9, abs=1e-6)
    assert figures["error_db"] == pytest.approx(1.5, abs=1e-4)
    assert figures["gain_error_db"] == pytest.approx(0.1, abs=1e-6)
    assert figures["code_margin"] == 8
    assert figures["step_error_db"] == pytest.approx(0, abs=1e-4)
    assert figures["bits_ok"] == 1 and figures["range_flag"] == 0


def test_gain_below_s21(tmp_path):
    write_selftest(tmp_path, gain_db=12.2, tone_db=7.5, s21_db=12.9)
    figures, _ = selftest.measure(tmp_path)
    assert (figures["code_lna"], figures["code_bypass"]) == (19, 7)
    assert figures["gain_unq_db"] == pytest.approx(12.2, abs=1e-4)
    assert figures["error_db"] == pytest.approx(1.7, abs=1e-4)
    assert figures["gain_error_db"] == pytest.approx(0.9, abs=1e-6)
    assert figures["code_margin"] == 7


@pytest.mark.parametrize("gain_db, tone_db, codes, margin", [
    (19.4, 8.3, (27, 8), 4),    # LNA code nearest 31
    (13.4, 4.5, (17, 4), 4),    # bypass code nearest 0
    (13.4, 1.5, (14, 1), 1),
])
def test_code_margin(tmp_path, gain_db, tone_db, codes, margin):
    assert write_selftest(tmp_path, gain_db=gain_db, tone_db=tone_db) == codes
    assert selftest.measure(tmp_path)[0]["code_margin"] == margin


def test_bypass_at_code_zero(tmp_path):
    # No bypass trial is kept; the extra strobe at code 0 finds it above.
    assert write_selftest(tmp_path, gain_db=13.1, tone_db=0.6) == (13, 0)
    figures, _ = selftest.measure(tmp_path)
    assert figures["range_flag"] == 0 and figures["bits_ok"] == 1
    assert figures["gain_unq_db"] == pytest.approx(13.1, abs=1e-4)


@pytest.mark.parametrize("gain_db, tone_db, codes", [
    (13.4, 19.5, (31, 19)),     # LNA search ends at 31
    (13.4, -0.5, (12, 0)),      # bypass below the threshold at code 0
])
def test_out_of_range(tmp_path, gain_db, tone_db, codes):
    assert write_selftest(tmp_path, gain_db=gain_db, tone_db=tone_db) == codes
    figures, notes = selftest.measure(tmp_path)
    assert figures["range_flag"] == 1 and figures["bits_ok"] == 1
    assert (figures["code_lna"], figures["code_bypass"]) == codes
    assert "error_db" not in figures and "gain_unq_db" not in figures
    assert "gain_error_db" not in figures and figures["code_margin"] == 0
    assert len(notes) == 1


# ONE-CODE STEPS
# The bypass search runs 16, 8, 12, 10, 9 and the LNA search 16, 24, 20, 22,
# 21, so the one-code steps are 10 to 9 and 22 to 21.
@pytest.mark.parametrize("step_lna, step_bypass, error", [
    (None, {9: 0.3}, 0.3),      # bypass step of 1.3 dB
    (None, {9: -0.45}, 0.45),   # bypass step of 0.55 dB
    ({21: 0.2}, None, 0.2),
    ({21: -0.35}, None, 0.35),  # LNA step of 0.65 dB
])
def test_step_error(tmp_path, step_lna, step_bypass, error):
    assert write_selftest(tmp_path, step_lna=step_lna, step_bypass=step_bypass) == (21, 8)
    figures, _ = selftest.measure(tmp_path)
    assert figures["step_error_db"] == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("step_lna, step_bypass, message", [
    (None, {9: 0.6}, "from code 10 to 9 and sig moves +1.60 dB"),
    (None, {10: 0.6}, "from code 10 to 9 and sig moves +0.40 dB"),
    ({21: -0.55}, None, "from code 22 to 21 and sig moves +0.45 dB"),
    ({22: -0.55}, None, "from code 22 to 21 and sig moves +1.55 dB"),
])
def test_step_out_of_limit(tmp_path, capsys, step_lna, step_bypass, message):
    assert write_selftest(tmp_path, step_lna=step_lna, step_bypass=step_bypass) == (21, 8)
    code, out, err = run(tmp_path, capsys)
    assert code == 1 and out == "" and message in err


def test_step_from_zero_level(tmp_path, capsys):
    # A level below zero at code 9 cannot be compared in dB.
    assert write_selftest(tmp_path, offset_bypass={9: -1.0}) == (21, 8)
    code, out, err = run(tmp_path, capsys)
    assert code == 1 and "not both positive" in err


def test_step_with_garbled_level(tmp_path, capsys):
    write_selftest(tmp_path)
    garble_column(tmp_path / "st_tran.dat", "sig", 760e-9)
    code, out, err = run(tmp_path, capsys)
    assert code == 1 and out == "" and "unparsed" in err


@pytest.mark.parametrize("corrupt", [
    {"gain": 14}, {"gain": 12}, {"pass": 0}, {"fail": 1}, {"range": 1},
])
def test_bits_disagree(tmp_path, corrupt):
    write_selftest(tmp_path, corrupt=corrupt)
    figures, _ = selftest.measure(tmp_path)
    assert figures["bits_ok"] == 0


@pytest.mark.parametrize("limits, passed", [((13, 13), 1), ((14, 20), 0), ((0, 12), 0),
                                            ((15, 10), 0)])
def test_limits(tmp_path, limits, passed):
    write_selftest(tmp_path, limits=limits)
    assert selftest.measure(tmp_path)[0]["bits_ok"] == 1
    write_selftest(tmp_path, limits=limits, corrupt={"pass": 1 - passed, "fail": passed})
    assert selftest.measure(tmp_path)[0]["bits_ok"] == 0


def test_strobe_with_both_paths(tmp_path, capsys):
    write_selftest(tmp_path, both_paths_at=700e-9)
    assert measure.main(["selftest", str(tmp_path)]) == 1
    assert "en_st and en_sb both high" in capsys.readouterr().err


# FAILURES
@pytest.fixture(scope="module")
def good_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("selftest")
    write_selftest(folder)
    return {name: (folder / name).read_text() for name in ("st_ac.dat", "st_tran.dat")}


@pytest.fixture
def good(tmp_path, good_files):
    for name, text in good_files.items():
        (tmp_path / name).write_text(text)
    return tmp_path


def run(folder, capsys):
    code = measure.main(["selftest", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def garble_column(path, name, at):
    lines = path.read_text().splitlines(keepends=True)
    column = lines[0].split().index(name)
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if float(fields[0]) >= at:
            fields[column] = fields[column][:4] + "q" + fields[column][5:]
            lines[index] = " " + " ".join(fields) + "\n"
            break
    path.write_text("".join(lines))


def test_good_prints_figures(good, capsys):
    code, out, err = run(good, capsys)
    assert code == 0 and err == ""
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "bits_ok", "gain_code", "gain_unq_db", "s21_8g_db", "code_lna", "code_bypass",
        "range_flag", "code_margin", "step_error_db", "error_db", "gain_error_db"]


@pytest.mark.parametrize("name", ["st_ac.dat", "st_tran.dat"])
def test_missing_file(good, capsys, name):
    (good / name).unlink()
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and name in err and len(err.splitlines()) == 1


@pytest.mark.parametrize("name, column", [("st_ac.dat", "v(p2)"), ("st_tran.dat", "limhi3"),
                                          ("st_tran.dat", "sig"), ("st_tran.dat", "vdd")])
def test_missing_column(good, capsys, name, column):
    rename_column(good / name, column, "other")
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and column in err and len(err.splitlines()) == 1


@pytest.mark.parametrize("name", ["st_ac.dat", "st_tran.dat"])
def test_garbled_line(good, capsys, name):
    garble(good / name)
    code, out, err = run(good, capsys)
    assert code == 1 and out == "" and "unparsed" in err and len(err.splitlines()) == 1

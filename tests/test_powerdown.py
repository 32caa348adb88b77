"""Tests of the power-down bench's reading of its two runs, on values typed in here."""

import pytest

from dablna.model_bench import BenchError
from dablna.powerdown_bench import (HIGH_AT, OUTPUTS, ROOT, check_levels, figures, inline,
                                    totals, with_header)
from dablna.wrdata import MeasureError

LOG = """\
Note: Simulation executed from .control section
idd                 =  -1.416700e-06 from=  1.250000e-06 to=  1.450000e-06
receive_ma = 8.585
run_ma = 9.0517
idd_vdd_ua = 1.4017
cmp_v               =  1.260000e+00
"""


def test_figures_reads_echo_and_meas_lines():
    found = figures(LOG, ("receive_ma", "idd_vdd_ua", "cmp_v"))
    assert found == {"receive_ma": 8.585, "idd_vdd_ua": 1.4017, "cmp_v": 1.26}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="run_ma_x"):
        figures(LOG, ("receive_ma", "run_ma_x"))


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        figures("idd_vdd_ua = 1.4.2\n", ("idd_vdd_ua",))


def test_totals_add_the_larger_logic_state_in_either_order():
    analog = {"receive_ma": 8.5, "run_ma": 9.0, "idd_vdd_ua": 1.40}
    for burst, paused in ((2.97, 3.03), (3.03, 2.97)):
        result = totals(analog, {"idd_vddd_burst_ua": burst, "idd_vddd_paused_ua": paused})
        assert result["idd_vddd_ua"] == pytest.approx(3.03)
        # the sum, not the difference or the VDD part alone
        assert result["idd_ua"] == pytest.approx(4.43)
        assert result["idd_vdd_ua"] == pytest.approx(1.40)


def good_levels(vddd=1.26):
    return {f"lv_{i}_{n}": (vddd if n in high else 0.0)
            for i, high in HIGH_AT.items() for n in OUTPUTS}


def test_levels_as_expected_pass():
    assert check_levels(good_levels(), 1.26) == []


def test_an_enable_left_on_or_a_code_bit_low_is_caught():
    levels = good_levels()
    levels["lv_paused_en_lna"] = 1.2
    levels["lv_idle_code3"] = 0.05
    wrong = check_levels(levels, 1.26)
    assert any("en_lna at paused" in w and "not low" in w for w in wrong)
    assert any("code3 at idle" in w and "not high" in w for w in wrong)
    assert len(wrong) == 2


def test_half_level_is_neither():
    levels = good_levels()
    levels["lv_run_en_det"] = 0.63
    assert check_levels(levels, 1.26) == ["en_det at run is 0.50 VDDD, not high"]


def test_header_goes_after_the_title_and_root_is_written_out():
    text = "title line\n.param cmp_level=0\nx1 a b $ROOT/file\n"
    deck = with_header(text, "/h.spice", "/n.spice", replace={"cmp_level=0": "cmp_level=1.26"})
    lines = deck.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert ".param cmp_level=1.26" in lines
    assert f"x1 a b {ROOT}/file" in lines


def test_replace_that_is_not_there_once_fails():
    with pytest.raises(BenchError, match="0 times"):
        with_header("t\n.param a=1\n", "/h", replace={"cmp_level=0": "cmp_level=1"})


def test_project_include_is_written_out_and_a_missing_one_fails(tmp_path):
    text = inline(".include $ROOT/benches/receive_mode.inc\n")
    assert "vc_bias en_bias 0 {vddd}" in text
    assert ".include" not in text
    with pytest.raises(BenchError, match="no file"):
        inline(".include $ROOT/benches/nokit.inc\n")

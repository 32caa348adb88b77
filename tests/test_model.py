import math

import pytest

from dablna import model

IDEAL = model.SelftestPath(tone_dbm=-10, code0_loss_db=3, step_db=(1, 2, 4, 8, 16),
                           pad_loss_db=12, st_loss_db=1, sb_loss_db=1, lna_gain_db=15,
                           crossing_dbm=-40)


def path(**changes):
    values = {**IDEAL.__dict__, **changes}
    return model.SelftestPath(**values)


# SELF-TEST PATH
def test_attenuation_adds_the_set_bits():
    assert model.attenuation_db(IDEAL, 0) == 3
    assert model.attenuation_db(IDEAL, 0b10101) == 3 + 1 + 4 + 16
    uneven = path(step_db=(1.2, 2, 4, 8, 15))
    assert model.attenuation_db(uneven, 31) == pytest.approx(3 + 1.2 + 2 + 4 + 8 + 15)


def test_lna_and_bypass_levels():
    assert model.level_dbm(IDEAL, 5, True) == pytest.approx(-10 - 8 - 12 - 1 + 15)
    assert model.level_dbm(IDEAL, 5, False) == pytest.approx(-10 - 8 - 12 - 1)


def test_codes_of_a_15_db_part():
    # LNA: -11 - code above -40 up to code 28; bypass: -26 - code up to code 13
    found = model.result(IDEAL, 10, 20)
    assert (found["lna_code"], found["bypass_code"], found["gain"]) == (28, 13, 15)
    assert found["pass"] and not found["range"] and not found["fail"]


def test_search_edges():
    assert model.search(path(lna_gain_db=40), True) == (31, True)
    assert model.search(path(crossing_dbm=-20), False) == (0, True)
    assert model.search(path(crossing_dbm=-26.5), False) == (0, False)


def test_gain_is_floored_and_limits_the_wrong_way_fail():
    assert model.result(path(lna_gain_db=-3), 0, 31)["gain"] == 0
    assert model.result(IDEAL, 20, 10)["fail"]


def test_switch_difference_moves_the_estimate():
    assert model.unquantised_gain_db(path(st_loss_db=1.5, sb_loss_db=1.0)) == pytest.approx(14.5)
    assert model.unquantised_gain_db(path(st_loss_db=1.0, sb_loss_db=1.5)) == pytest.approx(15.5)


def test_crossing_of_the_square_law():
    # 20 mV at 2 V/mW is 0.01 mW, -20 dBm; twice the gain is 3 dB lower
    assert model.crossing_dbm(0.02, 2.0) == pytest.approx(-20)
    assert model.crossing_dbm(0.02, 4.0) == pytest.approx(-20 - 10 * math.log10(2))


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        path(step_db=(1, 2, 4, 8))
    with pytest.raises(ValueError):
        path(lna_gain_db=float("nan"))
    with pytest.raises(ValueError):
        model.attenuation_db(IDEAL, 32)
    with pytest.raises(ValueError):
        model.crossing_dbm(-0.01, 2.0)

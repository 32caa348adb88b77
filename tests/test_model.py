import math

import numpy as np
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


def test_exact_path_has_binary_steps_and_equal_switches():
    exact = model.exact_path(path(step_db=(1.2, 2, 4, 8, 15), st_loss_db=1.5))
    assert exact.step_db == (1, 2, 4, 8, 16)
    assert exact.st_loss_db == exact.sb_loss_db == 1


def test_path_from_voltages_of_a_known_path():
    # 3 dB to the attenuator output, binary steps, then 12 dB of pad, 1 dB of S_B, 2 dB of S_T
    atn = 0.5 * 10 ** (-3 / 20)
    steps = {0: atn, **{1 << bit: atn * 10 ** (-(1 << bit) / 20) for bit in range(5)}}
    node_t = atn * 10 ** (-12 / 20)
    bypass = (atn, node_t, node_t * 10 ** (-1 / 20))
    found = model.path_from_voltages(1.0, steps, bypass, node_t * 10 ** (-2 / 20), -10, 15, -40)
    assert found.code0_loss_db == pytest.approx(3)
    assert found.step_db == pytest.approx((1, 2, 4, 8, 16))
    assert found.pad_loss_db == pytest.approx(12)
    assert found.sb_loss_db == pytest.approx(1)
    assert found.st_loss_db == pytest.approx(2)
    assert model.available_dbm(0.2) == pytest.approx(-10)


def test_attenuator_outputs_between_the_loads_of_code_0():
    # matched pi pads of 6 and 12 dB between 50 ohm: code 0 gives 0.5 V and 0.25 V for 1 V of emf
    def pad_y(loss_db):
        k = 10 ** (loss_db / 20)
        shunt, series = 50 * (k + 1) / (k - 1), 50 * (k * k - 1) / (2 * k)
        g, s = 1 / shunt, 1 / series
        return [[g + s, -s], [-s, g + s]]

    outputs = model.attenuator_outputs({0: pad_y(6), 1: pad_y(12)}, 0.5, 0.5 * 10 ** (-6 / 20))
    assert abs(outputs[0]) == pytest.approx(0.5 * 10 ** (-6 / 20))
    assert abs(outputs[1]) == pytest.approx(0.5 * 10 ** (-12 / 20))


# DETECTOR
LAW = model.SquareLaw(coupling=0.5, curvature=6e-3, gain_v_per_a=4e5)


def test_square_law_quadruples_for_twice_the_amplitude():
    assert LAW.level_v(0.02) == pytest.approx(4 * LAW.level_v(0.01))
    # 2 dB of output for each dB of input amplitude
    rise = 20 * math.log10(LAW.level_v(0.01 * 10 ** (1 / 20)) / LAW.level_v(0.01))
    assert rise == pytest.approx(2)


def test_square_law_levels_and_crossing():
    # 0.4e6 V/A x 6e-3 A/V^2 x (5 mV)^2 / 4 = 15 mV; 1 mW in 50 ohm is 0.316 V of amplitude
    assert LAW.level_v(0.01) == pytest.approx(0.015)
    assert LAW.v_per_mw() == pytest.approx(15)
    assert model.crossing_dbm(0.022, LAW.v_per_mw()) == pytest.approx(10 * math.log10(0.022 / 15))


def test_curvature_of_square_and_exponential_laws():
    assert model.curvature([3 * 0.01 ** 2, 0, 3 * 0.01 ** 2], 0.01) == pytest.approx(6)
    slope = 0.035
    currents = [7.6e-6 * math.exp(-x / slope) for x in (-5e-3, 0, 5e-3)]
    assert model.curvature(currents, 5e-3) == pytest.approx(7.6e-6 / slope ** 2, rel=5e-3)


# RECEIVE PATH, CLOSED FORM
OMEGA = 2 * math.pi * 8e9


def test_tuned_stage_at_and_off_resonance():
    gm, r_parallel, inductance = 20e-3, 500.0, 2e-9
    capacitance = 1 / (OMEGA ** 2 * inductance)
    at = model.tuned_stage_gain(gm, model.tank_impedance(OMEGA, r_parallel, inductance, capacitance))
    assert at.real == pytest.approx(-10)
    assert at.imag == pytest.approx(0, abs=1e-9)
    # at twice the resonance the tank is capacitive: susceptance 1.5 / (w0 L)
    susceptance = 1.5 / (OMEGA * inductance)
    off = model.tuned_stage_gain(gm, model.tank_impedance(2 * OMEGA, r_parallel, inductance, capacitance))
    assert abs(off) == pytest.approx(gm / math.hypot(1 / r_parallel, susceptance))
    assert math.degrees(math.atan2(-off.imag, -off.real)) == pytest.approx(
        -math.degrees(math.atan(susceptance * r_parallel)))


def test_inductor_q10():
    z = model.inductor_q10(OMEGA, 2e-9)
    assert z.imag / z.real == pytest.approx(10)
    assert model.parallel_resistance(z) == pytest.approx(101 * z.real)


def test_follower_gain():
    assert model.follower_gain(30e-3, 6e-3, 2e-3, 50) == pytest.approx(0.03 / 0.058)
    assert model.follower_gain(30e-3, 6e-3, 2e-3, 1e12) == pytest.approx(0.03 / 0.038)


def test_pads_between_50_ohm():
    assert model.pi_pad_s21(1e30, 0, 1e30) == pytest.approx(1)
    assert model.db20(model.pi_pad_s21(150.48, 37.35, 150.48)) == pytest.approx(-6, abs=0.01)
    # a shunt capacitance and a series inductance both delay the wave
    pad = model.abcd_s21(model.shunt_abcd(1j * OMEGA * 100e-15))
    assert math.atan2(pad.imag, pad.real) == pytest.approx(-math.atan(OMEGA * 100e-15 * 25))
    lead = model.abcd_s21(model.series_abcd(1j * OMEGA * 1e-9))
    assert math.atan2(lead.imag, lead.real) == pytest.approx(-math.atan(OMEGA * 1e-9 / 100))


def test_nodal_solver_gives_the_closed_form_stage():
    gm, r_parallel, inductance = 20e-3, 500.0, 2e-9
    capacitance = 1 / (OMEGA ** 2 * inductance)
    net = model.Network(OMEGA, 290.0)
    net.transistor("out", "in", model.GROUND, model.Device.simple(OMEGA, gm, 0.0, 0.0, 0.0))
    net.resistor("out", model.GROUND, r_parallel, noisy=False)
    net.admittance("out", model.GROUND, 1 / (1j * OMEGA * inductance), noisy=False)
    net.capacitor("out", model.GROUND, capacitance)
    s21, _ = model.two_port(net, "in", "out")
    loaded = model.tank_impedance(OMEGA, 1 / (1 / r_parallel + 1 / 50), inductance, capacitance)
    assert s21 == pytest.approx(2 * model.tuned_stage_gain(gm, loaded))


def test_worst_error_in_either_order_and_sign():
    assert model.worst([0.1, -0.4]) == (1, pytest.approx(0.4))
    assert model.worst([-0.4, 0.1]) == (0, pytest.approx(0.4))
    assert model.worst([0.2, 0.3]) == (1, pytest.approx(0.3))
    assert model.worst([0.3, 0.2]) == (0, pytest.approx(0.3))


def test_garbled_model_inputs_fail():
    atn = {0: 0.5, 1: 0.45, 2: 0.4, 4: 0.3, 16: 0.1}
    with pytest.raises(ValueError):
        model.path_from_voltages(1.0, atn, (0.5, 0.1, 0.09), 0.08, -10, 15, -40)
    with pytest.raises(ValueError):
        model.path_from_voltages(1.0, {**atn, 8: 0.0}, (0.5, 0.1, 0.09), 0.08, -10, 15, -40)
    with pytest.raises(ValueError):
        model.SquareLaw(coupling=0.5, curvature=-6e-3, gain_v_per_a=4e5)
    with pytest.raises(ValueError):
        model.curvature([1e-6, float("nan"), 1e-6], 5e-3)
    with pytest.raises(ValueError):
        model.attenuator_outputs({1: [[1, 0], [0, 1]]}, 0.5, 0.25)
    with pytest.raises(ValueError):
        model.worst([])
    with pytest.raises(ValueError):
        model.Device.simple(OMEGA, float("nan"), 0.0, 0.0, 0.0)



def test_voltage_gain_does_not_depend_on_the_source():
    net = model.Network(OMEGA, 290.0)
    net.resistor("in", "out", 30.0, noisy=False)
    net.resistor("out", model.GROUND, 10.0, noisy=False)
    net.resistor("in", model.GROUND, 1e3, noisy=False)
    assert net.voltage_gain("in", "out") == pytest.approx(0.25)
    net.resistor("in", model.GROUND, 50.0, noisy=False)
    assert net.voltage_gain("in", "out") == pytest.approx(0.25)


def test_terminal_noise_from_its_squares():
    # currents of a known correlation, seen across 2 ohm and a reactance of 3 ohm
    noise = np.array([[4.0, 1 + 2j, -3 + 0.5j], [1 - 2j, 3.0, 0.2 - 1j], [-3 - 0.5j, 0.2 + 1j, 5.0]])
    r, x = 2.0, 3.0

    def square(weights):
        w = np.asarray(weights, dtype=complex)
        return float(np.real(w @ noise @ w.conj()))

    squares = {"d": square([r, 0, 0]), "g": square([0, r, 0]), "s": square([0, 0, r]),
               "d-g": square([r, -r, 0]), "d-s": square([r, 0, -r]), "g-s": square([0, r, -r]),
               "d-jg": square([r, -1j * x, 0]), "d-js": square([r, 0, -1j * x]),
               "g-js": square([0, r, -1j * x])}
    assert model.terminal_noise(r, x, squares) == pytest.approx(noise)
    del squares["g-js"]
    with pytest.raises(ValueError):
        model.terminal_noise(r, x, squares)

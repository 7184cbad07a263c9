# ==========================================================================
# test_model_fit.py    parameter fit of the Verilog-A model
# ==========================================================================

import numpy as np
import pytest

from conftest import garble, write_table
from measure.common import InputError, NoValue
from model import fit

FREQUENCY = np.logspace(6, np.log10(20e9), 174)


# --------------------------------------------------------------------------
# Responses with known answers
# --------------------------------------------------------------------------

def shunt_peaked(frequency, gm=4.6e-3, r=650.0, c=200e-15, ratio=2.5):
    """gm (R + sL) / (1 + sRC + s^2 LC), with R^2 C / L = ratio."""
    inductance = r * r * c / ratio
    s = 2j * np.pi * frequency
    return gm * (r + s * inductance) / (1 + s * r * c + s * s * inductance * c)


def real_poles(frequency, a0, first, second):
    s = 2j * np.pi * frequency
    return a0 / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def dense_bandwidth(function):
    """-3 dB frequency of a response on a fine grid, for reference."""
    frequency = np.logspace(6, 11, 200001)
    return fit.bandwidth(frequency, function(frequency))


def fitted_bandwidth(parameters, a0):
    return dense_bandwidth(lambda f: fit.pole_pair(f, a0, parameters["f_p"],
                                                   parameters["q_p"], parameters["f_z"]))


# --------------------------------------------------------------------------
# Bandwidth
# --------------------------------------------------------------------------

def test_bandwidth_of_one_pole():
    s = 2j * np.pi * FREQUENCY
    response = 3.0 / (1 + s / (2 * np.pi * 1e9))
    assert fit.bandwidth(FREQUENCY, response) == pytest.approx(1e9, rel=5e-3)


def test_bandwidth_of_shunt_peaked_response():
    # Shunt peaking at R^2 C / L = 2.5 widens 1 / (2 pi R C) by about 1.7
    plain = 1 / (2 * np.pi * 650.0 * 200e-15)
    assert dense_bandwidth(shunt_peaked) / plain == pytest.approx(1.7, abs=0.1)


def test_bandwidth_needs_a_fall():
    with pytest.raises(NoValue, match="never falls 3 dB"):
        fit.bandwidth(FREQUENCY, np.full(FREQUENCY.size, 3.0 + 0j))


# --------------------------------------------------------------------------
# Pole pair and zero
# --------------------------------------------------------------------------

def test_shunt_peaked_bandwidth_within_one_percent():
    response = shunt_peaked(FREQUENCY)
    a0 = abs(response[0])
    parameters = fit.fit_poles(FREQUENCY, response, a0)
    assert fitted_bandwidth(parameters, a0) == pytest.approx(dense_bandwidth(shunt_peaked),
                                                             rel=0.01)


def test_shunt_peaked_parameters_recovered():
    r, c, ratio = 650.0, 200e-15, 2.5
    inductance = r * r * c / ratio
    response = shunt_peaked(FREQUENCY, r=r, c=c, ratio=ratio)
    parameters = fit.fit_poles(FREQUENCY, response, abs(response[0]))
    assert parameters["f_p"] == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * c)),
                                              rel=0.01)
    assert parameters["q_p"] == pytest.approx(np.sqrt(inductance * c) / (r * c), rel=0.01)
    assert parameters["f_z"] == pytest.approx(r / inductance / (2 * np.pi), rel=0.01)


def test_real_poles_bandwidth_within_one_percent():
    function = lambda f: real_poles(f, 3.0, 1.2e9, 4e9)
    parameters = fit.fit_poles(FREQUENCY, function(FREQUENCY), 3.0)
    assert parameters["q_p"] < 0.5
    assert fitted_bandwidth(parameters, 3.0) == pytest.approx(dense_bandwidth(function),
                                                              rel=0.01)


def test_real_poles_in_either_order():
    first = fit.fit_poles(FREQUENCY, real_poles(FREQUENCY, 3.0, 1.2e9, 4e9), 3.0)
    second = fit.fit_poles(FREQUENCY, real_poles(FREQUENCY, 3.0, 4e9, 1.2e9), 3.0)
    for key in ("f_p", "q_p"):
        assert first[key] == pytest.approx(second[key], rel=1e-3)


def test_load_factor_is_taken_out():
    # The model's response in the load is the stage's, so the fit of the
    # stage's response with the output pole taken out gives the bare pair
    response = shunt_peaked(FREQUENCY)
    load = 1 + 600.0 * 2j * np.pi * FREQUENCY * 100e-15
    a0 = abs(response[0])
    parameters = fit.fit_poles(FREQUENCY, response / load, a0, load)
    assert fitted_bandwidth(parameters, a0) == pytest.approx(dense_bandwidth(shunt_peaked),
                                                             rel=0.01)


# --------------------------------------------------------------------------
# Limiting and common mode
# --------------------------------------------------------------------------

@pytest.mark.parametrize("v_lim", [0.12, 0.24])
def test_limit_recovered(v_lim):
    vin = np.linspace(-0.4, 0.4, 17)
    vout = 0.01 + 3.0 * v_lim * np.tanh(vin / v_lim)
    assert fit.fit_limit(vin, vout, 3.0) == pytest.approx(v_lim, rel=1e-3)


def test_limit_refuses_an_inverted_transfer():
    vin = np.linspace(-0.4, 0.4, 17)
    with pytest.raises(NoValue, match="not rising"):
        fit.fit_limit(vin, -3.0 * 0.2 * np.tanh(vin / 0.2), 3.0)


def common_mode_step(tau, follow=1.0):
    time = np.arange(0, 41e-9, 10e-12)
    edge = np.clip((time - fit.CM_STEP_TIME) / 50e-12, 0, 1)
    vcm_in = 1.0 + fit.CM_STEP * edge
    since = np.clip(time - fit.CM_STEP_TIME - 25e-12, 0, None)
    vcm_out = 0.998 + follow * fit.CM_STEP * (1 - np.exp(-since / tau))
    return time, vcm_out, vcm_in


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_common_mode_pole(tau):
    f_cm = fit.fit_cm_pole(*common_mode_step(tau))
    assert f_cm == pytest.approx(1 / (2 * np.pi * tau), rel=0.02)


def test_common_mode_that_does_not_follow():
    with pytest.raises(NoValue, match="moves"):
        fit.fit_cm_pole(*common_mode_step(1e-9, follow=0.1))


# --------------------------------------------------------------------------
# Block files
# --------------------------------------------------------------------------

def write_blocks(folder, gain_sign=1.0):
    response = gain_sign * shunt_peaked(FREQUENCY)
    s = 2j * np.pi * FREQUENCY
    y_in = 1e-10 + s * 150e-15
    y_load = s * 150e-15
    write_table(folder / fit.AC_FILE, {
        "frequency": FREQUENCY,
        "gain_re": response.real, "gain_im": response.imag,
        "y_in_re": y_in.real, "y_in_im": y_in.imag,
        "y_load_re": y_load.real, "y_load_im": y_load.imag})
    write_table(folder / fit.ZOUT_FILE, {"frequency": [1e6], "z_out_re": [600.0],
                                         "z_out_im": [1.0]})
    vin = np.linspace(-0.4, 0.4, 17)
    a0 = abs(response[0] * (1 + 600.0 * y_load[0]))
    write_table(folder / fit.DC_FILE, {"v-sweep": vin / 0.98, "vin": vin,
                                       "vout": a0 * 0.25 * np.tanh(vin / 0.25),
                                       "supply_ua": np.full(vin.size, 2600.0)})
    time, vcm_out, vcm_in = common_mode_step(4e-9)
    write_table(folder / fit.CM_FILE, {"time": time, "vcm_out": vcm_out, "vcm_in": vcm_in})
    return folder


def test_corner_from_files(tmp_path):
    parameters = fit.fit_corner(fit.read_blocks(write_blocks(tmp_path)))
    assert parameters["a0"] == pytest.approx(abs(shunt_peaked(FREQUENCY[:1])[0]), rel=1e-3)
    assert parameters["v_lim"] == pytest.approx(0.25, rel=1e-3)
    assert parameters["c_in"] == pytest.approx(150e-15, rel=1e-3)
    assert parameters["r_out"] == pytest.approx(600.0)
    assert parameters["i_vdd"] == pytest.approx(2.6e-3)
    assert parameters["f_cm"] == pytest.approx(1 / (2 * np.pi * 4e-9), rel=0.02)
    card = fit.model_card(parameters, corner="tt")
    assert card.splitlines()[1].startswith(".model rx_gain rx_gain_model a0=")


def test_corner_refuses_an_inverting_stage(tmp_path):
    with pytest.raises(NoValue, match="inverts"):
        fit.fit_corner(fit.read_blocks(write_blocks(tmp_path, gain_sign=-1.0)))


@pytest.mark.parametrize("name", [fit.AC_FILE, fit.ZOUT_FILE, fit.DC_FILE, fit.CM_FILE])
def test_missing_file(tmp_path, name):
    write_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(InputError, match="file missing"):
        fit.read_blocks(tmp_path)


@pytest.mark.parametrize("kind", ["text_line", "bad_value", "cut"])
def test_garbled_ac_file(tmp_path, kind):
    write_blocks(tmp_path)
    garble(tmp_path / fit.AC_FILE, kind)
    with pytest.raises(InputError):
        fit.read_blocks(tmp_path)


def test_main_fails_on_a_missing_file(tmp_path, call_main):
    write_blocks(tmp_path)
    (tmp_path / fit.CM_FILE).unlink()
    status, out, err = call_main(fit, tmp_path)
    assert status == 1
    assert out == ""
    assert "model_cm.txt: file missing" in err

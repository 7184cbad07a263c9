# ==========================================================================
# test_model_fit.py    parameter fit of the Verilog-A model
# ==========================================================================

import numpy as np
import pytest

from conftest import garble, write_table
from measure import prbs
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


# Pattern runs: the fit's source through one RC section, as a channel would
# slow it, then a known response by FFT
PATTERN_STEP = 5e-12
PATTERN_STOP = fit.PATTERN_END + 2e-9
CHANNEL_TAU  = 150e-12
LINEAR       = 1e3


def pattern_input():
    corners = np.array(fit.pattern_points())
    time = np.arange(0, PATTERN_STOP, PATTERN_STEP)
    source = np.interp(time, corners[:, 0], corners[:, 1])
    return time, respond(source, lambda f: 1 / (1 + 2j * np.pi * f * CHANNEL_TAU))


def respond(wave, function):
    """wave through a response function of frequency, its ends held 20 ns."""
    pad = int(20e-9 / PATTERN_STEP)
    padded = np.concatenate((np.full(pad, wave[0]), wave, np.full(pad, wave[-1])))
    frequency = np.fft.rfftfreq(padded.size, PATTERN_STEP)
    response = function(np.maximum(frequency, 1.0))
    return np.fft.irfft(np.fft.rfft(padded) * response, padded.size)[pad:pad + wave.size]


def pattern_run(function, v_lim=LINEAR):
    """(time, vin, vout) of a stage that limits as the model does, then
    answers with function."""
    time, vin = pattern_input()
    return time, vin, respond(v_lim * np.tanh(vin / v_lim), function)


def fit_both(function, a0, v_lim=LINEAR, load=None, pattern_function=None):
    """Fit to a response and to its own pattern run, or another's."""
    response = function(FREQUENCY)
    pattern = pattern_run(pattern_function or function, v_lim)
    return fit.fit_poles(FREQUENCY, response, a0, v_lim, pattern, load)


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
    a0 = abs(shunt_peaked(FREQUENCY[:1])[0])
    parameters = fit_both(shunt_peaked, a0)
    assert fitted_bandwidth(parameters, a0) == pytest.approx(dense_bandwidth(shunt_peaked),
                                                             rel=0.01)


def test_shunt_peaked_parameters_recovered():
    r, c, ratio = 650.0, 200e-15, 2.5
    inductance = r * r * c / ratio
    function = lambda f: shunt_peaked(f, r=r, c=c, ratio=ratio)
    parameters = fit_both(function, abs(function(FREQUENCY[:1])[0]))
    assert parameters["f_p"] == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * c)),
                                              rel=0.01)
    assert parameters["q_p"] == pytest.approx(np.sqrt(inductance * c) / (r * c), rel=0.01)
    assert parameters["f_z"] == pytest.approx(r / inductance / (2 * np.pi), rel=0.01)


def test_limiting_is_in_the_model_waveform():
    # A stage that limits as the model does, driven well into its tanh
    a0 = abs(shunt_peaked(FREQUENCY[:1])[0])
    parameters = fit_both(shunt_peaked, a0, v_lim=0.08)
    assert fitted_bandwidth(parameters, a0) == pytest.approx(dense_bandwidth(shunt_peaked),
                                                             rel=0.01)


def test_real_poles_bandwidth_within_one_percent():
    function = lambda f: real_poles(f, 3.0, 1.2e9, 4e9)
    parameters = fit_both(function, 3.0)
    assert parameters["q_p"] < 0.5
    assert fitted_bandwidth(parameters, 3.0) == pytest.approx(dense_bandwidth(function),
                                                              rel=0.01)


def test_real_poles_in_either_order():
    first = fit_both(lambda f: real_poles(f, 3.0, 1.2e9, 4e9), 3.0)
    second = fit_both(lambda f: real_poles(f, 3.0, 4e9, 1.2e9), 3.0)
    for key in ("f_p", "q_p"):
        assert first[key] == pytest.approx(second[key], rel=1e-3)


def test_load_factor_is_taken_out():
    # The model's response in the load is the stage's, so the fit of the
    # stage's response with the output pole taken out gives the bare pair
    load = lambda f: 1 + 600.0 * 2j * np.pi * f * 100e-15
    a0 = abs(shunt_peaked(FREQUENCY[:1])[0])
    parameters = fit_both(lambda f: shunt_peaked(f) / load(f), a0, load=load(FREQUENCY))
    assert fitted_bandwidth(parameters, a0) == pytest.approx(dense_bandwidth(shunt_peaked),
                                                             rel=0.01)


def test_bandwidth_held_where_the_pattern_is_faster():
    # A stage that is faster at the eye's level than in small signal: the
    # fit follows the pattern only as far as the bandwidth tolerance
    a0 = abs(shunt_peaked(FREQUENCY[:1])[0])
    faster = lambda f: shunt_peaked(f, c=160e-15)
    assert dense_bandwidth(faster) > 1.2 * dense_bandwidth(shunt_peaked)
    parameters = fit_both(shunt_peaked, a0, pattern_function=faster)
    ratio = fitted_bandwidth(parameters, a0) / dense_bandwidth(shunt_peaked)
    assert ratio == pytest.approx(1 + fit.BW_TOLERANCE, abs=0.01)


# --------------------------------------------------------------------------
# Pattern run
# --------------------------------------------------------------------------

def test_pattern_is_prbs9_not_the_eye_pattern():
    bits = fit.pattern_bits()
    assert bits.size == fit.PATTERN_BITS
    assert not np.array_equal(bits, prbs.prbs7()[:bits.size])
    # x^9 + x^5 + 1 from all ones: bit n is bit n-5 XOR bit n-9, so five
    # zeros, then bit 5 is 0 XOR 1
    assert list(bits[:6]) == [0, 0, 0, 0, 0, 1]


def test_pattern_source_text():
    text = fit.pattern_source("test")
    assert "Vsrcp srcp 0 PWL(" in text and "Vsrcn srcn 0 PWL(" in text
    first = text.split("Vsrcp srcp 0 PWL(")[1].splitlines()[1].split()
    assert first[1:3] == ["0.000n", f"{prbs.VCM + prbs.LEVEL / 2:.4f}"]
    # one edge, two corners, for each change of level
    levels = np.concatenate(([1], fit.pattern_bits()))
    edges = np.count_nonzero(np.diff(levels))
    assert len(fit.pattern_points()) == 1 + 2 * edges


def test_pattern_too_short():
    time, vin, vout = pattern_run(shunt_peaked)
    short = time < fit.PATTERN_END - 1e-9
    with pytest.raises(NoValue, match="the pattern needs"):
        fit.fit_poles(FREQUENCY, shunt_peaked(FREQUENCY), 3.0, LINEAR,
                      (time[short], vin[short], vout[short]))


def test_pattern_without_drive():
    time, vin, vout = pattern_run(shunt_peaked)
    with pytest.raises(NoValue, match="input swings"):
        fit.fit_poles(FREQUENCY, shunt_peaked(FREQUENCY), 3.0, LINEAR,
                      (time, vin * 0.1, vout * 0.1))


def test_pattern_of_another_gain():
    # An output a third of the model's, as from a stage that died after its AC run
    time, vin, vout = pattern_run(shunt_peaked)
    with pytest.raises(NoValue, match="times the model's"):
        fit.fit_poles(FREQUENCY, shunt_peaked(FREQUENCY), 3.0, LINEAR, (time, vin, vout / 3))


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

def in_load(f):
    """Output pole of R_out = 600 ohm with the files' 150 fF load."""
    return 1 + 600.0 * 2j * np.pi * f * 150e-15


def write_blocks(folder, gain_sign=1.0):
    # The stage is a shunt-peaked pair behind its output resistance and load
    response = gain_sign * shunt_peaked(FREQUENCY) / in_load(FREQUENCY)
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
    time, vin, vout = pattern_run(lambda f: gain_sign * shunt_peaked(f) / in_load(f),
                                  v_lim=0.25)
    write_table(folder / fit.PATTERN_FILE, {"time": time, "vin": vin, "vout": vout})
    return folder


def test_corner_from_files(tmp_path):
    parameters = fit.fit_corner(fit.read_blocks(write_blocks(tmp_path)))
    assert parameters["a0"] == pytest.approx(abs(shunt_peaked(FREQUENCY[:1])[0]), rel=1e-3)
    assert parameters["v_lim"] == pytest.approx(0.25, rel=1e-3)
    assert parameters["c_in"] == pytest.approx(150e-15, rel=1e-3)
    assert parameters["r_out"] == pytest.approx(600.0)
    assert parameters["i_vdd"] == pytest.approx(2.6e-3)
    assert parameters["f_cm"] == pytest.approx(1 / (2 * np.pi * 4e-9), rel=0.02)
    assert fitted_bandwidth(parameters, parameters["a0"]) == \
        pytest.approx(dense_bandwidth(shunt_peaked), rel=0.01)
    card = fit.model_card(parameters, corner="tt")
    assert card.splitlines()[1].startswith(".model rx_gain rx_gain_model a0=")


def test_corner_refuses_an_inverting_stage(tmp_path):
    with pytest.raises(NoValue, match="inverts"):
        fit.fit_corner(fit.read_blocks(write_blocks(tmp_path, gain_sign=-1.0)))


@pytest.mark.parametrize("name", [fit.AC_FILE, fit.ZOUT_FILE, fit.DC_FILE, fit.CM_FILE,
                                  fit.PATTERN_FILE])
def test_missing_file(tmp_path, name):
    write_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(InputError, match="file missing"):
        fit.read_blocks(tmp_path)


@pytest.mark.parametrize("name", [fit.AC_FILE, fit.PATTERN_FILE])
@pytest.mark.parametrize("kind", ["text_line", "bad_value", "cut"])
def test_garbled_file(tmp_path, name, kind):
    write_blocks(tmp_path)
    garble(tmp_path / name, kind)
    with pytest.raises(InputError):
        fit.read_blocks(tmp_path)


def test_main_fails_on_a_missing_file(tmp_path, call_main):
    write_blocks(tmp_path)
    (tmp_path / fit.CM_FILE).unlink()
    status, out, err = call_main(fit, tmp_path)
    assert status == 1
    assert out == ""
    assert "model_cm.txt: file missing" in err

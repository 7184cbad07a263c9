#!/usr/bin/env python3
# ==========================================================================
# fit.py    parameters of the Verilog-A model from block runs
# ==========================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    # Run as a script, Python puts model/ on the path and not the root
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
from scipy.fft import irfft, next_fast_len, rfft, rfftfreq
from scipy.optimize import least_squares

from measure import common, prbs
from measure.common import InputError, NoValue

AC_FILE      = "model_ac.txt"
ZOUT_FILE    = "model_zout.txt"
DC_FILE      = "model_dc.txt"
CM_FILE      = "model_cm.txt"
PATTERN_FILE = "model_pattern.txt"

# The band that shapes the eye is fitted on the stage's own waveform for a
# pattern at the eye's level and bit rate through the eye's channel: a hold,
# then the first bits of PRBS9 (x^9 + x^5 + 1), which is not the PRBS7 that
# the eye is judged on. At the eye's level the stage does not answer as in
# small signal (at ss_cold a 200 mV step undershoots by 12 % against 2.5 %),
# so a fit to the AC response alone, over any band, misses the eye there.
PATTERN_ORDER = 9
PATTERN_TAP   = 5
PATTERN_BITS  = 100
PATTERN_HOLD  = 3e-9
PATTERN_END   = PATTERN_HOLD + PATTERN_BITS * prbs.UNIT_INTERVAL

# The small-signal bandwidth, which the model is judged on, is held within
# this share of the stage's own, and the residual past it has this weight
BW_TOLERANCE = 0.07
BW_WEIGHT    = 100.0

# The model's waveform is taken by FFT on this step, with each end held this
# long so that the wrap-around settles before the pattern
WAVE_STEP = 20e-12
WAVE_PAD  = 20e-9

# Points of the dense grid that the model's bandwidth is read on
DENSE_POINTS = 400

# Starting points of the fit, (f_p / bw, Q_p, f_z / bw)
STARTS = [(f_p, q_p, f_z) for f_p in (0.7, 1.0, 1.5) for q_p in (0.4, 0.7, 1.0)
          for f_z in (0.7, 1.5, 4.0)]

# Range of f_p / bw, Q_p and f_z / bw in the fit, as logarithms
LOWEST  = np.log([0.05, 0.05, 0.05])
HIGHEST = np.log([50.0, 20.0, 1000.0])

# Least and greatest ratio of the stage's waveform to the model's
SCALE_RANGE = (0.8, 1.25)

# Input capacitance is read at this frequency, well inside the band
C_IN_FREQUENCY = 100e6

# A gate input has no DC path, so R_in is held below this
R_IN_MAX = 1e12

# Common-mode step of the block run, and the least time after it
CM_STEP_TIME = 1e-9
CM_STEP      = 0.02
CM_SPAN      = 30e-9


# --------------------------------------------------------------------------
# Transfer functions
# --------------------------------------------------------------------------

def pole_pair(frequency, a0, f_p, q_p, f_z):
    """a0 (1 + s / w_z) / (1 + s / (q_p w_p) + s^2 / w_p^2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w_p = 2 * np.pi * f_p
    w_z = 2 * np.pi * f_z
    return a0 * (1 + s / w_z) / (1 + s / (q_p * w_p) + (s / w_p) ** 2)


def bandwidth(frequency, response):
    """First frequency where |response| falls 3 dB below its first point.

    The crossing is interpolated linearly in frequency between the two
    points around it, as ngspice's meas ... when does.
    """
    gain_db = 20 * np.log10(np.abs(response))
    drop = gain_db - gain_db[0] + 3
    below = np.flatnonzero(drop < 0)
    if below.size == 0:
        raise NoValue("the response never falls 3 dB below its first point")
    k = int(below[0])
    if k == 0:
        raise NoValue("the response is already 3 dB down at its first point")
    f0, f1 = frequency[k - 1], frequency[k]
    d0, d1 = drop[k - 1], drop[k]
    return float(f0 + (f1 - f0) * d0 / (d0 - d1))


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------

def interpolate_response(at, frequency, values):
    """A complex response at other frequencies, by log magnitude and phase
    against log frequency, held at its ends (phase to zero toward DC)."""
    at = np.asarray(at, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    clipped = np.log(np.clip(at, frequency[0], frequency[-1]))
    magnitude = np.interp(clipped, np.log(frequency), np.log(np.abs(values)))
    phase = np.interp(clipped, np.log(frequency), np.unwrap(np.angle(values)))
    phase = np.where(at < frequency[0], phase * at / frequency[0], phase)
    return np.exp(magnitude + 1j * phase)


def waveform_model(vin, step, frequency, load_factor, v_lim):
    """The model's differential output to vin, sampled every step, as a
    function of (a0, f_p, q_p, f_z): tanh limiting, then the pole pair and
    zero divided by the load factor, as rx_gain.va and its load make it."""
    vin = np.asarray(vin, dtype=float)
    limited = v_lim * np.tanh(vin / v_lim)
    pad = int(round(WAVE_PAD / step))
    size = next_fast_len(vin.size + 2 * pad, real=True)
    padded = np.concatenate((np.full(pad, limited[0]), limited,
                             np.full(size - pad - vin.size, limited[-1])))
    f = rfftfreq(size, step)
    spectrum = rfft(padded)
    load = interpolate_response(f, frequency, load_factor)

    def model(a0, f_p, q_p, f_z):
        response = pole_pair(f, a0, f_p, q_p, f_z) / load
        return irfft(spectrum * response, size)[pad:pad + vin.size]

    return model


def resample_pattern(time, vin, vout):
    """The pattern run on a uniform grid of WAVE_STEP, checked for its span
    and for a drive at the eye's level."""
    time, vin, vout = common.strictly_increasing(np.asarray(time, dtype=float),
                                                 np.asarray(vin, dtype=float),
                                                 np.asarray(vout, dtype=float))
    common.check_span(time, 0.0, PATTERN_END, "the pattern")
    grid = np.arange(0.0, time[-1] + WAVE_STEP / 2, WAVE_STEP)
    grid = grid[grid <= time[-1]]
    vin, vout = np.interp(grid, time, vin), np.interp(grid, time, vout)
    swing = vin.max() - vin.min()
    if not swing >= prbs.LEVEL:
        raise NoValue(f"the pattern's input swings {swing * 1e3:.4g} mV, under "
                      f"{prbs.LEVEL * 1e3:.4g} mV")
    return grid, vin, vout


def fit_poles(frequency, response, a0, v_lim, pattern, load_factor=None):
    """w_p, Q_p and w_z of the model, from the stage's small-signal response
    and its waveform for the pattern.

    pattern is (time, vin, vout) of the stage at the eye's level, bit rate
    and channel. The model's own waveform for the same vin, tanh limiting
    then pole_pair() divided by load_factor (the ratio 1 + R_out Y_load that
    its output resistance makes with the load), is fitted to vout from the
    first bit on, with a free scale so that a small error of the static
    limiting does not bend the poles. The model's small-signal -3 dB
    frequency is held within BW_TOLERANCE of the stage's.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if load_factor is None:
        load_factor = np.ones_like(response)
    load_factor = np.asarray(load_factor, dtype=complex)
    bw = bandwidth(frequency, response)

    grid, vin, vout = resample_pattern(*pattern)
    judged = grid >= PATTERN_HOLD
    target = vout[judged]
    size = np.sqrt(np.mean(target ** 2) * target.size)
    if not size > 0:
        raise NoValue("the pattern's output is flat")
    model = waveform_model(vin, WAVE_STEP, frequency, load_factor, v_lim)

    dense = np.geomspace(frequency[0], frequency[-1], DENSE_POINTS)
    dense_load = interpolate_response(dense, frequency, load_factor)

    def model_bandwidth(f_p, q_p, f_z):
        try:
            return bandwidth(dense, pole_pair(dense, a0, f_p, q_p, f_z) / dense_load)
        except NoValue:
            return dense[-1]

    def unpack(p):
        p = np.clip(p, LOWEST, HIGHEST)
        return bw * np.exp(p[0]), np.exp(p[1]), bw * np.exp(p[2])

    def scaled(p):
        wave = model(a0, *unpack(p))[judged]
        scale = np.dot(wave, target) / np.dot(wave, wave)
        return wave, scale

    def residual(p):
        wave, scale = scaled(p)
        miss = abs(np.log(model_bandwidth(*unpack(p)) / bw)) - np.log(1 + BW_TOLERANCE)
        return np.append((scale * wave - target) / size, BW_WEIGHT * max(miss, 0.0))

    # Fixed starting points, so the fit does not depend on the run. The
    # parameters are held inside their range by unpack().
    best = None
    for start in STARTS:
        try:
            result = least_squares(residual, np.log(start), method="lm")
        except ValueError:
            # residuals that are not finite at this start
            continue
        if np.isfinite(result.cost) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise NoValue("the model's waveform is not finite from any starting point")
    best.x = np.clip(best.x, LOWEST, HIGHEST)

    _, scale = scaled(best.x)
    if not SCALE_RANGE[0] <= scale <= SCALE_RANGE[1]:
        raise NoValue(f"the pattern's output is {scale:.3g} times the model's")
    f_p, q_p, f_z = unpack(best.x)
    return {"f_p": float(f_p), "q_p": float(q_p), "f_z": float(f_z)}


def pattern_bits():
    """The bits of the fit's pattern after its hold."""
    return prbs.lfsr(PATTERN_ORDER, PATTERN_TAP)[:PATTERN_BITS]


def pattern_points():
    """Corner points (time, differential level) of the pattern's source: a
    hold at +LEVEL, then its bits at the eye's level, bit rate and edges."""
    bits = pattern_bits()
    times = np.concatenate(([0.0], PATTERN_HOLD + np.arange(bits.size) * prbs.UNIT_INTERVAL))
    levels = np.concatenate(([prbs.LEVEL], np.where(bits == 1, prbs.LEVEL, -prbs.LEVEL)))
    return prbs.pwl_points(times, levels)


def pattern_source(command, name="pattern_source.inc"):
    """PWL sources srcp and srcn of the pattern run."""
    points = pattern_points()
    rule = "* " + "=" * 74
    return "\n".join([
        rule,
        f"* {name}    PRBS{PATTERN_ORDER} pattern of the model fit, generated file",
        rule,
        f"* Generated by: {command}",
        "",
        prbs.pwl_source("Vsrcp", "srcp", points, prbs.VCM, +1),
        "",
        prbs.pwl_source("Vsrcn", "srcn", points, prbs.VCM, -1),
        "",
    ])


def fit_limit(vin, vout, a0):
    """V_lim of a0 V_lim tanh(vin / V_lim), on the odd part of the DC sweep."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if vin[0] >= 0 or vin[-1] <= 0:
        raise NoValue("the DC sweep does not cross zero input")
    # Each positive point against the negative side interpolated at its mirror
    span = min(-vin[0], vin[-1])
    x = vin[(vin > 0) & (vin <= span)]
    if x.size < 3:
        raise NoValue(f"only {x.size} positive points in the DC sweep")
    odd = (np.interp(x, vin, vout) - np.interp(-x, vin, vout)) / 2
    if not np.all(odd > 0):
        raise NoValue("the DC transfer is not rising through zero")

    def residual(p):
        v_lim = np.exp(p[0])
        return a0 * v_lim * np.tanh(x / v_lim) - odd

    result = least_squares(residual, [np.log(span)],
                           bounds=([np.log(span / 100)], [np.log(span * 100)]))
    return float(np.exp(result.x[0]))


def fit_cm_pole(time, vcm_out, vcm_in, step_time=CM_STEP_TIME):
    """One pole for the output common mode's answer to a vcm_ref step.

    The time constant runs from the input's 50 % point to the output's first
    crossing of 63.2 % of its own step.
    """
    time = np.asarray(time, dtype=float)
    before = time < step_time
    if np.count_nonzero(before) < 2 or time[-1] < step_time + CM_SPAN:
        raise NoValue("the common-mode run does not span the step")
    settled = time > time[-1] - 1e-9
    start_out = float(np.mean(vcm_out[before]))
    start_in = float(np.mean(vcm_in[before]))
    step_in = float(np.mean(vcm_in[settled])) - start_in
    step_out = float(np.mean(vcm_out[settled])) - start_out
    if abs(step_in) < 1e-4:
        raise NoValue("vcm_ref does not step")
    if not 0.5 < step_out / step_in < 1.5:
        raise NoValue(f"the output common mode moves {step_out / step_in:.3g} of the vcm_ref step")

    after = time >= step_time
    t50 = _first_crossing(time[after], vcm_in[after], start_in + 0.5 * step_in)
    t63 = _first_crossing(time[after], vcm_out[after], start_out + (1 - np.exp(-1)) * step_out)
    tau = t63 - t50
    if not tau > 0:
        raise NoValue("the output common mode crosses 63 % before the input's 50 % point")
    return float(1 / (2 * np.pi * tau))


def _first_crossing(time, values, level):
    rising = values[-1] > values[0]
    past = np.flatnonzero(values >= level if rising else values <= level)
    if past.size == 0 or past[0] == 0:
        raise NoValue(f"the waveform never crosses {level:.6g} V")
    k = int(past[0])
    t0, t1, v0, v1 = time[k - 1], time[k], values[k - 1], values[k]
    return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0))


# --------------------------------------------------------------------------
# One corner from the block runs' files
# --------------------------------------------------------------------------

def read_blocks(folder):
    """The block runs' files in folder, as arrays."""
    folder = Path(folder)
    ac = common.read_table(folder / AC_FILE, "frequency",
                           ["gain_re", "gain_im", "y_in_re", "y_in_im",
                            "y_load_re", "y_load_im"], min_rows=20)
    zout = common.read_table(folder / ZOUT_FILE, "frequency", ["z_out_re", "z_out_im"],
                             min_rows=1)
    dc = common.read_table(folder / DC_FILE, "v-sweep", ["vin", "vout", "supply_ua"],
                           min_rows=5)
    cm = common.read_table(folder / CM_FILE, "time", ["vcm_out", "vcm_in"], min_rows=20)
    pattern = common.read_table(folder / PATTERN_FILE, "time", ["vin", "vout"], min_rows=100)
    return {
        "frequency": ac.scale,
        "gain": ac.column("gain_re") + 1j * ac.column("gain_im"),
        "y_in": ac.column("y_in_re") + 1j * ac.column("y_in_im"),
        "y_load": ac.column("y_load_re") + 1j * ac.column("y_load_im"),
        "z_out": complex(zout.column("z_out_re")[0], zout.column("z_out_im")[0]),
        "dc_in": dc.column("vin"),
        "dc_out": dc.column("vout"),
        "cm_time": cm.scale,
        "cm_out": cm.column("vcm_out"),
        "cm_in": cm.column("vcm_in"),
        "supply_ua": float(np.interp(0.0, dc.scale, dc.column("supply_ua"))),
        "pattern_time": pattern.scale,
        "pattern_in": pattern.column("vin"),
        "pattern_out": pattern.column("vout"),
    }


def fit_corner(blocks):
    """Every model parameter from one corner's block runs."""
    frequency = blocks["frequency"]
    gain = blocks["gain"]
    if frequency[0] > 1.5e6:
        raise NoValue(f"the AC run starts at {frequency[0] / 1e6:.4g} MHz, not 1 MHz")
    if abs(np.angle(gain[0], deg=True)) > 20:
        raise NoValue(f"the stage inverts, phase {np.angle(gain[0], deg=True):.1f} deg at 1 MHz")

    r_out = blocks["z_out"].real
    if not r_out > 0:
        raise NoValue(f"output resistance {r_out:.4g} ohm is not positive")
    load_factor = 1 + r_out * blocks["y_load"]

    # A0 holds the model's 1 MHz gain in the load to the stage's own
    a0 = float(abs(gain[0] * load_factor[0]))
    v_lim = fit_limit(blocks["dc_in"], blocks["dc_out"], a0)
    pattern = (blocks["pattern_time"], blocks["pattern_in"], blocks["pattern_out"])
    poles = fit_poles(frequency, gain, a0, v_lim, pattern, load_factor)

    y_in = np.interp(C_IN_FREQUENCY, frequency, blocks["y_in"].imag)
    c_in = float(y_in / (2 * np.pi * C_IN_FREQUENCY))
    if not c_in > 0:
        raise NoValue(f"input capacitance {c_in:.4g} F is not positive")
    conductance = blocks["y_in"].real[0]
    r_in = float(min(1 / conductance, R_IN_MAX)) if conductance > 0 else R_IN_MAX

    supply = blocks["supply_ua"] * 1e-6
    if not supply > 0:
        raise NoValue(f"supply current {supply:.4g} A is not positive")

    return {
        "a0": a0,
        "v_lim": v_lim,
        **poles,
        "f_cm": fit_cm_pole(blocks["cm_time"], blocks["cm_out"], blocks["cm_in"]),
        "c_in": c_in,
        "r_in": r_in,
        "r_out": float(r_out),
        "i_vdd": float(supply),
    }


# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

ORDER = ["a0", "v_lim", "f_p", "q_p", "f_z", "f_cm", "c_in", "r_in", "r_out", "i_vdd"]


def model_card(parameters, name="rx_gain", corner=""):
    """An ngspice .model line for the OSDI module rx_gain_model."""
    values = " ".join(f"{key}={parameters[key]:.6g}" for key in ORDER)
    note = f"* fitted at {corner}\n" if corner else ""
    return f"{note}.model {name} rx_gain_model {values}\n"


def main():
    parser = common.argument_parser("Fit the model's parameters to one corner's block runs.")
    parser.add_argument("--out", help="file for the .model line (default standard output)")
    arguments = parser.parse_args()
    folder = common.run_folder(arguments)
    try:
        parameters = fit_corner(read_blocks(folder))
    except (InputError, NoValue) as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1
    card = model_card(parameters)
    if arguments.out:
        Path(arguments.out).write_text(card)
    else:
        sys.stdout.write(card)
    return 0


if __name__ == "__main__":
    sys.exit(main())

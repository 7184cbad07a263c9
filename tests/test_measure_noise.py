# ==========================================================================
# test_measure_noise.py    integrated noise and the resistors' share
# ==========================================================================

import math
import re

import numpy as np
import pytest

from conftest import GARBLES, assert_refused, command_figures, failed_run, garble, write_table
from measure import noise

FREQUENCY = np.logspace(np.log10(200e3), np.log10(2e9), 161)
GAIN      = 3.0

# Integrated output noise of each device in V rms, as noise2 names them
RESISTOR_A = "r.xdut.xanalog.xcore.x13.x0"
RESISTOR_B = "r.xdut.xanalog.xgate.xr2.x0"
MOSFET     = "m.xdut.xanalog.xcore.x40.msky130_fd_pr__nfet_01v8_lvt"
XHIGH      = "r.xdut.xanalog.xbias.xr1"


# --------------------------------------------------------------------------
# Summaries
# --------------------------------------------------------------------------

def devices(head_a=30e-6, body_a=40e-6, head_b=12e-6, body_b=16e-6, mosfet=100e-6):
    """Entries of one noise2 summary: two res_high_po, a MOSFET and an xhigh_po."""
    return {
        f"_{RESISTOR_A}.rhead": head_a,
        f"_{RESISTOR_A}.rbody": body_a,
        f"_{RESISTOR_B}.rhead": head_b,
        f"_{RESISTOR_B}.rbody": body_b,
        f".{MOSFET}": mosfet,
        f"_{XHIGH}.rbody": 20e-6,
        f"_{XHIGH}.rend1": 10e-6,
    }


def summary_lines(entries, total=None, input_total=66e-6):
    """print all of noise2, with each device's components under it."""
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in entries.values()))
    lines = [f"inoise_total = {input_total:.10e}", f"onoise_total = {total:.10e}"]
    for name, value in entries.items():
        lines.append(f"onoise_total{name} = {value:.10e}")
        if name.startswith("."):
            lines.append(f"onoise_total{name}.id = {value:.10e}")
            lines.append(f"onoise_total{name}.1overf = {0.0:.10e}")
        else:
            lines.append(f"onoise_total{name}_thermal = {value:.10e}")
            lines.append(f"onoise_total{name}_1overf = {0.0:.10e}")
        lines.append(f"inoise_total{name} = {value / GAIN:.10e}")
    return lines


def write_run(folder, entries=None, total=None, frequency=FREQUENCY, onoise=None):
    entries = devices() if entries is None else entries
    (folder / noise.SUMMARY_FILE).write_text("\n".join(summary_lines(entries, total)) + "\n")
    inoise = 5e-9 * (1 + (1e6 / frequency))
    onoise = GAIN * inoise if onoise is None else onoise
    write_table(folder / noise.SPECTRUM_FILE,
                {"frequency": frequency, "onoise_spectrum": onoise, "inoise_spectrum": inoise})
    return folder


def measure(folder):
    report = noise.measure(folder)
    return report.figures, {name: str(reason) for name, reason in report.missing.items()}


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_resistor_share(tmp_path):
    figures, missing = measure(write_run(tmp_path))
    resistors = 30e-6 ** 2 + 40e-6 ** 2 + 12e-6 ** 2 + 16e-6 ** 2
    total = resistors + 100e-6 ** 2 + 20e-6 ** 2 + 10e-6 ** 2
    assert not missing
    assert figures["res_share_pct"] == pytest.approx(100 * resistors / total, rel=1e-6)
    assert figures["res_share_pct"] == pytest.approx(21.64, abs=0.01)
    assert figures["res_devices"] == 2
    assert figures["out_uvrms"] == pytest.approx(math.sqrt(total) * 1e6, rel=1e-6)
    assert figures["in_uvrms"] == pytest.approx(66.0, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-6)


def test_components_are_not_counted_twice():
    entries = dict(line.split(" = ") for line in summary_lines(devices()))
    summary = {name: float(value) for name, value in entries.items()}
    found = noise.contributions(summary)
    assert sorted(found) == sorted(name[1:] for name in devices())


def test_silent_resistors_are_reported_as_zero(tmp_path):
    entries = devices(head_a=0.0, body_a=0.0, head_b=0.0, body_b=0.0)
    figures, missing = measure(write_run(tmp_path, entries))
    assert figures["res_share_pct"] == 0
    assert figures["res_devices"] == 2
    assert "in_uvrms" in figures


def test_circuit_without_res_high_po(tmp_path):
    entries = {key: value for key, value in devices().items() if "rhead" not in key}
    figures, missing = measure(write_run(tmp_path, entries))
    assert set(missing) == {"res_share_pct", "res_devices"}
    assert "no res_high_po device" in missing["res_share_pct"]
    assert figures["out_uvrms"] > 0


# --------------------------------------------------------------------------
# Runs that give no figure
# --------------------------------------------------------------------------

@pytest.mark.parametrize("value", [float("nan"), -1e-6])
def test_negative_or_undefined_noise(tmp_path, value):
    entries = devices()
    entries[f".{MOSFET}"] = value
    figures, missing = measure(write_run(tmp_path, entries, total=1e-4))
    assert not figures
    assert set(missing) == set(noise.NOISE_FIGURES)
    assert "negative or undefined" in missing["in_uvrms"]


def test_contributions_short_of_total(tmp_path):
    entries = devices()
    total = math.sqrt(sum(value ** 2 for value in entries.values()))
    del entries[f".{MOSFET}"]
    figures, missing = measure(write_run(tmp_path, entries, total=total))
    assert not figures
    assert "add up to" in missing["res_share_pct"]


def test_band_short_of_2_ghz(tmp_path):
    frequency = np.logspace(np.log10(200e3), np.log10(1.995e9), 161)
    figures, missing = measure(write_run(tmp_path, frequency=frequency))
    assert not figures
    assert "is not the band" in missing["in_uvrms"]


def test_zero_density(tmp_path):
    onoise = GAIN * 5e-9 * np.ones(FREQUENCY.size)
    onoise[40] = 0.0
    figures, missing = measure(write_run(tmp_path, onoise=onoise))
    assert not figures
    assert "zero or negative" in missing["gain_db"]


# --------------------------------------------------------------------------
# Files and command line
# --------------------------------------------------------------------------

def test_missing_summary_fails(tmp_path, call_main):
    write_run(tmp_path)
    (tmp_path / noise.SUMMARY_FILE).unlink()
    err = failed_run(call_main, noise, tmp_path)
    assert "noise.py: error: noise_summary.txt: file missing" in err


SUMMARY_GARBLES = {
    "text":      ("Error: no such vector", r"line \d+ is not 'name = value'"),
    "value":     ("onoise_total_rx = 1.0e-0x", r"line \d+ is not numeric"),
    "repeat":    ("inoise_total = 1.0e-05", r"line \d+ repeats inoise_total"),
}


@pytest.mark.parametrize("kind", SUMMARY_GARBLES)
def test_garbled_summary_fails(tmp_path, call_main, kind):
    write_run(tmp_path)
    path = tmp_path / noise.SUMMARY_FILE
    line, expected = SUMMARY_GARBLES[kind]
    lines = path.read_text().splitlines()
    lines.insert(len(lines) // 2, line)
    path.write_text("\n".join(lines) + "\n")
    err = failed_run(call_main, noise, tmp_path)
    assert err.startswith("noise.py: error: noise_summary.txt: ")
    assert re.search(expected, err), err


@pytest.mark.parametrize("content, expected", [
    ("", "file empty"),
    ("onoise_total = 1e-4\n", "inoise_total missing"),
    ("inoise_total = 1e-4\nonoise_total = 1", "truncated"),
])
def test_short_summary_fails(tmp_path, call_main, content, expected):
    write_run(tmp_path)
    (tmp_path / noise.SUMMARY_FILE).write_text(content)
    err = failed_run(call_main, noise, tmp_path)
    assert expected in err


@pytest.mark.parametrize("kind", GARBLES)
def test_garbled_spectrum_fails(tmp_path, call_main, kind):
    garble(write_run(tmp_path) / noise.SPECTRUM_FILE, kind)
    err = failed_run(call_main, noise, tmp_path)
    assert_refused(err, "noise.py", "noise_spectrum.txt", kind)


def test_command(tmp_path):
    figures, missing = command_figures("noise.py", "--dir", write_run(tmp_path))
    assert list(figures) == noise.NOISE_FIGURES
    assert figures["res_devices"] == 2

# ==========================================================================
# test_measure_loadq.py    load inductor Q from the AC phasors
# ==========================================================================

import shutil
import subprocess

import numpy as np
import pytest

from conftest import (CASES, GARBLES, assert_refused, command_figures, failed_run,
                      garble, load_sweep, write_table)
from measure import loadq

OMEGA = 2 * np.pi * loadq.FREQUENCY
STEPS = np.array(loadq.STEPS_MV)


# --------------------------------------------------------------------------
# Known answer from ngspice
# --------------------------------------------------------------------------

# The deck's own values: 23 nH behind 671 ohm, 100 fF at the output, and a
# series loss of 40 + 0.15 step ohm on outp and 40 - 0.1 step ohm on outn
KNOWN_L = 23e-9


def known_q(side, step):
    loss = 40 + 0.15 * step if side > 0 else 40 - 0.1 * step
    return OMEGA * KNOWN_L / loss


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loadq_known")
    deck = folder / "loadq_known.sp"
    shutil.copy(CASES / "loadq_known.sp", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_known_q_at_every_step(known_run):
    sweep = loadq.read_sweep(known_run / loadq.LOAD_FILE)
    expected = np.array([known_q(side, step) for side, step in zip(sweep.side, sweep.input_mv)])
    assert np.allclose(sweep.quality(), expected, rtol=1e-6)


def test_known_q_figures(known_run):
    report = loadq.measure(known_run)
    assert not report.missing
    assert report["q_max"] == pytest.approx(OMEGA * KNOWN_L / 25, rel=1e-6)
    assert report["q_min"] == pytest.approx(OMEGA * KNOWN_L / 55, rel=1e-6)
    assert report["q_spread"] == pytest.approx(55 / 25, rel=1e-6)


def test_test_current_ratio_misses_known_q(known_run):
    # v(ai) over the test current carries the phase of the share that the
    # output capacitance takes, so this case tells the two measurements apart
    sweep = loadq.read_sweep(known_run / loadq.LOAD_FILE)
    expected = np.array([known_q(side, step) for side, step in zip(sweep.side, sweep.input_mv)])
    ratio_q = sweep.ai.imag / sweep.ai.real
    assert np.all(np.abs(ratio_q / expected - 1) > 0.3)


# --------------------------------------------------------------------------
# Synthetic sweeps
# --------------------------------------------------------------------------

def sweep_columns(q_outp, q_outn, cm_error_mv=None, order=None):
    columns = load_sweep(q_outp, q_outn, cm_error_mv)
    if order is not None:
        columns = {name: values[order] for name, values in columns.items()}
    return columns


def write_sweep(path, columns):
    write_table(path, columns)
    return path.parent


def rising(low, high):
    return np.linspace(low, high, STEPS.size)


@pytest.mark.parametrize("order", ["written", "reversed"])
@pytest.mark.parametrize("low_side", ["outp", "outn"])
def test_least_and_greatest_either_order(tmp_path, order, low_side):
    low, high = rising(1.2, 3.0), rising(3.4, 2.0)
    q_outp, q_outn = (low, high) if low_side == "outp" else (high, low)
    rows = None if order == "written" else np.arange(2 * STEPS.size)[::-1]
    folder = write_sweep(tmp_path / loadq.LOAD_FILE, sweep_columns(q_outp, q_outn, order=rows))
    report = loadq.measure(folder)
    assert report["q_min"] == pytest.approx(1.2, rel=1e-6)
    assert report["q_max"] == pytest.approx(3.4, rel=1e-6)
    assert report["q_spread"] == pytest.approx(3.4 / 1.2, rel=1e-6)


def test_rows_sorted_by_side_and_step(tmp_path):
    rows = np.random.default_rng(3).permutation(2 * STEPS.size)
    folder = write_sweep(tmp_path / loadq.LOAD_FILE,
                         sweep_columns(rising(1.0, 2.0), rising(3.0, 4.0), order=rows))
    sweep = loadq.read_sweep(folder / loadq.LOAD_FILE)
    assert np.array_equal(sweep.side, np.repeat(loadq.SIDES, STEPS.size))
    assert np.array_equal(sweep.input_mv, np.tile(STEPS, 2))
    assert np.allclose(sweep.quality(), np.concatenate([rising(1.0, 2.0), rising(3.0, 4.0)]))


@pytest.mark.parametrize("low", [0.0, -0.4])
def test_no_spread_without_positive_q(tmp_path, low):
    q_outp = rising(2.0, 3.0)
    q_outp[4] = low
    folder = write_sweep(tmp_path / loadq.LOAD_FILE, sweep_columns(q_outp, rising(2.0, 3.0)))
    report = loadq.measure(folder)
    assert report["q_min"] == pytest.approx(low, abs=1e-6)
    assert "q_spread" in report.missing


@pytest.mark.parametrize("cm_error", [20.5, -20.5])
def test_common_mode_off_gives_no_q(tmp_path, cm_error):
    cm = np.zeros(2 * STEPS.size)
    cm[11] = cm_error
    folder = write_sweep(tmp_path / loadq.LOAD_FILE,
                         sweep_columns(rising(2.0, 3.0), rising(2.0, 3.0), cm))
    report = loadq.measure(folder)
    assert not report.figures
    assert set(report.missing) == {"q_min", "q_max", "q_spread"}
    assert "-50 mV step" in str(report.missing["q_min"])


def test_common_mode_inside_limit_is_kept(tmp_path):
    cm = np.full(2 * STEPS.size, -19.5)
    folder = write_sweep(tmp_path / loadq.LOAD_FILE,
                         sweep_columns(rising(2.0, 3.0), rising(2.0, 3.0), cm))
    assert not loadq.measure(folder).missing


def test_spread_ratio_of_plain_load(tmp_path):
    write_sweep(tmp_path / loadq.LOAD_FILE, sweep_columns(rising(2.0, 2.5), rising(2.5, 2.0)))
    write_sweep(tmp_path / loadq.PLAIN_FILE, sweep_columns(rising(1.5, 3.0), rising(2.0, 2.5)))
    report = loadq.measure(tmp_path, plain=True)
    assert report["q_spread"] == pytest.approx(1.25, rel=1e-6)
    assert report["q_spread_no_tracking"] == pytest.approx(2.0, rel=1e-6)
    assert report["spread_ratio"] == pytest.approx(1.6, rel=1e-6)


def test_spread_ratio_needs_both_spreads(tmp_path):
    q_plain = rising(1.5, 3.0)
    q_plain[0] = -0.1
    write_sweep(tmp_path / loadq.LOAD_FILE, sweep_columns(rising(2.0, 2.5), rising(2.5, 2.0)))
    write_sweep(tmp_path / loadq.PLAIN_FILE, sweep_columns(q_plain, rising(2.0, 2.5)))
    report = loadq.measure(tmp_path, plain=True)
    assert "spread_ratio" in report.missing
    assert "q_spread_no_tracking" in report.missing
    assert report["q_spread"] == pytest.approx(1.25, rel=1e-6)


def test_spread_either_order():
    assert loadq.spread([2.0, 3.0, 1.5, 2.5]) == pytest.approx(2.0)
    assert loadq.spread([1.5, 2.5, 3.0, 2.0]) == pytest.approx(2.0)
    assert loadq.spread([3.0, 1.5, 2.0, 2.5]) == pytest.approx(2.0)


@pytest.mark.parametrize("low", [0.0, -0.2])
def test_spread_without_positive_q(low):
    assert loadq.spread([2.0, low, 1.5, 2.5]) is None


# --------------------------------------------------------------------------
# Files and command line
# --------------------------------------------------------------------------

@pytest.fixture
def good_run(tmp_path):
    return write_sweep(tmp_path / loadq.LOAD_FILE, sweep_columns(rising(2.0, 3.0),
                                                                 rising(3.0, 2.0)))


def test_missing_file_fails(tmp_path, call_main):
    err = failed_run(call_main, loadq, tmp_path)
    assert "loadq.py: error: loadq.txt: file missing" in err


def test_missing_plain_file_fails(good_run, call_main):
    status, out, err = call_main(loadq, good_run, "--plain")
    assert status == 1
    assert "loadq.py: error: loadq_plain.txt: file missing" in err


@pytest.mark.parametrize("kind", GARBLES)
def test_garbled_file_fails(good_run, call_main, kind):
    garble(good_run / loadq.LOAD_FILE, kind)
    err = failed_run(call_main, loadq, good_run)
    assert_refused(err, "loadq.py", "loadq.txt", kind)


@pytest.mark.parametrize("column", ["re_ai", "cm_error_mv"])
def test_missing_column_fails(good_run, call_main, column):
    garble(good_run / loadq.LOAD_FILE, "rename", column)
    err = failed_run(call_main, loadq, good_run, quiet=False)
    assert f"column {column} missing" in err


@pytest.mark.parametrize("change, message", [
    (lambda columns: columns["input_mv"].__setitem__(3, 30.0), "differ from the sweep"),
    (lambda columns: columns["side"].__setitem__(12, 1.0), "appear twice"),
    (lambda columns: columns["frequency"].__setitem__(slice(None), 1e9), "not at 9e+08 Hz"),
])
def test_sweep_that_differs_fails(tmp_path, call_main, change, message):
    columns = sweep_columns(rising(2.0, 3.0), rising(3.0, 2.0))
    change(columns)
    err = failed_run(call_main, loadq, write_sweep(tmp_path / loadq.LOAD_FILE, columns))
    assert message in err


def test_short_sweep_fails(tmp_path, call_main):
    rows = np.arange(2 * STEPS.size - 1)
    folder = write_sweep(tmp_path / loadq.LOAD_FILE,
                         sweep_columns(rising(2.0, 3.0), rising(3.0, 2.0), order=rows))
    err = failed_run(call_main, loadq, folder)
    assert "only 17 data rows" in err


def test_command(good_run):
    figures, missing = command_figures("loadq.py", "--dir", good_run)
    assert list(figures) == ["q_min", "q_max", "q_spread"]
    assert not missing
    assert figures["q_spread"] == pytest.approx(1.5, rel=1e-5)

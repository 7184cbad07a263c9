# ==========================================================================
# test_doc_plots.py    figures behind the datasheet curves
# ==========================================================================

import csv
import importlib.util
import struct

import numpy as np
import pytest

from conftest import ROOT, load_sweep, write_table
from measure import eye, loadq, loopgain, prbs
from measure.common import NoValue

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

UI        = prbs.UNIT_INTERVAL
FREQUENCY = np.logspace(4, 10, 241)
EYES      = {"tt": 53.2, "ss_cold": 56.9, "ss_hot": 45.3, "ff_cold": 58.4}


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def two_tap(main=0.75, post=0.25, gain=2.5, delay=UI - 20e-12):
    """Output gain (main x(t - delay) + post x(t - delay - UI)) of the eye stimulus."""
    corners = np.array(prbs.pwl_points(*prbs.differential_steps()))
    time = np.unique(np.concatenate([np.arange(0, 152e-9, 5e-12),
                                     corners[:, 0] + delay, corners[:, 0] + delay + UI]))
    time = time[time <= 152e-9]
    vout = gain * (main * np.interp(time - delay, corners[:, 0], corners[:, 1])
                   + post * np.interp(time - delay - UI, corners[:, 0], corners[:, 1]))
    return time, vout


def two_pole_runs(dc_gain=100.0, pole=1e6, sign=1.0):
    """Tian runs whose loop gain is sign dc_gain / (1 + s/pole)^2.

    With i1 = v2 = i2 = 0 the determinant is v1, and v1 = T / (T + 1)
    gives back T.
    """
    s = 2j * np.pi * FREQUENCY
    loop = sign * dc_gain / (1 + s / (2 * np.pi * pole)) ** 2
    zeros = np.zeros(FREQUENCY.size, complex)
    return loop, {"v1": loop / (loop + 1), "i1": zeros, "v2": zeros, "i2": zeros}


def write_loop(path, runs):
    columns = {"frequency": FREQUENCY}
    for name in loopgain.QUANTITIES:
        columns["re_" + name] = runs[name].real
        columns["im_" + name] = runs[name].imag
    return write_table(path, columns)


def write_values(path, eyes=EYES, extra=()):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(plots.VALUES_HEADER)
        for corner, value in eyes.items():
            writer.writerow(["eye", corner, value, "%", "schematic"])
        for row in extra:
            writer.writerow(row)


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write_run(run, worst="ss_hot"):
    """A run folder with every file that the plots read."""
    time, vout = two_tap()
    eyes = {corner: 55.0 + k for k, corner in enumerate(plots.CORNERS)}
    eyes[worst] = 50.0
    (run / "spec").mkdir(parents=True)
    write_values(run / "spec" / "values.csv", eyes)
    for corner in plots.CORNERS:
        gain = 3.0 / (1 + 1j * FREQUENCY / 2e9)
        write_table(bench_folder(run, "ac", corner) / plots.AC_FILE,
                    {"frequency": FREQUENCY, "gain_dbv": 20 * np.log10(np.abs(gain)),
                     "phase_deg": np.degrees(np.angle(gain))})
        write_loop(bench_folder(run, "cmfb", corner) / loopgain.LOOP_FILE, two_pole_runs()[1])
    stage_eye = bench_folder(run, "eye", worst) / "eye_transistors"
    stage_eye.mkdir()
    write_table(stage_eye / eye.TRAN_FILE, {"time": time, "vout": vout})
    for corner in plots.LOADQ_CORNERS:
        folder = bench_folder(run, "loadq_tracking", corner)
        steps = np.array(loadq.STEPS_MV)
        write_table(folder / loadq.LOAD_FILE, load_sweep(3.8 + steps / 600, 3.8 - steps / 600))
        write_table(folder / loadq.PLAIN_FILE, load_sweep(2.9 + steps / 900, 2.9 - steps / 900))
    return run


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# --------------------------------------------------------------------------
# Worst corner and values.csv
# --------------------------------------------------------------------------

@pytest.mark.parametrize("worst", ["ss_hot", "ff_cold"])
def test_worst_corner_either_way(worst):
    eyes = dict(EYES)
    eyes[worst], eyes["tt"] = 41.0, 41.5
    rows = [("eye", corner, value) for corner, value in eyes.items()]
    rows += [("eye", "ss_cold, mean of 40 samples", 10.0), ("gain", "tt", 1.0)]
    assert plots.worst_corner(rows, "eye") == (worst, 41.0)
    assert plots.worst_corner(list(reversed(rows)), "eye") == (worst, 41.0)


def test_worst_corner_without_row():
    with pytest.raises(plots.PlotError, match="no eye row"):
        plots.worst_corner([("gain", "tt", 9.5)], "eye")


def test_read_values(tmp_path):
    write_values(tmp_path / "values.csv")
    rows = plots.read_values(tmp_path / "values.csv")
    assert rows[2] == ("eye", "ss_hot", 45.3)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\neye,tt,53.2\n", "header is not"),
    ("row,where,value,unit,netlist\neye,tt,53.2,%\n", "line 2 has 4 fields"),
    ("row,where,value,unit,netlist\neye,tt,5x,%,schematic\n", "line 2 value is not numeric"),
    ("", "header is not"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(tmp_path / "values.csv")


# --------------------------------------------------------------------------
# Eye fold and loop gain
# --------------------------------------------------------------------------

def test_fold_two_tap_eye():
    # Opening 2 (main - post) LEVEL gain, centred on the 0.02 V offset
    time, vout = two_tap()
    offsets, traces, bits, figures = plots.fold_eye(time, vout + 0.02)
    assert traces.shape == (prbs.PERIOD_BITS, offsets.size)
    assert offsets[offsets.size // 2] == 0
    lowest_one, highest_zero = plots.eye_levels(traces, bits)
    assert lowest_one == pytest.approx(0.02 + 0.125, abs=1e-9)
    assert highest_zero == pytest.approx(0.02 - 0.125, abs=1e-9)
    assert figures["eye_pct"] == pytest.approx(50.0, abs=1e-6)
    assert figures["latency_ui"] == 1

    # Every trace at the instant sits on its own bit's side
    centre = traces[:, offsets.size // 2] - 0.02
    assert np.all(np.sign(centre) == 2 * bits - 1)


def test_fold_inverted_output_has_no_eye():
    time, vout = two_tap()
    with pytest.raises(NoValue):
        plots.fold_eye(time, -vout)


@pytest.mark.parametrize("sign, low_phase", [(1.0, 0.0), (-1.0, 180.0)])
def test_loop_response(tmp_path, sign, low_phase):
    loop, runs = two_pole_runs(sign=sign)
    table = plots.common.read_table(write_loop(tmp_path / "loop.txt", runs), "frequency",
                                    [p + n for n in loopgain.QUANTITIES for p in ("re_", "im_")])
    frequency, gain_db, phase_deg, gain = plots.loop_response(table)
    assert np.allclose(gain, loop, rtol=1e-5)
    assert gain_db[0] == pytest.approx(40.0, abs=1e-3)
    assert phase_deg[0] == pytest.approx(low_phase - 2 * np.degrees(np.arctan(1e-2)), abs=1e-3)
    at_pole = np.argmin(np.abs(frequency - 1e6))
    assert gain_db[at_pole] == pytest.approx(40.0 - 20 * np.log10(2), abs=0.05)
    assert phase_deg[at_pole] == pytest.approx(low_phase - 90.0, abs=1e-3)


def test_loop_margin():
    loop, _ = two_pole_runs(dc_gain=100.0, pole=1e6)
    # |T| = 1 where 1 + (f/p)^2 = 100, phase -2 atan(sqrt(99))
    expected = 180 - 2 * np.degrees(np.arctan(np.sqrt(99.0)))
    assert plots.loop_margin(FREQUENCY, loop) == pytest.approx(expected, abs=0.2)


# --------------------------------------------------------------------------
# Run folders and the command
# --------------------------------------------------------------------------

def test_first_folder_holding_a_file_wins(tmp_path):
    first, second = write_run(tmp_path / "first"), write_run(tmp_path / "second")
    assert plots.Runs([first, second]).find("ac", "tt", plots.AC_FILE)[0] == first
    assert plots.Runs([second, first]).find("ac", "tt", plots.AC_FILE)[0] == second
    (first / "spec" / "ac" / "tt" / plots.AC_FILE).unlink()
    assert plots.Runs([first, second]).find("ac", "tt", plots.AC_FILE)[0] == second


@pytest.mark.parametrize("worst", ["ss_hot", "ss_cold"])
def test_command_writes_every_plot(tmp_path, capsys, worst):
    run = write_run(tmp_path / "run", worst)
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "doc")]) == 0
    for name in ["ac_response.png", "eye_worst.png", "load_q.png", "cmfb_loop.png"]:
        assert png_size(tmp_path / "doc" / name) == (600, 350)


def failed_command(tmp_path, capsys, *folders):
    arguments = [part for folder in folders for part in ("--run", str(folder))]
    assert plots.main(arguments + ["--out", str(tmp_path / "doc")]) == 1
    return capsys.readouterr().err


def test_missing_waveform_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "spec" / "cmfb" / "ff_cold" / loopgain.LOOP_FILE).unlink()
    err = failed_command(tmp_path, capsys, run)
    assert err.startswith("plots.py: error: spec/cmfb/ff_cold/loop.txt is in none of")


def test_missing_plain_sweep_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "spec" / "loadq_tracking" / "ss_cold" / loadq.PLAIN_FILE).unlink()
    err = failed_command(tmp_path, capsys, run)
    assert err.startswith("plots.py: error: ")
    assert "loadq_plain.txt: file missing" in err


def test_missing_run_folder_fails(tmp_path, capsys):
    err = failed_command(tmp_path, capsys, tmp_path / "nothing")
    assert "holds no spec folder" in err


def test_garbled_waveform_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    path = run / "spec" / "ac" / "ss_cold" / plots.AC_FILE
    lines = path.read_text().splitlines()
    lines.insert(5, "Error: timestep too small")
    path.write_text("\n".join(lines) + "\n")
    err = failed_command(tmp_path, capsys, run)
    assert f"plots.py: error: {path}: line 6" in err


def test_eye_from_another_run_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    write_values(run / "spec" / "values.csv", {**EYES, "ss_hot": 44.0})
    err = failed_command(tmp_path, capsys, run)
    assert "folds to an eye of 50 %, values.csv lists 44 % at ss_hot" in err

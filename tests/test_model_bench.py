# ==========================================================================
# test_model_bench.py    deck composition and eyes of the model bench
# ==========================================================================

from pathlib import Path

import numpy as np
import pytest

from conftest import garble, write_table
from measure import eye, prbs
from measure.common import InputError, NoValue
from model import bench, fit

LIBRARY = """* kit cells
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R1 VPWR HI 1
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
R1 A Y 1
.ends
"""


def write(path, text):
    path.write_text(text)
    return path


def test_compose_inlines_and_drops_signoff_cells(tmp_path):
    write(tmp_path / "core.spice", ".subckt rx_core a b\nR1 a b 1\n.ends rx_core\n")
    write(tmp_path / "load.spice",
          ".include $ROOT/core.spice\n.subckt load a\nXtie 0 0 a a h l sky130_fd_sc_hd__conb_1\n"
          ".ends\n")
    deck = write(tmp_path / "deck.sp", "* title line\n.include $ROOT/load.spice\nX1 a b rx_core\n")
    netlist = write(tmp_path / "cells.spice", ".subckt rx_core a b\nR9 a b 9\n.ends\n")
    library = write(tmp_path / "kit.spice", LIBRARY)

    text = bench.compose(deck, tmp_path / "header.spice", netlist, root=tmp_path,
                         library=library)
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {netlist}"
    assert "R1 a b 1" not in text
    assert ".subckt load a" in text
    assert text.count(".subckt sky130_fd_sc_hd__conb_1") == 1
    assert "sky130_fd_sc_hd__inv_2 A" not in text


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = write(tmp_path / "deck.sp", "* title\n.include $ROOT/absent.spice\n")
    netlist = write(tmp_path / "cells.spice", "")
    with pytest.raises(bench.RunError, match="absent.spice is missing"):
        bench.compose(deck, "header", netlist, root=tmp_path)


def test_compose_fails_on_a_missing_kit_cell(tmp_path):
    deck = write(tmp_path / "deck.sp", "* title\nX1 a b sky130_fd_sc_hd__buf_8\n")
    netlist = write(tmp_path / "cells.spice", "")
    library = write(tmp_path / "kit.spice", LIBRARY)
    with pytest.raises(bench.RunError, match="buf_8 are not in"):
        bench.compose(deck, "header", netlist, root=tmp_path, library=library)


def test_simulate_fails_on_an_error_in_the_log(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("Error: no such vector gain\n")
        return Done()

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    with pytest.raises(bench.RunError, match="ngspice failed"):
        bench.simulate("* deck\n.end\n", tmp_path, "blocks")


# --------------------------------------------------------------------------
# Eyes
# --------------------------------------------------------------------------

UI = prbs.UNIT_INTERVAL


def two_tap(main, post, gain=3.0, delay=100e-12):
    """gain (main x(t - delay) + post x(t - delay - UI)) on a 5 ps grid, where
    x is the eye bench's stimulus: its eye is (main - post) / (main + post)."""
    times, levels = prbs.differential_steps()
    corners = np.array(prbs.pwl_points(times, levels))
    time = np.arange(0, 152e-9, 5e-12)
    source = lambda t: np.interp(t, corners[:, 0], corners[:, 1])
    return time, gain * (main * source(time - delay) + post * source(time - delay - UI))


def write_eye(folder, time, vout, loss_db=6.0):
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / eye.TRAN_FILE, {"time": time, "vout": vout})
    frequency = np.logspace(6, 10, 41)
    corner = 1e9 / np.sqrt(10 ** (loss_db / 10) - 1)
    write_table(folder / eye.AC_FILE, {"frequency": frequency,
                                       "loss_db": 10 * np.log10(1 + (frequency / corner) ** 2)})
    return folder


def test_eye_of_two_taps(tmp_path):
    report = bench.eye_figures(write_eye(tmp_path, *two_tap(0.8, 0.2)))
    assert report["eye_pct"] == pytest.approx(60.0, abs=0.01)
    assert report["errors"] == 0
    assert report["channel_loss_db"] == pytest.approx(6.0, abs=0.01)


def test_eye_needs_the_channel_loss(tmp_path):
    with pytest.raises(NoValue, match="channel loss 7.000 dB"):
        bench.eye_figures(write_eye(tmp_path, *two_tap(0.8, 0.2), loss_db=7.0))


def test_eye_of_a_dead_stage(tmp_path):
    time, vout = two_tap(0.8, 0.2, gain=0.1)
    with pytest.raises(NoValue, match="eye_dead: DC output swing"):
        bench.eye_figures(write_eye(tmp_path / "eye_dead", time, vout))


def test_eye_without_its_transient(tmp_path):
    write_eye(tmp_path, *two_tap(0.8, 0.2))
    (tmp_path / eye.TRAN_FILE).unlink()
    with pytest.raises(InputError, match="eye_tran.txt: file missing"):
        bench.eye_figures(tmp_path)


def test_eye_garbled(tmp_path):
    write_eye(tmp_path, *two_tap(0.8, 0.2))
    garble(tmp_path / eye.TRAN_FILE, "bad_value")
    with pytest.raises(InputError, match="not numeric"):
        bench.eye_figures(tmp_path)


# --------------------------------------------------------------------------
# The bench with its simulations replaced by files of known answer
# --------------------------------------------------------------------------

PARAMETERS = {"a0": 3.0, "v_lim": 0.25, "f_p": 2e9, "q_p": 0.6, "f_z": 1.5e9, "f_cm": 30e6,
              "c_in": 170e-15, "r_in": 1e9, "r_out": 550.0, "i_vdd": 2.6e-3}


def fake_bench(monkeypatch, tmp_path, model_taps, stage_taps):
    frequency = np.logspace(6, np.log10(20e9), 174)
    response = 3.0 / (1 + 2j * frequency / 2e9)
    osdi = write(tmp_path / "rx_gain.osdi", "")
    monkeypatch.setattr(bench, "OSDI", osdi)
    monkeypatch.setattr(bench, "compose", lambda deck, header, netlist: Path(deck).name)
    monkeypatch.setattr(fit, "read_blocks", lambda folder: {"frequency": frequency,
                                                            "gain": response})
    monkeypatch.setattr(fit, "fit_corner", lambda blocks: dict(PARAMETERS))
    runs = []

    def fake_simulate(deck, folder, name):
        runs.append((deck, Path(folder).name))
        if deck == "model_ac.sp":
            write_table(Path(folder) / "model_response.txt",
                        {"frequency": frequency, "gain_re": response.real,
                         "gain_im": response.imag})
        elif deck == "model_eye.sp":
            assert (Path(folder) / bench.CARD).read_text().startswith("* fitted at tt")
            write_eye(Path(folder), *two_tap(*model_taps))
        elif deck == "eye.sp":
            write_eye(Path(folder), *two_tap(*stage_taps))

    monkeypatch.setattr(bench, "simulate", fake_simulate)
    return runs


def test_fit_bench_runs_the_fit_and_the_model_ac(tmp_path, monkeypatch):
    runs = fake_bench(monkeypatch, tmp_path, (0.8, 0.2), (0.75, 0.25))
    report = bench.bench_fit(tmp_path, "header", "netlist", "tt")
    assert report["bw_err_pct"] == pytest.approx(0.0, abs=1e-4)
    assert report["gain_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-3)
    assert "eye_err_pts" not in report
    assert [deck for deck, _ in runs] == ["model_blocks.sp", "model_pattern.sp", "model_ac.sp"]
    assert (tmp_path / "pattern_source.inc").read_text().count("PWL(") == 2
    assert (tmp_path / bench.CARD).read_text().startswith("* fitted at tt")


def test_eye_bench_eyes_and_their_difference(tmp_path, monkeypatch):
    runs = fake_bench(monkeypatch, tmp_path, (0.8, 0.2), (0.75, 0.25))
    report = bench.bench_eye(tmp_path, "header", "netlist", "tt")
    assert report["eye_pct"] == pytest.approx(50.0, abs=0.01)
    assert report["model_eye_pct"] == pytest.approx(60.0, abs=0.01)
    assert report["eye_err_pts"] == pytest.approx(10.0, abs=0.02)
    assert report["errors"] == 0 and report["model_errors"] == 0
    assert [deck for deck, _ in runs] == ["eye.sp", "model_blocks.sp", "model_pattern.sp",
                                         "model_eye.sp"]


def test_eye_bench_prints_the_eye_benchs_figures(tmp_path, monkeypatch):
    # The transistors' figures are those that measure/eye.py gives on the same files
    fake_bench(monkeypatch, tmp_path, (0.8, 0.2), (0.75, 0.25))
    report = bench.bench_eye(tmp_path, "header", "netlist", "tt")
    alone = eye.measure(tmp_path / "eye_transistors")
    assert alone.figures == {name: report[name] for name in alone.figures}


def test_eye_bench_err_is_absolute(tmp_path, monkeypatch):
    fake_bench(monkeypatch, tmp_path, (0.75, 0.25), (0.8, 0.2))
    report = bench.bench_eye(tmp_path, "header", "netlist", "tt")
    assert report["eye_err_pts"] == pytest.approx(10.0, abs=0.02)


def set_signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def main_output(monkeypatch, tmp_path, capsys, name, model_taps, stage_taps):
    """What main prints for one bench on faked runs, after it exits 0."""
    fake_bench(monkeypatch, tmp_path, model_taps, stage_taps)
    set_signoff_env(monkeypatch, tmp_path)
    assert bench.main([name]) == 0
    return capsys.readouterr().out


def test_main_prints_the_fit_figures(tmp_path, monkeypatch, capsys):
    out = main_output(monkeypatch, tmp_path, capsys, "fit", (0.8, 0.2), (0.75, 0.25))
    assert "bw_err_pct = " in out and "gain_db = " in out
    assert "eye_err_pts" not in out


def test_main_needs_a_known_bench(tmp_path, monkeypatch, capsys):
    set_signoff_env(monkeypatch, tmp_path)
    assert bench.main([]) == 2
    assert bench.main(["eyes"]) == 2
    assert "usage: bench.py {fit|eye}" in capsys.readouterr().err


def test_main_needs_signoff(tmp_path, monkeypatch, capsys):
    set_signoff_env(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.main(["fit"]) == 1
    assert "'SIGNOFF_DIR' is not set, run under signoff" in capsys.readouterr().err


def test_eye_bench_keeps_the_transistors_eye_without_the_model_eye(tmp_path, monkeypatch,
                                                                   capsys):
    # A model eye with no swing gives no model figure, and the eye row keeps its own
    out = main_output(monkeypatch, tmp_path, capsys, "eye", (0.01, 0.0), (0.8, 0.2))
    assert "eye_pct = " in out and "errors = 0" in out
    assert "model_eye_pct = " not in out
    for name in bench.MODEL_EYE_FIGURES:
        assert f"note: {name} has no value: the model's eye: eye_model: DC output swing" in out


def test_eye_bench_keeps_the_transistors_eye_without_the_compiled_model(tmp_path,
                                                                        monkeypatch):
    runs = fake_bench(monkeypatch, tmp_path, (0.8, 0.2), (0.75, 0.25))
    monkeypatch.setattr(bench, "OSDI", tmp_path / "absent.osdi")
    report = bench.bench_eye(tmp_path, "header", "netlist", "tt")
    assert report["eye_pct"] == pytest.approx(50.0, abs=0.01)
    assert "eye_err_pts" not in report
    assert "absent.osdi is missing" in report.missing["eye_err_pts"]
    assert [deck for deck, _ in runs] == ["eye.sp"]


def test_eye_bench_fails_without_the_transistor_eye(tmp_path, monkeypatch):
    fake_bench(monkeypatch, tmp_path, (0.8, 0.2), (0.8, 0.2))
    original = bench.simulate

    def no_transient(deck, folder, name):
        original(deck, folder, name)
        if deck == "eye.sp":
            (Path(folder) / eye.TRAN_FILE).unlink()

    monkeypatch.setattr(bench, "simulate", no_transient)
    with pytest.raises(InputError, match="eye_tran.txt: file missing"):
        bench.bench_eye(tmp_path, "header", "netlist", "tt")


def test_fit_bench_fails_without_the_compiled_model(tmp_path, monkeypatch):
    fake_bench(monkeypatch, tmp_path, (0.8, 0.2), (0.8, 0.2))
    monkeypatch.setattr(bench, "OSDI", tmp_path / "absent.osdi")
    with pytest.raises(bench.RunError, match="absent.osdi is missing"):
        bench.bench_fit(tmp_path, "header", "netlist", "tt")

# ==========================================================================
# test_model_bench.py    deck composition of the model bench
# ==========================================================================

import pytest

from model import bench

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

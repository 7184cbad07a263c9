# ==========================================================================
# conftest.py    table writers and runners for measure tests
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import loadq  # noqa: E402


# --------------------------------------------------------------------------
# wrdata tables
# --------------------------------------------------------------------------

def write_table(path, columns):
    """Write columns (name to array, scale first) as wrdata with wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, data, fmt="%15.8e", delimiter=" ", header=header, comments="")
    return Path(path)


def load_sweep(q_outp, q_outn, cm_error_mv=None):
    """Columns of a loadq sweep whose inductor has the given Q on each side.

    The phasors are those of a test current into R_D = 671 ohm and an
    inductor of 35 ohm loss, with a share of 0.9 at -0.3 rad reaching R_D.
    """
    steps = np.tile(loadq.STEPS_MV, len(loadq.SIDES))
    sides = np.repeat(loadq.SIDES, len(loadq.STEPS_MV))
    current = 0.9 * np.exp(-0.3j)
    ai = current * 35 * (1 + 1j * np.concatenate([q_outp, q_outn]))
    out = ai + current * 671
    cm = np.zeros(steps.size) if cm_error_mv is None else np.asarray(cm_error_mv, float)
    return {"frequency": np.full(steps.size, loadq.FREQUENCY), "input_mv": steps,
            "side": sides, "output_mv": 2.9 * steps, "cm_error_mv": cm,
            "re_out": out.real, "im_out": out.imag, "re_ai": ai.real, "im_ai": ai.imag}


GARBLES = {
    "text_line": r"line \d+ has 4 values|line \d+ is not numeric",
    "bad_value": r"line \d+ is not numeric",
    "short_row": r"line \d+ has \d+ values, expected",
    "cut":       r"truncated",
    "empty":     r"file empty",
}


def garble(path, kind, column=None):
    """Spoil a good table in one of the ways a broken run leaves it."""
    path = Path(path)
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if kind == "text_line":
        lines.insert(middle, "Error: timestep too small")
        text = "\n".join(lines) + "\n"
    elif kind == "bad_value":
        fields = lines[middle].split()
        lines[middle] = " ".join(fields[:-1] + ["1.00000000e-0x"])
        text = "\n".join(lines) + "\n"
    elif kind == "short_row":
        lines[middle] = " ".join(lines[middle].split()[:-1])
        text = "\n".join(lines) + "\n"
    elif kind == "cut":
        text = "\n".join(lines[:middle]) + "\n" + lines[middle][:20]
    elif kind == "empty":
        text = ""
    elif kind == "rename":
        lines[0] = lines[0].replace(column, "v(unknown)")
        text = "\n".join(lines) + "\n"
    else:
        raise ValueError(kind)
    path.write_text(text)


def assert_refused(err, script, name, kind):
    assert err.startswith(f"{script}: error: {name}: ")
    assert re.search(GARBLES[kind], err), err


# --------------------------------------------------------------------------
# Running the scripts
# --------------------------------------------------------------------------

def parse_output(text):
    """Figures as a dict, and the names that were printed without a value."""
    figures, missing = {}, set()
    for line in text.splitlines():
        if line.startswith("note: "):
            missing.add(line.split()[1])
            continue
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)
    return figures, missing


@pytest.fixture
def call_main(monkeypatch, capsys):
    """Call a script's main() as the command line would, return (status, out, err)."""

    def call(module, folder, *options):
        monkeypatch.setattr(sys, "argv", [module.__name__, "--dir", str(folder), *options])
        status = module.main()
        captured = capsys.readouterr()
        return status, captured.out, captured.err

    return call


def run_command(script, *options):
    return subprocess.run([sys.executable, f"measure/{script}", *map(str, options)],
                          cwd=ROOT, capture_output=True, text=True)


def command_figures(script, *options):
    """Run a script as a command that must succeed, return (figures, missing)."""
    result = run_command(script, *options)
    assert result.returncode == 0
    assert result.stderr == ""
    return parse_output(result.stdout)


def failed_run(call_main, module, folder, quiet=True):
    """Call main() where it must fail, return its stderr; quiet: nothing on stdout."""
    status, out, err = call_main(module, folder)
    assert status == 1
    if quiet:
        assert out == ""
    return err

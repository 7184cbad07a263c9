# ==========================================================================
# loadq.py    load inductor Q at 900 MHz across the swing
# ==========================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    # Run as a script, Python puts measure/ on the path and not the root
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import common
from measure.common import InputError, NoValue

LOAD_FILE  = "loadq.txt"
PLAIN_FILE = "loadq_plain.txt"

FREQUENCY   = 900e6
STEPS_MV    = tuple(float(step) for step in range(-100, 101, 25))
SIDES       = (1.0, -1.0)
CM_LIMIT_MV = 20
COLUMNS     = ["input_mv", "side", "output_mv", "cm_error_mv",
               "re_out", "im_out", "re_ai", "im_ai"]

FIGURES = ["q_min", "q_max", "q_spread"]


# --------------------------------------------------------------------------
# Quality factor
# --------------------------------------------------------------------------

def load_q(out, ai):
    """Q of the inductor's own impedance at ai, from one AC run's phasors.

    The inductor's impedance is v(ai) over the current that R_D carries into
    ai, (v(out) - v(ai)) / R_D. R_D is a real resistance, so Q is that of
    ai / (out - ai), and the share of the test current that the output
    node's capacitance takes does not enter. The kit's body capacitance of
    R_D sits at its two ends, so the part at ai counts with the inductor.
    """
    ratio = np.asarray(ai) / (np.asarray(out) - np.asarray(ai))
    return ratio.imag / ratio.real


def spread(quality):
    """Greatest over least Q, or None once Q is not positive somewhere."""
    quality = np.asarray(quality, dtype=float)
    if not quality.min() > 0:
        return None
    return float(quality.max() / quality.min())


# --------------------------------------------------------------------------
# Sweep file
# --------------------------------------------------------------------------

class Sweep:
    """One AC run per row, ordered by side (outp first) and then by input step."""

    def __init__(self, path, columns):
        order = np.lexsort((columns["input_mv"], -columns["side"]))
        self.path = Path(path)
        self.input_mv = columns["input_mv"][order]
        self.side = columns["side"][order]
        self.output_mv = columns["output_mv"][order]
        self.cm_error_mv = columns["cm_error_mv"][order]
        self.out = (columns["re_out"] + 1j * columns["im_out"])[order]
        self.ai = (columns["re_ai"] + 1j * columns["im_ai"])[order]

    def on_side(self, side):
        return self.side == side

    def quality(self):
        if np.any(self.out == self.ai):
            row = int(np.flatnonzero(self.out == self.ai)[0])
            raise NoValue(f"no AC voltage across R_D at the {self.input_mv[row]:+g} mV step")
        quality = load_q(self.out, self.ai)
        if not np.all(np.isfinite(quality)):
            row = int(np.flatnonzero(~np.isfinite(quality))[0])
            raise NoValue(f"Q is not finite at the {self.input_mv[row]:+g} mV step")
        return quality


def read_sweep(path):
    """Rows of the bench's sweep, each step once on each side, all at 900 MHz."""
    rows = len(STEPS_MV) * len(SIDES)
    table = common.read_table(path, "frequency", COLUMNS, min_rows=rows)
    if not np.allclose(table.scale, FREQUENCY, rtol=1e-9, atol=0):
        raise InputError(path, f"AC runs at {table.scale.min():.6g} to "
                               f"{table.scale.max():.6g} Hz, not at {FREQUENCY:.6g} Hz")

    columns = {name: table.column(name) for name in COLUMNS}
    points = list(zip(columns["input_mv"], columns["side"]))
    if len(set(points)) != len(points):
        raise InputError(path, "a step and side appear twice")
    expected = {(step, side) for step in STEPS_MV for side in SIDES}
    if set(points) != expected:
        absent = sorted(expected - set(points))
        extra = sorted(set(points) - expected)
        raise InputError(path, f"steps and sides differ from the sweep "
                               f"(absent {absent}, not in the sweep {extra})")
    return Sweep(path, columns)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def measure_sweep(sweep, report, suffix=""):
    names = [name + suffix for name in FIGURES]

    # A point left on a second solution by gmin stepping shows a common mode
    # away from vcm_ref, and its Q would be wrong
    worst = int(np.argmax(np.abs(sweep.cm_error_mv)))
    if abs(sweep.cm_error_mv[worst]) > CM_LIMIT_MV:
        raise NoValue(f"the output common mode lies {sweep.cm_error_mv[worst]:+.1f} mV "
                      f"off vcm_ref at the {sweep.input_mv[worst]:+g} mV step")

    quality = sweep.quality()
    report.set(names[0], float(quality.min()))
    report.set(names[1], float(quality.max()))
    ratio = spread(quality)
    if ratio is None:
        report.lack(names[2], f"Q falls to {quality.min():.4g} on the swing, "
                              "where the load is not inductive")
    else:
        report.set(names[2], ratio)


def measure(folder, plain=False):
    report = common.Report()
    files = [(LOAD_FILE, "")]
    if plain:
        files.append((PLAIN_FILE, "_no_tracking"))
    for name, suffix in files:
        sweep = read_sweep(folder / name)
        try:
            measure_sweep(sweep, report, suffix)
        except NoValue as reason:
            report.lack([figure + suffix for figure in FIGURES], reason)

    # What the branch buys: the spread without it over the spread with it
    if plain:
        if "q_spread" in report and "q_spread_no_tracking" in report:
            report.set("spread_ratio", report["q_spread_no_tracking"] / report["q_spread"])
        else:
            report.lack("spread_ratio", "a spread is missing")
    return report


def main():
    parser = common.argument_parser("Least and greatest load Q at 900 MHz across the swing.")
    parser.add_argument("--plain", action="store_true",
                        help=f"also measure the load without the tracking branch ({PLAIN_FILE})")
    arguments = parser.parse_args()
    folder = common.run_folder(arguments)
    return common.run("loadq.py", lambda: measure(folder, arguments.plain))


if __name__ == "__main__":
    sys.exit(main())

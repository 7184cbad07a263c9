# ==========================================================================
# plots.py    datasheet curves from a sign-off run
# ==========================================================================

import argparse
import csv
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# CI runs with an empty HOME, so matplotlib keeps its cache in a folder of its own
CONFIG_FOLDER = tempfile.TemporaryDirectory(prefix="matplotlib-")
os.environ["MPLCONFIGDIR"] = CONFIG_FOLDER.name

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from measure import common, eye, loadq, loopgain, prbs
from measure.common import InputError, NoValue
from model.bench import STAGE_EYE

CORNERS       = ["tt", "ss_cold", "ss_hot", "ff_cold"]
VALUES_FILE   = Path("spec") / "values.csv"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

AC_FILE       = "ac_response.txt"
LOADQ_CORNERS = ["tt", "ss_cold"]
EYE_ROW       = "eye"
EYE_AGREEMENT = 0.01

FIGURE_SIZE   = (6.0, 3.5)
DPI           = 100
FONT_SIZE     = 7


class PlotError(Exception):
    """An input that a plot needs and cannot have."""


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

class Runs:
    """Sign-off output folders, searched in the order given for each file."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise PlotError(f"{folder} holds no spec folder of a sign-off run")

    def find(self, bench, corner, name):
        for folder in self.folders:
            path = folder / "spec" / bench / corner / name
            if path.is_file():
                return folder, path
        searched = ", ".join(str(folder) for folder in self.folders)
        raise PlotError(f"spec/{bench}/{corner}/{name} is in none of {searched}")

    def values(self):
        for folder in self.folders:
            path = folder / VALUES_FILE
            if path.is_file():
                return folder, read_values(path)
        raise PlotError(f"{VALUES_FILE} is in none of the run folders")


def read_values(path):
    """Rows of values.csv as (row, where, value) with the value a float."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, "
                            f"expected {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise PlotError(f"{path}: line {number} value is not numeric: {fields[2]}") from None
        rows.append((fields[0], fields[1], value))
    return rows


def worst_corner(rows, row, corners=CORNERS):
    """Corner with the least value of one row, and that value."""
    found = [(value, where) for name, where, value in rows if name == row and where in corners]
    if not found:
        raise PlotError(f"values.csv has no {row} row at any of {', '.join(corners)}")
    value, where = min(found)
    return where, value


# --------------------------------------------------------------------------
# Figures computed for the plots
# --------------------------------------------------------------------------

def fold_eye(time, vout):
    """Second PRBS7 period folded about the sign-off's own sampling instant.

    Returns offsets from that instant, one trace per bit, the bits, and the
    figures of measure/eye.py.
    """
    report = common.Report()
    time, vout = common.strictly_increasing(time, vout)
    eye.measure_eye(time, vout, report)
    step = prbs.UNIT_INTERVAL / eye.PHASES
    phase = int(round(report["phase_ps"] * 1e-12 / step))
    instants = eye.sample_grid(report["latency_ui"])[:, phase]

    offsets = np.linspace(-prbs.UNIT_INTERVAL, prbs.UNIT_INTERVAL, 201)
    common.check_span(time, instants[0] + offsets[0], instants[-1] + offsets[-1],
                      "the folded eye")
    traces = np.interp(instants[:, None] + offsets[None, :], time, vout)
    return offsets, traces, prbs.prbs7(), report.figures


def eye_levels(traces, bits):
    """Lowest one and highest zero at the sampling instant."""
    centre = traces[:, traces.shape[1] // 2]
    return float(centre[bits == 1].min()), float(centre[bits == 0].max())


def loop_response(table):
    """Loop gain magnitude in dB and unwrapped phase in degrees."""
    gain = loopgain.loop_gain(table)
    if not np.all(np.isfinite(gain)):
        raise InputError(table.path, "loop gain is not finite (singular run data)")
    return table.scale, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain))), gain


def loop_margin(frequency, gain):
    report = common.Report()
    loopgain.measure_loop(frequency, gain, report)
    return report["pm_deg"]


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def new_figure(panels=1):
    plt.rcParams.update({"font.size": FONT_SIZE})
    figure, axes = plt.subplots(panels, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                squeeze=False)
    return figure, axes[:, 0]


def finish(figure, title, sources, path):
    figure.suptitle(title, fontsize=FONT_SIZE + 2)
    names = ", ".join(sorted({str(folder) for folder in sources}))
    figure.text(0.01, 0.01, f"From the run folder {names}", fontsize=FONT_SIZE - 1,
                color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_ac(runs, out):
    figure, (magnitude, phase) = new_figure(2)
    sources = []
    for corner in CORNERS:
        folder, path = runs.find("ac", corner, AC_FILE)
        table = common.read_table(path, "frequency", ["gain_dbv", "phase_deg"])
        sources.append(folder)
        magnitude.semilogx(table.scale / 1e6, table.column("gain_dbv"), label=corner)
        phase.semilogx(table.scale / 1e6, table.column("phase_deg"), label=corner)
    magnitude.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (MHz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.legend(ncol=4, loc="lower left")
    finish(figure, "Differential response from the pins, extracted rx_core", sources,
           out / "ac_response.png")


def plot_eye(runs, out):
    values_folder, rows = runs.values()
    corner, listed = worst_corner(rows, EYE_ROW)
    folder, path = runs.find("eye", corner, Path(STAGE_EYE) / eye.TRAN_FILE)
    table = common.read_table(path, "time", ["vout"])
    try:
        offsets, traces, bits, figures = fold_eye(table.scale, table.column("vout"))
    except NoValue as reason:
        raise PlotError(f"{path}: no eye ({reason})") from None

    # A waveform from another run than values.csv would fold to another eye
    if abs(figures["eye_pct"] - listed) > EYE_AGREEMENT:
        raise PlotError(f"{path} folds to an eye of {figures['eye_pct']:.4g} %, "
                        f"values.csv lists {listed:.4g} % at {corner}")

    figure, (axis,) = new_figure()
    axis.plot(offsets * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    lowest_one, highest_zero = eye_levels(traces, bits)
    axis.vlines(0, highest_zero * 1e3, lowest_one * 1e3, color="tab:red", linewidth=1.2,
                label=f"opening {figures['eye_mv']:.0f} mV")
    axis.axvline(0, color="0.5", linewidth=0.4, linestyle=":")
    axis.set_xlabel("Time from the sampling instant (ps)")
    axis.set_ylabel("Differential output (mV)")
    axis.set_xlim(offsets[0] * 1e12, offsets[-1] * 1e12)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right")
    title = (f"PRBS7 eye at 2 Gb/s, worst corner {corner}, {figures['eye_pct']:.1f} % of "
             f"the DC swing, extracted rx_core")
    finish(figure, title, [folder, values_folder], out / "eye_worst.png")


def plot_load_q(runs, out):
    figure, axes = new_figure(len(LOADQ_CORNERS))
    sources = []
    for axis, corner in zip(axes, LOADQ_CORNERS):
        folder, path = runs.find("loadq_tracking", corner, loadq.LOAD_FILE)
        sources.append(folder)
        for label, name, colour in [("with tracking", loadq.LOAD_FILE, "tab:blue"),
                                    ("without tracking", loadq.PLAIN_FILE, "tab:orange")]:
            sweep = loadq.read_sweep(path.parent / name)
            try:
                quality = sweep.quality()
            except NoValue as reason:
                raise PlotError(f"{sweep.path}: no Q ({reason})") from None
            spread = loadq.spread(quality)
            note = "Q not positive" if spread is None else f"spread {spread:.2f}"
            for side, output, style, extra in [(1.0, "outp", "-", f" ({note})"),
                                               (-1.0, "outn", "--", "")]:
                rows = sweep.on_side(side)
                axis.plot(sweep.output_mv[rows], quality[rows], style, marker="o",
                          markersize=2.5, color=colour, label=f"{label}, {output}{extra}")
        axis.set_ylabel(f"Q, {corner}")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="best", fontsize=FONT_SIZE - 2)
    axes[-1].set_xlabel("Differential output (mV)")
    finish(figure, f"Load inductor Q at 900 MHz across the swing at "
                   f"{' and '.join(LOADQ_CORNERS)}, schematic leaves", sources,
           out / "load_q.png")


def plot_cmfb(runs, out):
    figure, (magnitude, phase) = new_figure(2)
    sources = []
    columns = [prefix + name for name in loopgain.QUANTITIES for prefix in ("re_", "im_")]
    for corner in CORNERS:
        folder, path = runs.find("cmfb", corner, loopgain.LOOP_FILE)
        table = common.read_table(path, "frequency", columns)
        sources.append(folder)
        frequency, gain_db, phase_deg, gain = loop_response(table)
        label = f"{corner}, margin {loop_margin(frequency, gain):.1f} deg"
        magnitude.semilogx(frequency / 1e6, gain_db, label=label)
        phase.semilogx(frequency / 1e6, phase_deg, label=label)
    magnitude.axhline(0, color="0.5", linewidth=0.4)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (MHz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.legend(ncol=2, loc="lower left")
    finish(figure, "Common-mode loop gain, extracted rx_core", sources, out / "cmfb_loop.png")


PLOTS = [plot_ac, plot_eye, plot_load_q, plot_cmfb]


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run.")
    parser.add_argument("--run", action="append", required=True,
                        help="sign-off output folder (build/signoff/NAME); give it again "
                             "for more folders, searched in order for each file")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        runs = Runs(arguments.run)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for plot in PLOTS:
            plot(runs, out)
    except PlotError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    except InputError as error:
        print(f"plots.py: error: {error.path}: {error.fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

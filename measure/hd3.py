# ==========================================================================
# hd3.py    third harmonic of a single tone by FFT
# ==========================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    # Run as a script, Python puts measure/ on the path and not the root
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
from scipy.interpolate import CubicSpline

from measure import common
from measure.common import NoValue

TONE_FILE = "hd3.txt"

TONE        = 200e6
MIN_PERIODS = 4
POINTS      = 256
TONE_FLOOR  = 1e-9


def whole_periods(time, frequency):
    period = 1 / frequency
    # Round before the floor so a run of exactly N periods is not cut to N - 1
    count = int(np.floor(round((time[-1] - time[0]) / period, 6)))
    if count < MIN_PERIODS:
        raise NoValue(f"file holds {count} periods of {frequency / 1e6:.4g} MHz, "
                      f"at least {MIN_PERIODS} are needed")
    return count, time[-1] - count * period


def tone_lines(time, values, frequency):
    """Amplitudes of the tone and its third harmonic, over whole periods."""
    time, values = common.strictly_increasing(time, values)
    count, start = whole_periods(time, frequency)
    start = max(start, time[0])
    uniform = start + np.arange(count * POINTS) / (POINTS * frequency)
    spectrum = np.fft.rfft(CubicSpline(time, values)(uniform))
    magnitude = np.abs(spectrum)
    fundamental = magnitude[count]
    amplitude = 2 * fundamental / uniform.size
    if not amplitude > TONE_FLOOR * (abs(magnitude[0]) / uniform.size + 1):
        raise NoValue(f"no tone at {frequency / 1e6:.4g} MHz")
    strongest = int(np.argmax(magnitude[1:])) + 1
    if strongest != count:
        raise NoValue(f"strongest line is at {strongest * frequency / count / 1e6:.4g} MHz, "
                      f"not at the tone")
    return amplitude, 2 * magnitude[3 * count] / uniform.size


def measure_tone(time, vout, frequency, report):
    time, vout = common.strictly_increasing(time, vout)
    count, start = whole_periods(time, frequency)
    start = max(start, time[0])

    _, held = common.window(time, vout, start, time[-1])
    report.set("vout_pp_mv", (held.max() - held.min()) * 1e3)

    fundamental, third = tone_lines(time, vout, frequency)
    if not third > 0:
        raise NoValue("third harmonic is exactly zero")
    report.set("hd3_dbc", 20 * np.log10(third / fundamental))


def measure(folder, frequency=TONE):
    report = common.Report()
    table = common.read_table(folder / TONE_FILE, "time", ["vout"])
    try:
        measure_tone(table.scale, table.column("vout"), frequency, report)
    except NoValue as reason:
        report.lack(["hd3_dbc", "vout_pp_mv"], reason)
    return report


def main():
    parser = common.argument_parser("Third harmonic of a tone, in dBc.")
    parser.add_argument("--freq", type=float, default=TONE, help="tone frequency in Hz")
    arguments = parser.parse_args()
    if not arguments.freq > 0:
        parser.error("--freq must be positive")
    folder = common.run_folder(arguments)
    return common.run("hd3.py", lambda: measure(folder, arguments.freq))


if __name__ == "__main__":
    sys.exit(main())

# ==========================================================================
# noise.py    integrated noise and the poly resistors' share
# ==========================================================================

import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    # Run as a script, Python puts measure/ on the path and not the root
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import common
from measure.common import InputError, NoValue

SUMMARY_FILE  = "noise_summary.txt"
SPECTRUM_FILE = "noise_spectrum.txt"

BAND          = (200e3, 2e9)
BAND_SLACK    = 1e-6
SUM_TOLERANCE = 0.01

OUTPUT_TOTAL  = "onoise_total"
INPUT_TOTAL   = "inoise_total"

NOISE_FIGURES = ["in_uvrms", "out_uvrms", "gain_db", "res_share_pct", "res_devices"]

SUMMARY_LINE  = re.compile(r"^(\S+) = (\S+)$")

# A res_high_po of the kit is a head and a body resistor in one instance,
# which no other kit resistor has
RESISTOR      = re.compile(r"^r\.(?P<device>.+)\.(?P<element>rhead|rbody)$")
RES_ELEMENTS  = {"rhead", "rbody"}


# --------------------------------------------------------------------------
# Reading the noise2 summary
# --------------------------------------------------------------------------

def read_summary(path):
    """Every 'name = value' line that print all wrote, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "file missing")
    text = path.read_text()
    if not text.strip():
        raise InputError(path, "file empty")
    if not text.endswith("\n"):
        raise InputError(path, "truncated (last line has no newline)")

    summary = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = SUMMARY_LINE.match(line.strip())
        if not match:
            raise InputError(path, f"line {number} is not 'name = value': {line.strip()[:60]}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise InputError(path, f"line {number} is not numeric: {line.strip()[:60]}") from None
        if name in summary:
            raise InputError(path, f"line {number} repeats {name}")
        summary[name] = value

    for name in (OUTPUT_TOTAL, INPUT_TOTAL):
        if name not in summary:
            raise InputError(path, f"{name} missing")
    return summary


def contributions(summary):
    """Integrated output noise of each device, without its components.

    ngspice names a device's entry onoise_total_NAME, or onoise_total.NAME
    for a MOSFET, and each of its noise sources NAME_SOURCE or NAME.SOURCE.
    """
    prefix = len(OUTPUT_TOTAL)
    entries = {name[prefix + 1:]: value for name, value in summary.items()
               if name.startswith(OUTPUT_TOTAL) and name != OUTPUT_TOTAL}
    devices = {}
    for name, value in entries.items():
        parent = re.sub(r"[._][^._]+$", "", name)
        if parent != name and parent in entries:
            continue
        devices[name] = value
    return devices


def resistor_power(devices):
    """Output noise power of the res_high_po devices, and how many there are."""
    elements = {}
    for name, value in devices.items():
        match = RESISTOR.match(name)
        if match:
            elements.setdefault(match["device"], {})[match["element"]] = value
    power = sum(value ** 2 for parts in elements.values() if set(parts) == RES_ELEMENTS
                for value in parts.values())
    count = sum(1 for parts in elements.values() if set(parts) == RES_ELEMENTS)
    return power, count


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def check_values(summary):
    # A switch model can give negative noise, which makes its root undefined
    bad = [name for name, value in summary.items() if not (math.isfinite(value) and value >= 0)]
    if bad:
        raise NoValue(f"{len(bad)} noise entries are negative or undefined, first {bad[0]}")


def check_band(frequency, onoise, inoise):
    start, stop = BAND
    if (abs(frequency[0] / start - 1) > BAND_SLACK
            or abs(frequency[-1] / stop - 1) > BAND_SLACK):
        raise NoValue(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz is not "
                      f"the band {start:.4g} to {stop:.4g} Hz")
    if not (np.all(onoise > 0) and np.all(inoise > 0)):
        raise NoValue("a noise density is zero or negative")


def measure_noise(summary, frequency, onoise, inoise, report):
    check_values(summary)
    check_band(frequency, onoise, inoise)

    total = summary[OUTPUT_TOTAL]
    devices = contributions(summary)
    added = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not abs(added / total - 1) <= SUM_TOLERANCE:
        raise NoValue(f"device contributions add up to {added:.4g} V against the "
                      f"total {total:.4g} V")

    report.set("in_uvrms", summary[INPUT_TOTAL] * 1e6)
    report.set("out_uvrms", total * 1e6)
    report.set("gain_db", 20 * math.log10(onoise[0] / inoise[0]))

    power, count = resistor_power(devices)
    if count == 0:
        report.lack(["res_share_pct", "res_devices"], "no res_high_po device in the summary")
        return
    report.set("res_share_pct", 100 * power / total ** 2)
    report.set("res_devices", count)


def measure(folder):
    report = common.Report()
    summary = read_summary(folder / SUMMARY_FILE)
    spectrum = common.read_table(folder / SPECTRUM_FILE, "frequency",
                                 ["onoise_spectrum", "inoise_spectrum"])
    try:
        measure_noise(summary, spectrum.scale, spectrum.column("onoise_spectrum"),
                      spectrum.column("inoise_spectrum"), report)
    except NoValue as reason:
        report.lack(NOISE_FIGURES, reason)
    return report


def main():
    parser = common.argument_parser("Integrated noise and the poly resistors' share.")
    arguments = parser.parse_args()
    folder = common.run_folder(arguments)
    return common.run("noise.py", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())

# ==========================================================================
# eye.py    PRBS7 vertical eye, errors and channel loss
# ==========================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    # Run as a script, Python puts measure/ on the path and not the root
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import common, prbs
from measure.common import NoValue

TRAN_FILE = "eye_tran.txt"
AC_FILE   = "eye_ac.txt"

LOSS_FREQUENCY = 1e9
LOSS_TARGET    = 6.0
LOSS_TOLERANCE = 0.2

MIN_SWING      = 2 * prbs.LEVEL
HIGH_WINDOW    = (8e-9, 10e-9)
LOW_WINDOW     = (18e-9, 20e-9)
PHASES         = 64
MAX_LATENCY    = 8

EYE_FIGURES = ["eye_pct", "errors", "eye_mv", "swing_mv", "phase_ps", "latency_ui"]


def channel_loss(frequency, loss_db, at=LOSS_FREQUENCY):
    """Loss at one frequency, interpolated linearly in log frequency."""
    frequency, loss_db = common.strictly_increasing(frequency, loss_db)
    if frequency[0] <= 0 or not frequency[0] <= at <= frequency[-1]:
        raise NoValue(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                      f"does not hold {at:.4g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), loss_db))


def hold_levels(time, vout):
    high = common.window_mean(time, vout, *HIGH_WINDOW, "high hold")
    low = common.window_mean(time, vout, *LOW_WINDOW, "low hold")
    return high, low


def sample_grid(latency, period_bits=prbs.PERIOD_BITS):
    """Sample times of the second period, one row per bit, one column per phase."""
    bits = np.arange(period_bits, 2 * period_bits)
    phases = np.arange(PHASES) * prbs.UNIT_INTERVAL / PHASES
    starts = prbs.PRBS_START + (bits + latency) * prbs.UNIT_INTERVAL
    return starts[:, None] + phases[None, :]


def scan_latency(time, vout, bits, threshold, latency):
    """Best phase at one latency: (errors, opening, phase index)."""
    samples = np.interp(sample_grid(latency, bits.size), time, vout)
    ones = bits == 1
    openings = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
    phase = int(np.argmax(openings))
    decided = samples[:, phase] > threshold
    errors = int(np.count_nonzero(decided != ones))
    return errors, float(openings[phase]), phase


def measure_eye(time, vout, report, bits=None):
    time, vout = common.strictly_increasing(time, vout)
    high, low = hold_levels(time, vout)
    swing = high - low
    report.set("swing_mv", swing * 1e3)

    # A dead stage still passes a trace of the input and a flat one rounds to
    # a tiny swing, so the output must at least match the input's own swing
    if not swing >= MIN_SWING:
        raise NoValue(f"DC output swing {swing * 1e3:.4g} mV is under the input swing "
                      f"{MIN_SWING * 1e3:.4g} mV")

    bits = prbs.prbs7() if bits is None else bits
    last = sample_grid(MAX_LATENCY, bits.size)[-1, -1]
    common.check_span(time, LOW_WINDOW[0], last, "the second PRBS period")

    # A bit is decided by the sign of the differential output, so an offset
    # that moves the eye off zero counts against it
    best = None
    for latency in range(MAX_LATENCY + 1):
        errors, opening, phase = scan_latency(time, vout, bits, 0.0, latency)
        if best is None or (errors, -opening) < (best[0], -best[1]):
            best = (errors, opening, phase, latency)
    errors, opening, phase, latency = best

    report.set("eye_pct", 100 * opening / swing)
    report.set("errors", errors)
    report.set("eye_mv", opening * 1e3)
    report.set("phase_ps", phase * prbs.UNIT_INTERVAL / PHASES * 1e12)
    report.set("latency_ui", latency)


def measure(folder):
    report = common.Report()
    ac = common.read_table(folder / AC_FILE, "frequency", ["loss_db"])
    tran = common.read_table(folder / TRAN_FILE, "time", ["vout"])

    try:
        loss = channel_loss(ac.scale, ac.column("loss_db"))
    except NoValue as reason:
        report.lack(["channel_loss_db"] + EYE_FIGURES, reason)
        return report
    report.set("channel_loss_db", loss)
    if abs(loss - LOSS_TARGET) > LOSS_TOLERANCE:
        report.lack(EYE_FIGURES, f"channel loss {loss:.3f} dB at 1 GHz is outside "
                                 f"{LOSS_TARGET} +/- {LOSS_TOLERANCE} dB")
        return report

    try:
        measure_eye(tran.scale, tran.column("vout"), report)
    except NoValue as reason:
        report.lack(EYE_FIGURES, reason)
    return report


def main():
    parser = common.argument_parser("PRBS7 eye opening, bit errors and channel loss.")
    arguments = parser.parse_args()
    folder = common.run_folder(arguments)
    return common.run("eye.py", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==========================================================================
# selftest_record.py    self-test over mismatch samples, as a record
# ==========================================================================

import argparse
import re
import sys
import textwrap
from datetime import date
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.common import InputError

READS = [4, 5, 6, 7, 12, 13, 14, 15, 20, 21, 22, 23, 28, 29, 30, 31]
FIGURES = ["pass", "sign_margin_mv", "threshold_margin_mv", "reference_least_mv"]
SAMPLE = re.compile(r"_sample_(\d+)$")
ECHO = re.compile(r"^(\w+) = (\S+)\s*$")


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def read_run(folder):
    """The figures that the selftest deck echoed in one run's log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise InputError(log, "no run log")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ECHO.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    wanted = FIGURES + [f"read_{cycle}" for cycle in READS]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise InputError(log, "no " + ", ".join(missing))
    try:
        figures = {name: float(values[name]) for name in wanted}
    except ValueError as error:
        raise InputError(log, f"unreadable figure ({error})") from None
    for name in ["pass"] + [f"read_{cycle}" for cycle in READS]:
        if figures[name] not in (0.0, 1.0):
            raise InputError(log, f"{name} is {figures[name]:g}, not 0 or 1")
    return figures


def wrong_reads(figures):
    """The reads that differ from the step's sign, by clock cycle."""
    wrong = []
    for cycle in READS:
        positive = cycle < 8 or 16 <= cycle < 24
        if figures[f"read_{cycle}"] != (1.0 if positive else 0.0):
            wrong.append(cycle)
    return wrong


def collect(folder, condition):
    """Every sample of one condition in the order of its number, each with its
    figures or, where the run gave none, the reason."""
    runs = []
    for path in Path(folder).iterdir():
        match = SAMPLE.search(path.name)
        if path.is_dir() and match and path.name.startswith(condition + "_sample_"):
            try:
                runs.append((int(match.group(1)), read_run(path)))
            except InputError as error:
                runs.append((int(match.group(1)), str(error)))
    if not runs:
        raise InputError(folder, f"no samples of {condition}")
    return sorted(runs, key=lambda run: run[0])


# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

def record(runs, condition, source):
    done = [run for run in runs if isinstance(run[1], dict)]
    if not done:
        raise InputError(condition, "no sample gave figures")
    passed = sum(int(figures["pass"]) for _, figures in done)
    least = min(done, key=lambda run: run[1]["threshold_margin_mv"])
    intro = (f"The self-test ran on {len(runs)} mismatch samples at the run condition "
             f"{condition}, from ``{source}`` on {date.today().isoformat()} (the selftest "
             "bench, extracted rx_core, the test path, bias and comparator from their "
             "schematics). A margin is the comparator's input 0.4 ns before a decision, "
             "signed so that a right read is positive, and is the least over the eight "
             "reads of its kind.")
    result = (f"{passed} of {len(runs)} samples passed, and {len(runs) - len(done)} gave "
              f"no figures. The least threshold margin was "
              f"{least[1]['threshold_margin_mv']:.1f} mV, in sample {least[0]}.")
    lines = [
        ".. " + "=" * 74,
        ".. selftest_yield.rst    self-test over mismatch samples, written by",
        "..                       measure/selftest_record.py",
        ".. " + "=" * 74,
        "",
        "Self-test over mismatch samples",
        "===============================",
        "",
        textwrap.fill(intro, 76),
        "",
        textwrap.fill(result, 76),
        "",
        "The following table gives each sample.",
        "",
        "   ======  ====  ===========  ================  =========  ===========",
        "   Sample  Pass  Sign margin  Threshold margin  Reference  Wrong reads",
        "   ======  ====  ===========  ================  =========  ===========",
    ]
    for sample, figures in runs:
        if not isinstance(figures, dict):
            lines.append(f"   {sample:<6d}  none  {'':11}  {'':16}  {'':9}  no figures: {figures}")
            continue
        wrong = " ".join(str(cycle) for cycle in wrong_reads(figures)) or "none"
        lines.append(
            f"   {sample:<6d}  {int(figures['pass']):<4d}  "
            f"{figures['sign_margin_mv']:7.1f} mV   "
            f"{figures['threshold_margin_mv']:12.1f} mV   "
            f"{figures['reference_least_mv']:5.1f} mV   {wrong}")
    lines += ["   ======  ====  ===========  ================  =========  ===========", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of the self-test over mismatch samples")
    parser.add_argument("--runs", required=True, help="the selftest bench's folder of runs")
    parser.add_argument("--condition", required=True, help="run name before _sample_N")
    parser.add_argument("--source", required=True, help="the command that made the runs")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        runs = collect(arguments.runs, arguments.condition)
    except InputError as error:
        print(f"selftest_record: {error}", file=sys.stderr)
        return 1
    try:
        text = record(runs, arguments.condition, arguments.source)
    except InputError as error:
        print(f"selftest_record: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    failed = [sample for sample, figures in runs if not isinstance(figures, dict)]
    if failed:
        print(f"selftest_record: samples {failed} gave no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

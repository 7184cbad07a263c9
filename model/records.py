#!/usr/bin/env python3
# ==========================================================================
# records.py    PRBS15 eyes and swing sweeps on the fitted model
# ==========================================================================

import argparse
import csv
import re
import shlex
import sys
from datetime import date
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import common, eye, hd3, prbs
from measure.common import InputError, NoValue
from model import bench

ROOT = bench.ROOT
PRBS_DECK = ROOT / "tb" / "model_prbs.sp"
SWING_DECK = ROOT / "tb" / "model_swing.sp"
EYE_CHANNEL = ROOT / "tb" / "eye_channel.spice"

CORNERS = {"tt": 1.80, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98}

# Output swings of the sweep, mV peak to peak differential
SWINGS = [100, 200, 300, 400, 500, 600]
SMALL_SWING = 10


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def channel_capacitance():
    """C_ch of the eye bench, so that both see the same channel."""
    match = re.search(r"^\s*\.param\s+c_channel\s*=\s*(\S+)", EYE_CHANNEL.read_text(), re.M)
    if not match:
        raise bench.RunError(f"{EYE_CHANNEL.name} sets no c_channel")
    return match.group(1)


def model_deck(deck, parameters, control=None):
    """A model deck with its .param and .csparam lines, and no kit models or cells."""
    lines = bench.inline(deck, ROOT)
    params = [f".param {name} = {value}" for name, value in parameters.items()]
    params += [f".csparam {name} = {value}" for name, value in (control or {}).items()]
    return "\n".join([lines[0]] + params + lines[1:] + [""])


def prepare(folder, card):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.inc").write_text(card.read_text())


def prbs_eye(folder, card, vdd, sequence, what):
    """The model's eye through the channel for one PRBS sequence."""
    prepare(folder, card)
    name = "prbs_source.inc"
    command = f"python3 model/records.py ({what} source)"
    (folder / name).write_text(prbs.source_text(command, sequence=sequence, name=name,
                                                what=what))
    stop = prbs.PRBS_START + (2 * sequence.size + eye.MAX_LATENCY + 2) * prbs.UNIT_INTERVAL
    deck = model_deck(PRBS_DECK, {"vdd": vdd, "c_channel": channel_capacitance()},
                      {"stop_time": f"{stop:.6e}"})
    bench.simulate(deck, folder, "prbs")

    report = common.Report()
    ac = common.read_table(folder / eye.AC_FILE, "frequency", ["loss_db"])
    tran = common.read_table(folder / eye.TRAN_FILE, "time", ["vout"])
    report.set("channel_loss_db", eye.channel_loss(ac.scale, ac.column("loss_db")))
    eye.measure_eye(tran.scale, tran.column("vout"), report, bits=sequence)
    return report


def tone(folder, card, vdd, amplitude):
    """Input and output fundamentals, peak-to-peak output and HD3 of one tone."""
    prepare(folder, card)
    (folder / "swing_amplitude.inc").write_text(f".param amplitude = {amplitude:.6e}\n")
    bench.simulate(model_deck(SWING_DECK, {"vdd": vdd}), folder, "swing")
    table = common.read_table(folder / "swing.txt", "time", ["vin", "vout"])
    report = common.Report()
    hd3.measure_tone(table.scale, table.column("vout"), hd3.TONE, report)
    input_line, _ = hd3.tone_lines(table.scale, table.column("vin"), hd3.TONE)
    output_line, _ = hd3.tone_lines(table.scale, table.column("vout"), hd3.TONE)
    return output_line / input_line, report["vout_pp_mv"], report["hd3_dbc"]


def swing_sweep(folder, card, vdd):
    """Compression and HD3 at each output swing, the source set in two passes."""
    small_amplitude = 1e-3
    gain, swing, _ = tone(folder, card, vdd, small_amplitude)
    volts_per_mv = small_amplitude / swing
    small_gain = gain
    rows = []
    for target in SWINGS:
        amplitude = target * volts_per_mv
        gain, swing, _ = tone(folder, card, vdd, amplitude)
        amplitude *= target / swing
        gain, swing, hd3_dbc = tone(folder, card, vdd, amplitude)
        rows.append({"target": target, "swing_mv": swing, "amplitude_mv": amplitude * 1e3,
                     "compression_db": 20 * np.log10(gain / small_gain), "hd3_dbc": hd3_dbc})
    return rows


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

def transistor_figures(values):
    """row -> corner -> value from a sign-off run's values.csv."""
    figures = {}
    if values is None or not Path(values).is_file():
        return figures
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                number = float(row.get("value", ""))
            except ValueError:
                continue
            figures.setdefault(row.get("row", ""), {})[row.get("where", "")] = number
    return figures


def run_date(values):
    """The day a sign-off run wrote its values.csv, for the record."""
    if values is None or not Path(values).is_file():
        return "no sign-off run"
    stamp = date.fromtimestamp(Path(values).stat().st_mtime).isoformat()
    return f"the sign-off run of {stamp} ({values})"


def card_path(runs, corner):
    path = Path(runs) / corner / "spec" / "model" / corner / "model_params.inc"
    if not path.is_file():
        raise InputError(path, "file missing (run the model bench at this corner first)")
    return path


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def record_prbs(runs, values, command):
    transistors = transistor_figures(values)
    rows, failures, gaps = [], [], []
    for corner, vdd in CORNERS.items():
        card = card_path(runs, corner)
        base = Path(runs) / corner / "records"
        cells = [corner]
        for sequence, what in ((prbs.prbs7(), "PRBS7"), (prbs.prbs15(), "PRBS15")):
            try:
                report = prbs_eye(base / what.lower(), card, vdd, sequence, what)
                cells += [f"{report['eye_pct']:.1f} %", str(report["errors"])]
                if report["eye_pct"] < 40 or report["errors"] > 0:
                    failures.append(f"{what} at {corner}: eye {report['eye_pct']:.1f} %, "
                                    f"{report['errors']} errors")
            except (NoValue, InputError, bench.RunError) as error:
                cells += ["no value", "no value"]
                failures.append(f"{what} at {corner}: {error}")
        measured = transistors.get("eye", {}).get(corner)
        cells.insert(1, f"{measured:.1f} %" if measured is not None else "not in the run")
        if measured is not None and cells[2].endswith(" %"):
            gaps.append(float(cells[2][:-2]) - measured)
        rows.append(cells)
        print(f"model-prbs15 {corner}: {' '.join(cells[1:])}", flush=True)

    lines = [
        "PRBS eyes of the model",
        "======================",
        "",
        f"Made by ``{command}`` on {date.today().isoformat()}, from the model",
        "fitted at each corner by the model bench (``signoff sim signoff/rx_gain.toml",
        "model`` on the extracted core, run by the same make target). Each eye is",
        "taken at 2 Gb/s through the 6 dB channel of the eye bench, with the holds of",
        "+/-100 mV and two periods of the sequence, sampled in the second. The load is",
        "a second copy of the model. The transistor column is the eye row of the",
        f"extracted core from {run_date(values)}.",
        "",
        "The eye and its bit errors at each corner are given in the following table.",
        "",
        *table(["Corner", "PRBS7 transistors", "PRBS7 model", "Errors", "PRBS15 model",
                "Errors"], rows),
        "",
    ]
    if gaps:
        lines += [f"The model's PRBS7 eye lies {min(gaps):+.1f} to {max(gaps):+.1f} points from the",
                  "transistors', whose load here is the next stage's transistors and not a",
                  "copy of the model. The model bench holds the difference in the same load",
                  "to 3 points (row model_eye_err).",
                  ""]
    lines += ["Every eye is 40 % or more with no bit error.", ""] if not failures else \
        ["The following runs miss 40 % or show errors:", ""] + [f"- {f}" for f in failures] + [""]
    return "\n".join(lines), failures


def record_swing(runs, values, command):
    transistors = transistor_figures(values)
    sections, failures = [], []
    for corner, vdd in CORNERS.items():
        card = card_path(runs, corner)
        try:
            sweep = swing_sweep(Path(runs) / corner / "records" / "swing", card, vdd)
        except (NoValue, InputError, bench.RunError) as error:
            failures.append(f"{corner}: {error}")
            continue
        rows = [[f"{r['swing_mv']:.0f}", f"{r['amplitude_mv']:.1f}", f"{r['compression_db']:.2f}",
                 f"{r['hd3_dbc']:.1f}"] for r in sweep]
        at_400 = next(r for r in sweep if r["target"] == 400)
        if at_400["hd3_dbc"] > -35:
            failures.append(f"{corner}: HD3 {at_400['hd3_dbc']:.1f} dBc at 400 mVpp")
        sections += [f"{corner} ({vdd:.2f} V)", "-" * len(f"{corner} ({vdd:.2f} V)"), "",
                     "The sweep at this corner is given in the following table.", "",
                     *table(["Output (mVpp)", "Source, each side (mV)", "Compression (dB)",
                             "HD3 (dBc)"], rows), ""]
        print(f"model-swing {corner}: HD3 {at_400['hd3_dbc']:.1f} dBc at 400 mVpp, "
              f"compression {sweep[-1]['compression_db']:.2f} dB at "
              f"{sweep[-1]['swing_mv']:.0f} mVpp", flush=True)

    measured = transistors.get("hd3", {}).get("tt")
    lines = [
        "Swing sweeps of the model",
        "=========================",
        "",
        f"Made by ``{command}`` on {date.today().isoformat()}, from the model",
        "fitted at each corner by the model bench on the extracted core. A 200 MHz",
        "tone drives the model from 50 ohm, as in the hd3 bench, with a second copy of",
        "the model as load. The source is set in two passes for each output swing.",
        "Compression is the fundamental gain against the gain at 10 mVpp, and HD3 is",
        "taken by FFT over whole periods.",
        "",
        "The transistors' HD3 at 400 mVpp and tt is "
        + (f"{measured:.1f} dBc (the hd3 row of {run_date(values)})." if measured is not None
           else "not in the sign-off run given."),
        "The model's limiting is one tanh fitted to the DC sweep, so its HD3 follows",
        "from the compression alone and does not hold the stage's own distortion.",
        "",
        *sections,
    ]
    lines += ["Every corner meets -35 dBc at 400 mVpp.", ""] if not failures else \
        ["The following corners miss -35 dBc at 400 mVpp or gave no value:", ""] + \
        [f"- {f}" for f in failures] + [""]
    return "\n".join(lines), failures


def main():
    parser = argparse.ArgumentParser(description="Records of the PRBS15 eyes and swing "
                                                 "sweeps on the fitted model.")
    parser.add_argument("what", choices=["prbs15", "swing"])
    parser.add_argument("--runs", required=True, help="folder of the model bench's runs, "
                                                      "one folder for each corner")
    parser.add_argument("--values", help="values.csv of a sign-off run, for the transistors")
    parser.add_argument("--out", required=True, help="record to write")
    arguments = parser.parse_args()
    command = "python3 model/records.py " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    maker = record_prbs if arguments.what == "prbs15" else record_swing
    try:
        text, failures = maker(arguments.runs, arguments.values, command)
    except (InputError, bench.RunError) as error:
        print(f"records.py: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"records.py: wrote {arguments.out}, {len(failures)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())

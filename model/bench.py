#!/usr/bin/env python3
# ==========================================================================
# bench.py    model and eye benches: block runs, fit, model against transistors
# ==========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import common, eye
from measure.common import InputError, NoValue
from model import fit

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "tb" / "model_blocks.sp"
PATTERN_DECK = ROOT / "tb" / "model_pattern.sp"
MODEL_DECK = ROOT / "tb" / "model_ac.sp"
EYE_DECK = ROOT / "tb" / "eye.sp"
MODEL_EYE_DECK = ROOT / "tb" / "model_eye.sp"
CARD = "model_params.inc"
STAGE_EYE = "eye_transistors"   # the eye bench's folder of the transistors' run
MODEL_EYE_FIGURES = ["eye_err_pts", "model_eye_pct", "model_errors", "model_swing_mv",
                     "model_channel_loss_db"]
OSDI = ROOT / "build" / "model" / "rx_gain.osdi"
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

# ngspice carries on after these, so its log is searched for them
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|"
                      r"could not find|unknown subckt|no such vector", re.I | re.M)


class RunError(Exception):
    """A simulation that failed or could not be set up."""


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def subckt_names(text):
    return {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def inline(path, root):
    """A deck's lines, with every .include under $ROOT written out in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if match and Path(match.group(1)).is_absolute() and \
                Path(match.group(1)).resolve().is_relative_to(Path(root).resolve()):
            included = Path(match.group(1))
            if not included.is_file():
                raise RunError(f"{Path(path).name}: {included} is missing")
            lines += inline(included, root)
        else:
            lines.append(line)
    return lines


def drop_subckts(lines, names):
    """Lines without the .subckt blocks of the given names."""
    kept, skipping = [], False
    for line in lines:
        match = re.match(r"^\s*\.subckt\s+(\S+)", line, re.I)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"^\s*\.ends\b", line, re.I):
            skipping = False
    return kept


def kit_cells(text, library):
    """The kit's standard cells that text instantiates, as SPICE."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", text, re.M)) - subckt_names(text)
    if not wanted:
        return ""
    if not Path(library).is_file():
        raise RunError(f"kit cell library {library} is missing")
    blocks, current = {}, None
    for line in Path(library).read_text().splitlines():
        match = re.match(r"^\s*\.subckt\s+(\S+)", line, re.I)
        if match and match.group(1) in wanted:
            current = match.group(1)
            blocks[current] = []
        if current:
            blocks[current].append(line)
            if re.match(r"^\s*\.ends\b", line, re.I):
                current = None
    missing = wanted - set(blocks)
    if missing:
        raise RunError(f"kit cells {' '.join(sorted(missing))} are not in {library}")
    return "\n".join(line for name in sorted(blocks) for line in blocks[name]) + "\n"


def compose(deck, header, netlist, root=ROOT, library=CELL_LIBRARY):
    """A deck with signoff's models and cells, in place of its own copies."""
    cells = Path(netlist).read_text()
    body = drop_subckts(inline(deck, root), subckt_names(cells))
    title, body = body[0], body[1:]
    text = "\n".join(body)
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      kit_cells(text + cells, library), text, ""])


def simulate(deck, folder, name):
    """Run ngspice on a composed deck in folder, and fail on any error."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failure = FAILURES.search(text)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise RunError(f"{name}: ngspice failed ({reason}), see {log}")


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def response_figures(frequency, response):
    """Gain at the first point in dB and the -3 dB bandwidth in MHz."""
    return 20 * np.log10(abs(response[0])), fit.bandwidth(frequency, response) / 1e6


def eye_figures(folder):
    """Eye opening, DC swing, errors and channel loss of one eye run's files.

    The run must give the eye bench's figures: a channel loss outside the eye
    bench's tolerance or an eye that cannot be measured is no value.
    """
    folder = Path(folder)
    ac = common.read_table(folder / eye.AC_FILE, "frequency", ["loss_db"])
    tran = common.read_table(folder / eye.TRAN_FILE, "time", ["vout"])
    loss = eye.channel_loss(ac.scale, ac.column("loss_db"))
    if abs(loss - eye.LOSS_TARGET) > eye.LOSS_TOLERANCE:
        raise NoValue(f"{folder.name}: channel loss {loss:.3f} dB at 1 GHz is outside "
                      f"{eye.LOSS_TARGET} +/- {eye.LOSS_TOLERANCE} dB")
    report = common.Report()
    report.set("channel_loss_db", loss)
    try:
        eye.measure_eye(tran.scale, tran.column("vout"), report)
    except NoValue as reason:
        raise NoValue(f"{folder.name}: {reason}") from None
    return report


def eye_run(deck, folder, header, netlist, card=None):
    """One PRBS7 eye through the channel, in a folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if card is not None:
        (folder / CARD).write_text(card)
    simulate(compose(deck, header, netlist), folder, folder.name)
    return eye_figures(folder)


def fit_model(folder, header, netlist, corner):
    """Block runs on the stage, then the fit: (blocks, parameters, model card)."""
    if not OSDI.is_file():
        raise RunError(f"{OSDI} is missing, run make model")
    simulate(compose(BLOCKS_DECK, header, netlist), folder, "blocks")
    (Path(folder) / "pattern_source.inc").write_text(
        fit.pattern_source("python3 model/bench.py (fit pattern)"))
    simulate(compose(PATTERN_DECK, header, netlist), folder, "pattern")
    blocks = fit.read_blocks(folder)
    parameters = fit.fit_corner(blocks)
    card = fit.model_card(parameters, corner=corner)
    (Path(folder) / CARD).write_text(card)
    return blocks, parameters, card


def bench_fit(folder, header, netlist, corner):
    """The fit, then the model's AC response against the stage's."""
    report = common.Report()
    blocks, parameters, _ = fit_model(folder, header, netlist, corner)

    simulate(compose(MODEL_DECK, header, netlist), folder, "model")
    table = common.read_table(Path(folder) / "model_response.txt", "frequency",
                              ["gain_re", "gain_im"], min_rows=20)
    model_gain, model_bw = response_figures(
        table.scale, table.column("gain_re") + 1j * table.column("gain_im"))
    stage_gain, stage_bw = response_figures(blocks["frequency"], blocks["gain"])

    report.set("bw_err_pct", abs(model_bw - stage_bw) / stage_bw * 100)
    report.set("bw_mhz", model_bw)
    report.set("gain_db", model_gain)
    report.set("transistor_bw_mhz", stage_bw)
    report.set("transistor_gain_db", stage_gain)
    report.set("a0", parameters["a0"])
    report.set("f_p_mhz", parameters["f_p"] / 1e6)
    report.set("q_p", parameters["q_p"])
    report.set("f_z_mhz", parameters["f_z"] / 1e6)
    report.set("v_lim_mv", parameters["v_lim"] * 1e3)
    report.set("f_cm_mhz", parameters["f_cm"] / 1e6)
    report.set("c_in_ff", parameters["c_in"] * 1e15)
    report.set("r_out_ohm", parameters["r_out"])
    return report


def bench_eye(folder, header, netlist, corner):
    """The transistors' PRBS7 eye, then the fit and the model's eye in the same drive.

    The transistors' figures are the eye bench's own. When the model's part
    fails, they are still printed, and the model's figures are printed as
    having no value, with the reason.
    """
    report = common.Report()
    stage_eye = eye_run(EYE_DECK, Path(folder) / STAGE_EYE, header, netlist)
    for name, value in stage_eye.figures.items():
        report.set(name, value)
    try:
        _, _, card = fit_model(folder, header, netlist, corner)
        model_eye = eye_run(MODEL_EYE_DECK, Path(folder) / "eye_model", header, netlist, card)
    except (RunError, InputError, NoValue) as error:
        report.lack(MODEL_EYE_FIGURES, f"the model's eye: {error}")
        return report
    report.set("eye_err_pts", abs(model_eye["eye_pct"] - stage_eye["eye_pct"]))
    report.set("model_eye_pct", model_eye["eye_pct"])
    report.set("model_errors", model_eye["errors"])
    report.set("model_swing_mv", model_eye["swing_mv"])
    report.set("model_channel_loss_db", model_eye["channel_loss_db"])
    return report


BENCHES = {"fit": bench_fit, "eye": bench_eye}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: bench.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as name:
        print(f"bench.py: error: {name} is not set, run under signoff", file=sys.stderr)
        return 1
    try:
        report = BENCHES[argv[0]](folder, header, netlist, os.environ.get("SIGNOFF_CORNER", ""))
    except (RunError, InputError, NoValue) as error:
        print(f"bench.py: error: {error}", file=sys.stderr)
        return 1
    for line in report.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

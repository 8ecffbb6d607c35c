# ---------------------------------------------------------------------------
# model_bench.py   Pictrio model fit, model runs and transistor gain
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.conversion_gain import add_tone_options, measure
from measure.intercept import side_amplitude, stepped_runs
from measure.noise_figure import noise_factor
from measure.tone import MeasureError, mean, read_transient
from model import fit

MODEL = ROOT / "model"
OSDI  = ROOT / "build" / "model" / "pictrio.osdi"

# Two-tone levels, dBm available per tone, low enough for the third-order
# term alone to set the products at every corner
TWO_TONE_DBM = [-65, -60, -55]

# LO at 0 dBm available, peak EMF a side, as in the conversion_gain bench
LO_AMPLITUDE = 0.4472

# LO powers of the gain sweep, dBm available
LO_SWEEP_DBM = [-6, -5, -4, -3, -2, -1, 0, 1, 2, 3]

# IF tones of the two-tone run and its window
TWO_TONE_IF    = (2e6, 3e6)
TWO_TONE_START = 200e-9
TWO_TONE_END   = 1200e-9

# the conversion_gain bench's tone options, as its post step gives them
TONE_OPTIONS = ["--start", "200e-9", "--length", "500e-9", "--f-rf", "1.452e9", "--f-lo", "1.45e9",
                "--f-if", "2e6", "--rf", "v(rfp)", "v(rfn)", "--out", "v(ifp)", "v(ifn)",
                "--source", "v(srcp)", "v(srcn)", "--sections"]
TRANSISTOR_SECTIONS = ["v(xdut.c1)", "v(xdut.c2)", "v(xdut.c3)", "v(xdut.c4)"]
MODEL_SECTIONS      = ["v(nmix#c1)", "v(nmix#c2)", "v(nmix#c3)", "v(nmix#c4)"]

# ngspice settings that signoff gives its own decks
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    """Raised when a simulation or a fit fails."""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Runner:
    def __init__(self, folder, header, netlist, temperature):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.temperature = temperature
        self.seconds = 0.0

    def deck(self, name, template, values, transistors=True, top=False):
        body = (MODEL / template).read_text() % values
        lines = [f"Pictrio model bench: {name}"]
        if transistors:
            lines += [f".include {self.header}", f".include {self.netlist}"]
            if top:
                lines.append(f".include {ROOT / 'spice' / 'pictrio.spice'}")
        else:
            lines.append(f".temp {self.temperature}")
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n" + body)
        return path

    def start(self, deck, folder=None):
        folder = Path(folder or self.folder)
        (folder / ".spiceinit").write_text(SPICE_INIT)
        log = open(folder / (Path(deck).stem + ".log"), "w")
        environment = dict(os.environ, ROOT=str(ROOT))
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        return process, log, clock.process_time(), folder / (Path(deck).stem + ".log")

    def wait(self, started):
        process, log, _, path = started
        status = process.wait()
        log.close()
        usage = os.times()
        self.seconds = usage.children_user + usage.children_system
        text = path.read_text(errors="replace")
        if status != 0:
            raise BenchError(f"ngspice exited with {status} on {path.name}")
        for line in text.splitlines():
            if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
                raise BenchError(f"{path.name}: {line.strip()}")
        return text

    def run(self, deck, folder=None):
        return self.wait(self.start(deck, folder))


def echoed(text, kind):
    """Values that a deck echoed as 'kind name = number'."""
    values = {}
    for match in re.finditer(rf"^{kind} (\w+) = (\S+)\s*$", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def require(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{where} gave no {', '.join(missing)}")


# ---------------------------------------------------------------------------
# Transistor transient
# ---------------------------------------------------------------------------

def transistor_deck(folder, header, netlist):
    """The conversion_gain deck on this run's header and cells."""
    text = (ROOT / "bench" / "conversion_gain.sp").read_text().splitlines()
    lines = ["Pictrio model bench: conversion gain on transistors", f".include {header}", f".include {netlist}"]
    for line in text[1:]:
        match = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)}{ROOT / match.group(2)}"
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)

    # search_devices.ctl reads the cells from the run folder
    shutil.copyfile(netlist, folder / "cells.spice")
    path = folder / "conversion_gain.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def tone_figures(path, sections):
    parser = argparse.ArgumentParser()
    add_tone_options(parser)
    return measure(path, parser.parse_args(TONE_OPTIONS + sections + ["--nodes", *sections]))


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def grid(low, high, points):
    return {"lo": f"{low:.6g}", "hi": f"{high:.6g}", "step": f"{(high - low) / (points - 1):.6g}"}


def sweep_values(vdd, bias, small, swing):
    node = grid(0.15, vdd - 0.02, 41)
    rf = grid(bias["vbn"] - 0.25, bias["vbn"] + 0.25, 41)
    lo = grid(bias["vbp"] - swing["lo_amp"] - 0.35, bias["vbp"] + swing["lo_amp"] + 0.1, 59)
    out = grid(max(0.1, bias["outp"] - 0.3), min(vdd - 0.1, bias["outp"] + 0.3), 25)
    pn = grid(bias["vgn"] - 0.45, bias["vgn"] + 0.45, 61)
    pp = grid(bias["vgp"] - 0.45, bias["vgp"] + 0.45, 61)
    follower = grid(bias["vfg"] - 0.3, bias["vfg"] + 0.3, 61)
    values = {"vdd": f"{vdd:.6g}", **{key: f"{value:.6g}" for key, value in bias.items()}}
    for prefix, axis in (("node", node), ("rf", rf), ("lo", lo), ("out", out), ("fl", follower)):
        values.update({f"{prefix}_{key}": value for key, value in axis.items()})
    values.update({"pn_lo": pn["lo"], "pn_hi": pn["hi"], "pp_lo": pp["lo"], "pp_hi": pp["hi"],
                   "pair_step": pn["step"]})
    return values


def fit_model(folder, bias, small, swing):
    """Every model parameter, and the misfit of each fitted part."""
    parameters, misfit = {}, {}

    def surface(prefix, name, sign=1):
        columns = fit.read_sweep(folder / name, ["gate", "drain", "current"])
        current = sign * columns["current"]
        fitted = fit.fit_surface(prefix, columns["gate"], columns["drain"], current)
        parameters.update(fitted)
        misfit[prefix] = fit.rms_error(fit.surface(fitted, prefix, columns["gate"], columns["drain"]), current)

    # section: the RF device sinks, the load sources, both into the node
    surface("rn", "sweep_rf.txt")
    surface("lp", "sweep_load.txt")

    # pairs: four devices of a kind on the tied IF nodes
    surface("pn", "sweep_pair_n.txt")
    columns_n = fit.read_sweep(folder / "sweep_pair_n.txt", ["gate", "drain", "current"])
    columns_p = fit.read_sweep(folder / "sweep_pair_p.txt", ["gate", "drain", "current"])
    diodes = fit.read_sweep(folder / "sweep_diodes.txt", ["drain", "current"])
    diode_at = lambda drain: np.interp(drain, diodes["drain"], diodes["current"])
    for prefix, columns, sign in (("pn", columns_n, 1), ("pp", columns_p, -1)):
        current = sign * (columns["current"] - diode_at(columns["drain"])) / 4
        fitted = fit.fit_surface(prefix, columns["gate"], columns["drain"], current)
        parameters.update(fitted)
        misfit[prefix] = fit.rms_error(fit.surface(fitted, prefix, columns["gate"], columns["drain"]), current)

    # diode loads, one IF node each
    fitted = fit.fit_curve("ld", diodes["drain"], diodes["current"] / 2)
    parameters.update(fitted)
    misfit["ld"] = fit.rms_error(fit.curve(fitted, "ld", diodes["drain"]), diodes["current"] / 2)

    resistor = fit.read_sweep(folder / "sweep_resistor.txt", ["drain", "current"])
    parameters["r_diff"] = fit.fit_resistor(resistor["drain"], resistor["current"])

    follower = fit.read_sweep(folder / "sweep_follower.txt", ["gate", "output"])
    fitted = fit.fit_curve("fl", follower["gate"], follower["output"], fit.FOLLOW_DEGREE)
    parameters.update(fitted)
    misfit["fl"] = fit.rms_error(fit.curve(fitted, "fl", follower["gate"]), follower["output"])

    # operating point and small-signal parts
    parameters.update({
        "rf_g": max(small["rf_g"], 0.0), "rf_c": max(small["rf_c"], 0.0),
        "lo_g": max(small["lo_g"], 0.0), "lo_c": max(small["lo_c"], 0.0),
        "vbn": bias["vbn"], "rf_gain": small["rf_gain"],
        "lo_amp": swing["lo_amp"], "lo_lim": swing["lo_lim"],
        "node_ref": bias["node_ref"], "vbp_hold": bias["vbp"], "outp_hold": bias["outp"],
        "cn": small["cn"],
        "vgn": bias["vgn"], "vgp": bias["vgp"], "pair_n": small["pair_n"], "pair_p": small["pair_p"],
        "c_out": small["c_out"], "if_gain": small["if_gain"], "vfg": bias["vfg"],
    })
    misfit["lo"] = swing["lo_fit_rms"]
    return parameters, misfit


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def model_values(vdd, lo=LO_AMPLITUDE):
    return {"vdd": f"{vdd:.6g}", "osdi": str(OSDI), "lo": f"{lo:.6g}"}


def model_tone(runner, parameters, values):
    """Two tone runs of the model; the second starts the follower memories
    at the running mean of OUTP and OUTN that the first one found."""
    folder = runner.folder
    names = ["v(nmix#vbp)", "v(nmix#outp)", "v(nmix#outn)"]
    outp_running = 0
    for _ in range(2):
        card = fit.model_card("pictrio_fit", parameters, outp_start=outp_running)
        deck = runner.deck("model_tone", "model_tone.sp", values, transistors=False)
        deck.write_text(deck.read_text().replace(".end\n", card + ".end\n"))
        runner.run(deck)
        running = read_transient(folder / "model_tone.txt", names, 200e-9, 500e-9)
        outp_running = mean(running["time"], (running["v(nmix#outp)"] + running["v(nmix#outn)"]) / 2, 200e-9, 500e-9)
    vbp_running = mean(running["time"], running["v(nmix#vbp)"], 200e-9, 500e-9)
    return tone_figures(folder / "model_tone.txt", MODEL_SECTIONS), card, vbp_running, outp_running


def run_model(runner, parameters, bias, vdd):
    """The model's tone, two-tone and frozen-noise runs, and their figures."""
    folder = runner.folder
    values = model_values(vdd)
    model, card, vbp_running, outp_running = model_tone(runner, parameters, values)

    levels = [f"alterparam atone = 0\nreset\ntran 20p {TWO_TONE_END:.6g} 0 20p\n"
              f"wrdata two_tone_idle.txt v(ifp) v(ifn)"]
    for index, dbm in enumerate(TWO_TONE_DBM):
        levels.append(f"alterparam atone = {side_amplitude(dbm):.9g}\nreset\n"
                      f"tran 20p {TWO_TONE_END:.6g} 0 20p\n"
                      f"wrdata two_tone_{index}.txt v(ifp) v(ifn)")
    deck = runner.deck("model_two_tone", "model_two_tone.sp",
                       {**values, "levels": "\n".join(levels)}, transistors=False)
    deck.write_text(deck.read_text().replace(".end\n", card + ".end\n"))
    runner.run(deck)
    files = [folder / f"two_tone_{index}.txt" for index in range(len(TWO_TONE_DBM))]
    linearity = stepped_runs(files, TWO_TONE_DBM, "v(ifp)", "v(ifn)", *TWO_TONE_IF,
                             TWO_TONE_START, TWO_TONE_END - TWO_TONE_START, folder / "two_tone_idle.txt")

    frozen = fit.model_card("pictrio_frozen", parameters, frozen=1, vbp_hold=vbp_running, outp_hold=outp_running)
    deck = runner.deck("model_noise", "model_noise.sp", values, transistors=False)
    deck.write_text(deck.read_text().replace(".end\n", frozen + ".end\n"))
    text = runner.run(deck)
    onoise = [float(value) for value in re.findall(r"^frozen \d+ onoise = (\S+)\s*$", text, re.MULTILINE)]
    if len(onoise) != 16 or not all(value > 0 for value in onoise):
        raise BenchError(f"model_noise.sp gave {len(onoise)} positive instants of 16")
    source_gain = 10 ** (model["gain_source_db"] / 20)
    nf = 10 * math.log10(noise_factor(float(np.mean(onoise)), source_gain))

    return {"model": model, "linearity": linearity, "nf": nf,
            "vbp_running": vbp_running, "outp_running": outp_running}


def lo_sweep(runner, parameters, vdd):
    """Model gain at each LO power, with the LO swing fitted at that power."""
    levels = []
    for index, dbm in enumerate(LO_SWEEP_DBM):
        levels.append(f"alterparam alo = {side_amplitude(dbm):.9g}\nreset\n"
                      f"tran 5p 25n 0 5p\n"
                      f"wrdata lo_swing_{index}.txt v(lop) v(xdut.xcore.gla)")
    runner.run(runner.deck("lo_swing", "lo_swing.sp", {"vdd": f"{vdd:.6g}", "levels": "\n".join(levels)}, top=True))

    figures = {}
    for index, dbm in enumerate(LO_SWEEP_DBM):
        lo = read_transient(runner.folder / f"lo_swing_{index}.txt", ["v(lop)", "v(xdut.xcore.gla)"], 11.2e-9, 20 / 1.45e9)
        swing = fit.fit_lo_swing(lo["time"], lo["v(lop)"], lo["v(xdut.xcore.gla)"], 1.45e9, 11.2e-9, 20 / 1.45e9)
        stepped = {**parameters, "lo_amp": swing["lo_amp"], "lo_lim": swing["lo_lim"]}
        model, *_ = model_tone(runner, stepped, model_values(vdd, side_amplitude(dbm)))
        name = f"m{-dbm}" if dbm < 0 else f"p{dbm}" if dbm > 0 else "0"
        figures[f"gain_lo_{name}_db"] = model["gain_db"]
        figures[f"lo_amp_{name}_v"] = swing["lo_amp"]
    return figures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Pictrio model fit and model runs at one corner.")
    parser.add_argument("--sweeps", action="store_true",
                        help="model gain against LO power in place of the transistor transient")
    options = parser.parse_args(arguments)
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        print(f"model_bench: SIGNOFF_{', SIGNOFF_'.join(missing)} not set", file=sys.stderr)
        return 1
    if not OSDI.is_file():
        print(f"model_bench: {OSDI} is missing; run make first", file=sys.stderr)
        return 1
    folder = Path(environment["DIR"])
    vdd = float(environment["VDD"])
    runner = Runner(folder, environment["HEADER"], environment["NETLIST"], environment["TEMP"])
    figures = {}
    transistor = None

    try:
        # transistor transient first, alongside the rest
        if not options.sweeps:
            transistor = runner.start(transistor_deck(folder / "transistor", runner.header, runner.netlist),
                                      folder / "transistor")

        # blocks at the operating point: bias, small-signal parts, LO swing
        text = runner.run(runner.deck("blocks", "blocks.sp", {}, top=True))
        bias, small = echoed(text, "bias"), echoed(text, "small")
        require(bias, ["vbn", "vbp", "vgn", "vgp", "vfg", "node_ref", "outp", "vbf", "vbg", "vgn_pin", "vgp_pin"], "blocks.sp")
        require(small, ["rf_g", "rf_c", "rf_gain", "lo_g", "lo_c", "cn", "pair_n", "pair_p", "c_out", "if_gain"], "blocks.sp")
        lo = read_transient(folder / "lo_swing.txt", ["v(lop)", "v(xdut.xcore.gla)"], 11.2e-9, 20 / 1.45e9)
        swing = fit.fit_lo_swing(lo["time"], lo["v(lop)"], lo["v(xdut.xcore.gla)"], 1.45e9, 11.2e-9, 20 / 1.45e9)

        # block sweeps
        values = sweep_values(vdd, bias, small, swing)
        values["node"] = f"{bias['node_ref']:.6g}"
        for template in ("sweep_core.sp", "sweep_pair.sp", "sweep_follower.sp"):
            runner.run(runner.deck(Path(template).stem, template, values))
        parameters, misfit = fit_model(folder, bias, small, swing)
        (folder / "pictrio_fit.model").write_text(fit.model_card("pictrio_fit", parameters))

        results = run_model(runner, parameters, bias, vdd)

        # LO sweep, or the transistor gain of the conversion_gain transient
        if options.sweeps:
            figures.update(lo_sweep(runner, parameters, vdd))
        else:
            runner.wait(transistor)
            reference = tone_figures(folder / "transistor" / "tone.txt", TRANSISTOR_SECTIONS)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        if transistor is not None and transistor[0].poll() is None:
            transistor[0].kill()
            transistor[0].wait()

    model, linearity = results["model"], results["linearity"]
    for prefix, value in misfit.items():
        figures[f"fit_{prefix}_pct"] = 100 * value
    figures.update({
        "lo_amp_v": swing["lo_amp"], "lo_lim_v": swing["lo_lim"], "cn_ff": 1e15 * small["cn"],
        "vbp_running_v": results["vbp_running"],
        "model_gain_db": model["gain_db"], "model_core_db": model["core_gain_db"],
        "model_node_min_v": model["node_min_v"],
    })
    if not options.sweeps:
        figures.update({
            "transistor_gain_db": reference["gain_db"], "transistor_core_db": reference["core_gain_db"],
            "transistor_node_min_v": reference["node_min_v"],
            "gain_error_db": model["gain_db"] - reference["gain_db"],
        })
    figures.update({
        "iip3_dbm": linearity["iip3_dbm"], "iip3_spread_db": linearity["iip3_spread_db"],
        "im3_slope": linearity["im3_slope"], "fundamental_slope": linearity["fundamental_slope"],
        "nf_ssb_db": results["nf"], "cpu_s": runner.seconds,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

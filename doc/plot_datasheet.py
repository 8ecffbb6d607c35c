#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py   Gain, noise and IM3 plots for the datasheet
# ---------------------------------------------------------------------------
"""Draws the datasheet's corner plots from the values of one sign-off run.

    python3 doc/plot_datasheet.py build/signoff/pictrio/spec/values.csv \
        [--two-tone build/signoff/pictrio/spec/model/tt]

gain_supply.png and noise_corner.png come from values.csv. With --two-tone,
im3.png comes from the model bench's two-tone files of one corner.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE    = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SUPPLY  = {"tt": 1.35, "ss_cold": 1.26, "ss_hot": 1.26, "ff_hot": 1.44}


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

PLOTTED = {"gain", "noise_figure"}


def read_values(path):
    """{(row, corner, vdd or None): value} of the plotted rows from a values.csv of signoff."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in PLOTTED:
                continue
            match = re.fullmatch(r"(\w+)(?: vdd=([\d.]+))?", record["where"].strip())
            if not match:
                raise SystemExit(f"{path}: unread place {record['where']!r}")
            vdd = float(match.group(2)) if match.group(2) else None
            values[(record["row"], match.group(1), vdd)] = float(record["value"])
    return values


def need(values, key):
    if key not in values:
        raise SystemExit(f"values.csv has no {key}")
    return values[key]


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def gain_supply(values, out):
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    for corner in CORNERS:
        points = [(1.26, need(values, ("gain", corner, 1.26))), (1.44, need(values, ("gain", corner, 1.44)))]
        if SUPPLY[corner] not in (1.26, 1.44) and ("gain_typical", corner, None) in values:
            points.append((SUPPLY[corner], values[("gain_typical", corner, None)]))
        points.sort()
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(10, color="k", lw=0.8, ls="--")
    axes.text(1.265, 10.3, "limit 10 dB", fontsize=8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against supply", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def noise_corner(values, out):
    figure, axes = plt.subplots(figsize=(5.6, 3.2), dpi=90)
    figures = [need(values, ("noise_figure", corner, None)) for corner in CORNERS]
    axes.bar(CORNERS, figures, color="tab:blue")
    axes.axhline(15, color="k", lw=0.8, ls="--")
    axes.text(-0.3, 14.2, "limit 15 dB", fontsize=8, va="top", color="white")
    for index, value in enumerate(figures):
        axes.text(index, value + 0.2, f"{value:.2f}", ha="center", fontsize=8)
    axes.set_ylim(0, max(figures) + 2)
    axes.set_ylabel("SSB noise figure estimate (dB)")
    axes.set_title("Noise figure estimate by corner, 16 frozen LO phases", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def im3(folder, out):
    """Fundamental and IM3 output against input power from the model's two-tone runs."""
    sys.path.insert(0, str(HERE.parent))
    from measure.intercept import products
    from measure.tone import read_transient
    from model.model_bench import TWO_TONE_DBM, TWO_TONE_END, TWO_TONE_IF, TWO_TONE_START

    # idle run taken off first, as in the model bench
    names = ["v(ifp)", "v(ifn)"]
    length = TWO_TONE_END - TWO_TONE_START
    idle = read_transient(Path(folder) / "two_tone_idle.txt", names, TWO_TONE_START, length)
    reference = (idle["time"], idle["v(ifp)"] - idle["v(ifn)"])

    fundamentals, intermods = [], []
    for index in range(len(TWO_TONE_DBM)):
        columns = read_transient(Path(folder) / f"two_tone_{index}.txt", names, TWO_TONE_START, length)
        tones, intermod = products(columns["time"], columns["v(ifp)"] - columns["v(ifn)"], *TWO_TONE_IF,
                                   TWO_TONE_START, length, reference)
        fundamentals.append(np.mean(tones))
        intermods.append(np.mean(intermod))
    level = np.array(TWO_TONE_DBM)
    fundamental_db = 20 * np.log10(fundamentals)
    intermod_db = 20 * np.log10(intermods)

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    axes.plot(level, fundamental_db, "o-", label="fundamental")
    axes.plot(level, intermod_db, "s-", label="IM3")
    span = np.linspace(level[0], level[-1] + 47, 50)
    axes.plot(span, fundamental_db[0] + (span - level[0]), "C0:", lw=0.8)
    axes.plot(span, intermod_db[0] + 3 * (span - level[0]), "C1:", lw=0.8)
    axes.set_xlabel("input power per tone (dBm)")
    axes.set_ylabel("IF amplitude (dBV)")
    axes.set_title("Two-tone test on the fitted model", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="values.csv of a signoff run of signoff/pictrio.toml")
    parser.add_argument("--two-tone", help="model bench folder with two_tone_N.txt")
    options = parser.parse_args()
    values = read_values(options.values)
    gain_supply(values, HERE / "gain_supply.png")
    noise_corner(values, HERE / "noise_corner.png")
    if options.two_tone:
        im3(options.two_tone, HERE / "im3.png")


if __name__ == "__main__":
    main()

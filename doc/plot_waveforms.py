#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_waveforms.py   IF output and section node plot for the datasheet
# ---------------------------------------------------------------------------
"""Draws doc/if_waveform.png from the tone file of a conversion_gain run.

    python3 doc/plot_waveforms.py build/signoff/pictrio/spec/conversion_gain/tt/tone.txt
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.tone import read_transient

START, LENGTH = 200e-9, 500e-9
LO_PERIOD = 1 / 1.45e9


def main(path, out=Path(__file__).resolve().parent / "if_waveform.png"):
    names = ["v(ifp)", "v(ifn)", "v(xdut.c1)", "v(xdut.c2)"]
    columns = read_transient(path, names, START, LENGTH)
    time = columns["time"]
    window = (time >= START) & (time <= START + LENGTH)
    zoom = (time >= START) & (time <= START + 4 * LO_PERIOD)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=90)

    # IF output over the coherent window
    upper.plot((time[window] - START) * 1e9, 1e3 * (columns["v(ifp)"] - columns["v(ifn)"])[window], lw=1)
    upper.set_xlabel("time in window (ns)")
    upper.set_ylabel("IFP - IFN (mV)")
    upper.set_title("IF output, RF -30 dBm at 1452 MHz, LO 0 dBm at 1450 MHz", fontsize=9)
    upper.grid(alpha=0.3)

    # section nodes over four LO periods
    lower.plot((time[zoom] - START) * 1e9, columns["v(xdut.c1)"][zoom], lw=1, label="C1 (LOA)")
    lower.plot((time[zoom] - START) * 1e9, columns["v(xdut.c2)"][zoom], lw=1, label="C2 (LOB)")
    lower.set_xlabel("time in window (ns)")
    lower.set_ylabel("section node (V)")
    lower.legend(fontsize=8, loc="upper right")
    lower.grid(alpha=0.3)

    figure.text(0.01, 0.005, "schematic, tt 1.35 V 27 C: conversion_gain bench of signoff run signoff/pictrio.toml",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1])

# ---------------------------------------------------------------------------
# noise_figure.py   SSB noise figure estimate from frozen LO instants
# ---------------------------------------------------------------------------
"""Single-sideband noise figure, an estimate.

ngspice has no periodic noise analysis. The circuit's own output noise is
taken from .noise at the IF with the LO frozen at evenly spaced instants of
one LO period, with the source resistors noiseless, and averaged. For white
noise, and with the pumped part of the circuit fast against the LO, that
average equals the output noise summed over all LO sidebands. It reads high
where a node pole cuts the RF band, and it leaves out flicker noise and the
source noise that LO harmonics fold in.

The source noise enters with the transient's source-referred gain G twice,
once from the signal band and once from the image band:

    F = 2 + mean(onoise) / (G^2 4 k T0 Rs),   T0 = 290 K, Rs = 100 ohm
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.conversion_gain import add_tone_options, measure
from measure.tone import MeasureError, read_columns

T0         = 290.0
RESISTANCE = 100.0
INSTANTS   = 16


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def noise_factor(onoise, gain, resistance=RESISTANCE, temperature=T0):
    """SSB noise factor from the mean circuit output noise (V^2/Hz) and the source-referred gain."""
    if not (math.isfinite(onoise) and onoise >= 0):
        raise MeasureError(f"output noise {onoise} V^2/Hz is not a non-negative number")
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"gain {gain} is not positive")
    return 2 + onoise / (gain ** 2 * 4 * BOLTZMANN * temperature * resistance)


def read_noise(path, instants=INSTANTS):
    """onoise of every frozen instant, checked for count and sign."""
    columns = read_columns(path, ["instant", "onoise"])
    onoise = columns["onoise"]
    if onoise.size != instants:
        raise MeasureError(f"{path}: {onoise.size} instants, expected {instants}")
    if np.any(np.diff(columns["instant"]) <= 0):
        raise MeasureError(f"{path}: the instant column does not rise, so a row is repeated or out of order")

    # ngspice's onoise_spectrum is in V/sqrt(Hz), so the deck must square it
    # before writing. A zero here means a dead output or a missing square.
    bad = np.flatnonzero(~(onoise > 0))
    if bad.size:
        raise MeasureError(f"{path}: onoise {onoise[bad[0]]:.6g} at instant {columns['instant'][bad[0]]:g} is not positive")
    return onoise


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="SSB noise figure estimate from frozen LO .noise runs.")
    parser.add_argument("file", help="noise file with columns instant and onoise (V^2/Hz)")
    parser.add_argument("--tone", required=True, help="the bench's tone file, for the gain")
    parser.add_argument("--instants", type=int, default=INSTANTS, help="expected number of frozen instants")
    add_tone_options(parser)
    options = parser.parse_args(arguments)
    try:
        onoise = read_noise(options.file, options.instants)
        gain = 10 ** (measure(options.tone, options)["gain_source_db"] / 20)
        factor = noise_factor(float(np.mean(onoise)), gain)
    except MeasureError as error:
        print(f"noise_figure: {error}", file=sys.stderr)
        return 1
    print(f"nf_ssb_db = {10 * math.log10(factor):.6g}")
    print(f"instants = {onoise.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

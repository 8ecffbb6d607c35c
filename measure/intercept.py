# ---------------------------------------------------------------------------
# intercept.py   Third-order intercept from stepped two-tone runs
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tone import MeasureError, amplitude, read_transient

# source resistance of each side of the differential RF source
SIDE_RESISTANCE = 50.0

# Slopes are fitted over at least this span of input level
MIN_SPAN_DB = 10.0


def tone_dbm(side_amplitude, side_resistance=SIDE_RESISTANCE):
    """Available power of one tone, in dBm, from the peak EMF of each side.

    Each side drives +a and -a through its resistor, so the differential
    source is 2a behind twice the resistance.
    """
    if not (math.isfinite(side_amplitude) and side_amplitude > 0):
        raise MeasureError(f"tone amplitude {side_amplitude} V is not positive")
    power = (2 * side_amplitude) ** 2 / (8 * 2 * side_resistance)
    return 10 * math.log10(power / 1e-3)


def side_amplitude(dbm, side_resistance=SIDE_RESISTANCE):
    """Peak EMF of each side for a tone of the given available power."""
    return math.sqrt(1e-3 * 10 ** (dbm / 10) * 8 * 2 * side_resistance) / 2


def products(time, values, f_first, f_second, start, length, reference=None):
    """Amplitudes of both fundamentals and both third-order products.

    The IF tones are at f_first and f_second, and the products at
    2 f_first - f_second and 2 f_second - f_first, which must both be positive.
    reference, a (time, values) pair of the same run with the RF idle, has
    its complex amplitudes taken off first, which removes the drift of the
    output over the window from the low bins.
    """
    low, high = sorted((f_first, f_second))
    if high == low:
        raise MeasureError("the two tones are at one frequency")
    lower_product, upper_product = 2 * low - high, 2 * high - low
    if lower_product <= 0:
        raise MeasureError(f"the lower third-order product falls at {lower_product:.6g} Hz, not above zero")

    def tone(frequency):
        value = amplitude(time, values, frequency, start, length)
        if reference is not None:
            value = value - amplitude(*reference, frequency, start, length)
        return abs(value)

    fundamentals = [tone(f) for f in (low, high)]
    intermods = [tone(f) for f in (lower_product, upper_product)]
    return fundamentals, intermods


def intercept(levels_dbm, fundamentals, intermods):
    """Input intercept and slopes over the levels.

    fundamentals and intermods hold, for each level, the two output tone
    amplitudes and the two product amplitudes. Each level takes the smaller
    fundamental against the larger product. The intercept is the mean of
    the levels' intercepts, which is where the lines of slope 1 and 3
    through the points meet.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=float)
    intermods = np.asarray(intermods, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise MeasureError("at least two input levels are needed")
    if fundamentals.shape != (levels.size, 2) or intermods.shape != (levels.size, 2):
        raise MeasureError("every level needs two fundamentals and two products")
    if np.ptp(levels) < MIN_SPAN_DB:
        raise MeasureError(f"the levels span {np.ptp(levels):.3g} dB, less than {MIN_SPAN_DB:g} dB")
    if not (np.all(fundamentals > 0) and np.all(intermods > 0)):
        raise MeasureError("a tone or product has zero amplitude")

    fundamental_db = 20 * np.log10(fundamentals.min(axis=1))
    intermod_db = 20 * np.log10(intermods.max(axis=1))
    per_level = levels + (fundamental_db - intermod_db) / 2
    return {
        "iip3_dbm": float(np.mean(per_level)),
        "iip3_spread_db": float(np.ptp(per_level)),
        "fundamental_slope": float(np.polyfit(levels, fundamental_db, 1)[0]),
        "im3_slope": float(np.polyfit(levels, intermod_db, 1)[0]),
    }


def stepped_runs(paths, levels_dbm, positive, negative, f_first, f_second, start, length, idle=None):
    """Intercept of stepped two-tone files, one a level, differential output.

    idle is the file of the same run with the RF idle, or None.
    """
    if len(paths) != len(levels_dbm):
        raise MeasureError(f"{len(paths)} files for {len(levels_dbm)} levels")
    reference = None
    if idle is not None:
        columns = read_transient(idle, [positive, negative], start, length)
        reference = (columns["time"], columns[positive] - columns[negative])
    fundamentals, intermods = [], []
    for path in paths:
        columns = read_transient(path, [positive, negative], start, length)
        tones, third = products(columns["time"], columns[positive] - columns[negative],
                                f_first, f_second, start, length, reference)
        fundamentals.append(tones)
        intermods.append(third)
    return intercept(levels_dbm, fundamentals, intermods)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Input intercept of stepped two-tone transients written by ngspice wrdata.")
    parser.add_argument("files", nargs="+", help="wrdata files, one a level, in the order of --levels")
    parser.add_argument("--levels", nargs="+", type=float, required=True, help="available power a tone, dBm")
    parser.add_argument("--tones", nargs=2, type=float, default=[2e6, 3e6], help="IF tones, Hz")
    parser.add_argument("--out", nargs=2, default=["v(ifp)", "v(ifn)"], help="output columns")
    parser.add_argument("--idle", help="wrdata file of the same run with the RF idle")
    parser.add_argument("--start", type=float, default=200e-9)
    parser.add_argument("--length", type=float, default=1e-6)
    options = parser.parse_args(arguments)
    try:
        figures = stepped_runs(options.files, options.levels, *options.out, *options.tones,
                               options.start, options.length, options.idle)
    except MeasureError as error:
        print(f"intercept: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# conversion_gain.py   Conversion gain, headroom, ripple and power
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tone import MeasureError, amplitude, mean, minimum, read_transient

# A window that is a whole number of cycles to this fraction of a cycle
COHERENCE_TOLERANCE = 1e-3


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def differential_gain(time, out_p, out_n, in_p, in_n, f_out, f_in, start, length):
    """|A(out_p - out_n) at f_out| / |A(in_p - in_n) at f_in|, as a ratio."""
    output = abs(amplitude(time, np.subtract(out_p, out_n), f_out, start, length))
    source = abs(amplitude(time, np.subtract(in_p, in_n), f_in, start, length))
    if source == 0:
        raise MeasureError("the input tone has zero amplitude")
    return output / source


def core_gain(time, sections, in_p, in_n, f_out, f_in, start, length):
    """IF at the section nodes over the differential RF at the pins, as a ratio.

    Sections 1 and 2 feed OUTP and sections 3 and 4 feed OUTN, so the IF
    at the section nodes is ((C1 + C2) - (C3 + C4)) / 2.
    """
    if len(sections) != 4:
        raise MeasureError(f"{len(sections)} section node columns given for 4")
    first, second, third, fourth = (np.asarray(values, dtype=float) for values in sections)
    output = abs(amplitude(time, ((first + second) - (third + fourth)) / 2, f_out, start, length))
    source = abs(amplitude(time, np.subtract(in_p, in_n), f_in, start, length))
    if source == 0:
        raise MeasureError("the input tone has zero amplitude")
    if output == 0:
        raise MeasureError("the section nodes carry no IF")
    return output / source


def lowest(time, columns, start, length):
    """Lowest value of any column inside the window."""
    if not columns:
        raise MeasureError("no column to take a minimum over")
    return min(minimum(time, values, start, length) for values in columns)


def largest_ripple(time, columns, frequency, start, length):
    """Largest tone amplitude at the frequency over the columns."""
    if not columns:
        raise MeasureError("no column to take a ripple over")
    return max(abs(amplitude(time, values, frequency, start, length)) for values in columns)


def supply_power(time, current, vdd, start, length):
    """Power drawn from a supply source, from its current as ngspice signs it."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply voltage {vdd} V is not positive")

    # ngspice gives a source that delivers power a negative current
    power = -vdd * mean(time, current, start, length)
    if not power > 0:
        raise MeasureError(f"the supply source takes in {-power:.6g} W instead of delivering it; "
                           "check the current's sign and source name")
    return power


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def add_tone_options(parser):
    """Options that place the window and name the pin columns."""
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--length", type=float, required=True, help="window length (s)")
    parser.add_argument("--f-rf", type=float, required=True, help="RF frequency (Hz)")
    parser.add_argument("--f-lo", type=float, required=True, help="LO frequency (Hz)")
    parser.add_argument("--f-if", type=float, required=True, help="IF frequency (Hz)")
    parser.add_argument("--rf", nargs=2, required=True, metavar=("P", "N"), help="RF pin columns")
    parser.add_argument("--out", nargs=2, required=True, metavar=("P", "N"), help="IF pin columns")
    parser.add_argument("--source", nargs=2, required=True, metavar=("P", "N"),
                        help="source columns, behind the source resistors")
    parser.add_argument("--sections", nargs=4, metavar=("C1", "C2", "C3", "C4"),
                        help="section node columns for core_gain_db and back_end_db")
    parser.add_argument("--nodes", nargs="+", default=[], help="columns for node_min_v")
    parser.add_argument("--gates", nargs="+", default=[], help="columns for ripple_mv")
    parser.add_argument("--supply", help="supply source current column for power_mw")
    parser.add_argument("--vdd", type=float, help="supply voltage (V), needed with --supply")


def check_options(options):
    """Reject frequencies that do not fit the window or do not mix to the IF."""
    for name in ("f_rf", "f_lo", "f_if"):
        frequency = getattr(options, name)
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"--{name.replace('_', '-')} {frequency} Hz is not positive")
        cycles = frequency * options.length
        if round(cycles) < 1 or abs(cycles - round(cycles)) > COHERENCE_TOLERANCE:
            raise MeasureError(f"the {options.length:.6g} s window holds {cycles:.6g} cycles of "
                               f"--{name.replace('_', '-')}, not a whole number")
    if not math.isclose(abs(options.f_rf - options.f_lo), options.f_if, rel_tol=1e-6):
        raise MeasureError(f"RF {options.f_rf:.9g} Hz and LO {options.f_lo:.9g} Hz do not mix to IF {options.f_if:.9g} Hz")
    if options.supply is not None and options.vdd is None:
        raise MeasureError("--supply needs --vdd")


def measure(path, options):
    """Figures of one tone file, in their printed units and order."""
    check_options(options)
    names = [*options.rf, *options.out, *options.source, *(options.sections or []), *options.nodes, *options.gates]
    if options.supply is not None:
        names.append(options.supply)
    columns = read_transient(path, names, options.start, options.length)
    time = columns["time"]
    window = (options.start, options.length)
    pins = [columns[name] for name in options.out]

    figures = {}
    gain = differential_gain(time, *pins, *(columns[name] for name in options.rf), options.f_if, options.f_rf, *window)
    figures["gain_db"] = 20 * math.log10(gain)
    if options.sections:
        sections = [columns[name] for name in options.sections]
        core = core_gain(time, sections, *(columns[name] for name in options.rf), options.f_if, options.f_rf, *window)
        figures["core_gain_db"] = 20 * math.log10(core)
        figures["back_end_db"] = figures["gain_db"] - figures["core_gain_db"]
    gain = differential_gain(time, *pins, *(columns[name] for name in options.source), options.f_if, options.f_rf, *window)
    figures["gain_source_db"] = 20 * math.log10(gain)

    if options.nodes:
        figures["node_min_v"] = lowest(time, [columns[name] for name in options.nodes], *window)
    if options.gates:
        ripple = largest_ripple(time, [columns[name] for name in options.gates], options.f_lo, *window)
        figures["ripple_mv"] = 1e3 * ripple
    if options.supply is not None:
        figures["power_mw"] = 1e3 * supply_power(time, columns[options.supply], options.vdd, *window)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Conversion gain of a tone transient written by ngspice wrdata.")
    parser.add_argument("file", help="wrdata file (wr_singlescale, wr_vecnames)")
    add_tone_options(parser)
    options = parser.parse_args(arguments)
    try:
        figures = measure(options.file, options)
    except MeasureError as error:
        print(f"conversion_gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# tone.py   Transient reader and coherent single-bin tone amplitude
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

# A window end may miss the data by this fraction of its length, because
# tstop and start + length can differ in the last printed digit.
END_SLACK = 1e-6

# Coarser sampling than this leaves the trapezoid sum and the node minimum
# in doubt, so a bench without a maximum step fails instead.
SAMPLES_PER_PERIOD = 10


class MeasureError(Exception):
    """Raised for any input that cannot give a trustworthy figure."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path, names=None):
    """Columns of a file with a line of names and rows of numbers.

    Returns {name: array} for every column, or for the asked names only,
    keyed as asked. Names match without regard to case, as in ngspice.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header_line, header = lines[0]
    header = [name.lower() for name in header]
    if all(map(_is_number, header)):
        raise MeasureError(f"{path}: line {header_line} holds numbers, not column names")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: a column name appears twice in line {header_line}")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: column names but no data")

    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values for {len(header)} columns")

    # Convert in one go, and search line by line only to name a bad line
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        number = next(number for number, fields in rows if not all(map(_is_number, fields)))
        raise MeasureError(f"{path}: line {number} holds something that is not a number") from None
    finite = np.all(np.isfinite(table), axis=1)
    if not np.all(finite):
        number = rows[int(np.argmin(finite))][0]
        raise MeasureError(f"{path}: line {number} holds a value that is not a finite number")

    columns = {name: table[:, index] for index, name in enumerate(header)}
    if names is None:
        return columns
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (the file has {' '.join(header)})")
    return {name: columns[name.lower()] for name in names}


def read_transient(path, names, start, length):
    """Time and the named columns of an ngspice wrdata file (wr_singlescale, wr_vecnames).

    The time column must rise throughout and cover [start, start + length].
    """
    columns = read_columns(path, ["time", *names])
    try:
        _check_time(columns["time"])
        _bounds(columns["time"], start, length)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return columns


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def _check_time(time):
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        # ngspice prints 9 digits by default, so steps near a breakpoint can
        # print as equal times. Setting numdgt=12 in the deck avoids this.
        raise MeasureError(f"time does not rise at sample {index} ({time[index - 1]:.12g} s, then {time[index]:.12g} s)")


def _bounds(time, start, length):
    if not (np.isfinite(start) and np.isfinite(length) and length > 0):
        raise MeasureError(f"window start {start} s and length {length} s are not a valid window")
    end = start + length
    slack = END_SLACK * length
    if time[0] > start + slack or time[-1] < end - slack:
        raise MeasureError(f"data from {time[0]:.6g} s to {time[-1]:.6g} s does not cover "
                           f"the window from {start:.6g} s to {end:.6g} s")
    return max(start, time[0]), min(end, time[-1])


def window(time, values, start, length):
    """Samples in [start, start + length], with values at both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"time ({time.shape}) and values ({values.shape}) must be matching rows of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("time or values hold a number that is not finite")
    _check_time(time)
    first, last = _bounds(time, start, length)

    inside = (time > first) & (time < last)
    ends = np.interp([first, last], time, values)
    return (np.concatenate(([first], time[inside], [last])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Written out because scipy.integrate alone takes longer to import than a
# whole measurement takes to run
def trapezoid(values, time):
    return np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2


def amplitude(time, values, frequency, start, length):
    """Complex peak amplitude of one tone, by a single-bin DFT on uneven samples.

    values * exp(-2j pi f t) is integrated by the trapezoid rule over the
    window, times 2 / length, so a cosine of amplitude A and phase p (in
    absolute time) gives A exp(jp). Other tones leak in unless the window
    holds whole cycles of each.
    """
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"tone frequency {frequency} Hz is not positive")
    time, values = window(time, values, start, length)
    step = np.max(np.diff(time))
    if step > 1 / (SAMPLES_PER_PERIOD * frequency):
        raise MeasureError(f"a time step of {step:.3g} s is too coarse for a tone at {frequency:.6g} Hz "
                           f"(at most {1 / (SAMPLES_PER_PERIOD * frequency):.3g} s)")
    product = values * np.exp(-2j * np.pi * frequency * time)
    return 2 * trapezoid(product, time) / (time[-1] - time[0])


def mean(time, values, start, length):
    """Time average over the window, by the trapezoid rule."""
    time, values = window(time, values, start, length)
    return trapezoid(values, time) / (time[-1] - time[0])


def minimum(time, values, start, length):
    """Lowest value inside the window, interpolated ends included."""
    return float(np.min(window(time, values, start, length)[1]))

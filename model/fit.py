# ---------------------------------------------------------------------------
# fit.py   Pictrio model fit from block sweeps
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tone import MeasureError, amplitude, read_columns

# degrees of the device surfaces (gate, drain) and of the curves
GATE_DEGREE   = 5
DRAIN_DEGREE  = 3
CURVE_DEGREE  = 6
FOLLOW_DEGREE = 3

# a sweep needs this many distinct values on each axis
MIN_POINTS = 8


class FitError(MeasureError):
    """Raised for a sweep that cannot give a trustworthy fit."""


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------

def read_sweep(path, names):
    """Columns of a wrdata sweep file, with every asked column present."""
    columns = read_columns(path, names)
    rows = len(next(iter(columns.values())))
    if rows < MIN_POINTS:
        raise FitError(f"{path}: {rows} rows, at least {MIN_POINTS} needed")
    return columns


def _axis(values, name):
    distinct = np.unique(np.round(values, 9))
    if distinct.size < MIN_POINTS:
        raise FitError(f"the {name} axis holds {distinct.size} distinct values, at least {MIN_POINTS} needed")
    low, high = float(distinct[0]), float(distinct[-1])
    return (low + high) / 2, (high - low) / 2


# ---------------------------------------------------------------------------
# Device surfaces
# ---------------------------------------------------------------------------

def _surface_basis(u, w):
    return np.column_stack([u ** i * w ** j for i in range(GATE_DEGREE + 1) for j in range(DRAIN_DEGREE + 1)])


def surface_names(prefix):
    return [f"{prefix}_{i}{j}" for i in range(GATE_DEGREE + 1) for j in range(DRAIN_DEGREE + 1)]


def fit_surface(prefix, gate, drain, current):
    """Least-squares surface i(gate, drain) over the swept window.

    Returns the parameters of the model's surface function: the window
    centre and half width on each axis and the coefficients.
    """
    gate, drain, current = (np.asarray(values, dtype=float) for values in (gate, drain, current))
    gate_centre, gate_half = _axis(gate, f"{prefix} gate")
    drain_centre, drain_half = _axis(drain, f"{prefix} drain")
    basis = _surface_basis((gate - gate_centre) / gate_half, (drain - drain_centre) / drain_half)
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    parameters = {f"{prefix}_gc": gate_centre, f"{prefix}_gh": gate_half,
                  f"{prefix}_dc": drain_centre, f"{prefix}_dh": drain_half}
    parameters.update(zip(surface_names(prefix), coefficients))
    return parameters


def surface(parameters, prefix, gate, drain):
    """The model's surface function, with its tangent-plane continuation."""
    p = parameters
    u = (np.asarray(gate, dtype=float) - p[f"{prefix}_gc"]) / p[f"{prefix}_gh"]
    w = (np.asarray(drain, dtype=float) - p[f"{prefix}_dc"]) / p[f"{prefix}_dh"]
    uc, wc = np.clip(u, -1, 1), np.clip(w, -1, 1)
    value = slope_u = slope_w = 0
    for i in range(GATE_DEGREE + 1):
        for j in range(DRAIN_DEGREE + 1):
            c = p[f"{prefix}_{i}{j}"]
            value = value + c * uc ** i * wc ** j
            if i:
                slope_u = slope_u + c * i * uc ** (i - 1) * wc ** j
            if j:
                slope_w = slope_w + c * j * uc ** i * wc ** (j - 1)
    return value + slope_u * (u - uc) + slope_w * (w - wc)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def fit_curve(prefix, x, y, degree=CURVE_DEGREE):
    """Least-squares polynomial y(x) over the swept window, as prefix_c, _h, _0.. ."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    centre, half = _axis(x, prefix)
    coefficients = np.polynomial.polynomial.polyfit((x - centre) / half, y, degree)
    parameters = {f"{prefix}_c": centre, f"{prefix}_h": half}
    parameters.update({f"{prefix}_{k}": value for k, value in enumerate(coefficients)})
    return parameters


def curve(parameters, prefix, x):
    """The model's curve function, straight beyond the window."""
    u = (np.asarray(x, dtype=float) - parameters[f"{prefix}_c"]) / parameters[f"{prefix}_h"]
    uc = np.clip(u, -1, 1)
    degree = max(int(key.rsplit("_", 1)[1]) for key in parameters
                 if key.startswith(prefix + "_") and key.rsplit("_", 1)[1].isdigit())
    coefficients = [parameters[f"{prefix}_{k}"] for k in range(degree + 1)]
    value = np.polynomial.polynomial.polyval(uc, coefficients)
    slope = np.polynomial.polynomial.polyval(uc, np.polynomial.polynomial.polyder(coefficients))
    return value + slope * (u - uc)


def fit_resistor(voltage, current):
    """Resistance from the straight-line slope of the held node's current."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    _axis(voltage, "resistor")
    slope = np.polyfit(voltage, current, 1)[0]
    if not slope > 0:
        raise FitError(f"the resistor sweep has a slope of {slope:.4g} S, not a positive conductance")
    return 1 / slope


def rms_error(fitted, measured):
    """RMS misfit as a share of the measured span."""
    measured = np.asarray(measured, dtype=float)
    span = float(np.ptp(measured))
    if span <= 0:
        raise FitError("the measured values do not vary")
    return float(np.sqrt(np.mean((np.asarray(fitted) - measured) ** 2))) / span


# ---------------------------------------------------------------------------
# LO swing
# ---------------------------------------------------------------------------

def fit_lo_swing(time, pin, gate, f_lo, start, length):
    """Amplitude and limiting voltage of the LO at a load gate.

    The gate swing about its mean is fitted as -amp tanh(x / lim), where x
    is the pin voltage about its mean shifted by the delay that lines up
    the two fundamentals. The delay is left out of the model, where it only
    turns the IF phase.
    """
    time, pin, gate = (np.asarray(values, dtype=float) for values in (time, pin, gate))
    pin_tone = amplitude(time, pin, f_lo, start, length)
    gate_tone = amplitude(time, gate, f_lo, start, length)
    if abs(pin_tone) == 0 or abs(gate_tone) == 0:
        raise FitError("the LO pin or gate carries no LO")

    # the gate is inverted, so it lags the inverse of the pin
    lag = (np.angle(-pin_tone) - np.angle(gate_tone)) % (2 * np.pi) / (2 * np.pi * f_lo)
    grid = np.linspace(start, start + length, 4001)
    shifted = np.interp(grid - lag, time, pin)
    swing = np.interp(grid, time, gate)
    shifted = shifted - shifted.mean()
    swing = swing - swing.mean()
    scale = float(np.max(np.abs(shifted)))

    best = None
    for lim in scale * np.geomspace(0.02, 20, 200):
        shape = -np.tanh(shifted / lim)
        amp = float(shape @ swing / (shape @ shape))
        error = float(np.sum((amp * shape - swing) ** 2))
        if best is None or error < best[0]:
            best = (error, amp, lim)
    error, amp, lim = best
    if not amp > 0:
        raise FitError(f"the LO gate swing fits a negative amplitude ({amp:.4g} V)")
    return {"lo_amp": amp, "lo_lim": lim, "lo_fit_rms": math.sqrt(error / grid.size) / float(np.ptp(swing))}


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

def model_card(name, parameters, **overrides):
    """A .model line of the OSDI model with every parameter given."""
    values = {**parameters, **overrides}
    lines = [f".model {name} pictrio"]
    for key, value in values.items():
        text = f"{int(value)}" if isinstance(value, (bool, int, np.integer)) else f"{float(value):.10g}"
        lines.append(f"+ {key}={text}")
    return "\n".join(lines) + "\n"

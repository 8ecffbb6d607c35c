# ---------------------------------------------------------------------------
# test_model_fit.py   Model fit and intercept tests
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure import intercept
from measure.tone import MeasureError
from model import fit

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Surfaces and curves
# ---------------------------------------------------------------------------

def grid_surface(function):
    gate, drain = np.meshgrid(np.linspace(0.4, 1.0, 13), np.linspace(0.2, 1.2, 11))
    gate, drain = gate.ravel(), drain.ravel()
    return gate, drain, function((gate - 0.7) / 0.3, (drain - 0.7) / 0.5)


def test_surface_recovers_known_coefficients():
    gate, drain, current = grid_surface(lambda u, w: 2e-3 + 5e-4 * u - 3e-4 * u * w + 7e-5 * u ** 3 - 2e-5 * w ** 2)
    parameters = fit.fit_surface("rn", gate, drain, current)
    assert parameters["rn_gc"] == pytest.approx(0.7)
    assert parameters["rn_gh"] == pytest.approx(0.3)
    assert parameters["rn_dc"] == pytest.approx(0.7)
    assert parameters["rn_dh"] == pytest.approx(0.5)
    expected = {"rn_00": 2e-3, "rn_10": 5e-4, "rn_11": -3e-4, "rn_30": 7e-5, "rn_02": -2e-5}
    for name in fit.surface_names("rn"):
        assert parameters[name] == pytest.approx(expected.get(name, 0.0), abs=1e-12)


def test_surface_continues_along_its_tangent():
    gate, drain, current = grid_surface(lambda u, w: 1e-3 * (1 + u + 0.5 * u * u))
    parameters = fit.fit_surface("lp", gate, drain, current)

    # at u = 2 the tangent from u = 1 gives 2.5 + 2 * 1 = 4.5 mA
    assert fit.surface(parameters, "lp", 1.3, 0.7) == pytest.approx(4.5e-3, rel=1e-9)
    assert fit.surface(parameters, "lp", 0.7, 0.7) == pytest.approx(1e-3, rel=1e-9)


def test_surface_from_sweep_file():
    columns = fit.read_sweep(CASES / "sweep_surface.txt", ["gate", "drain", "current"])
    parameters = fit.fit_surface("pn", columns["gate"], columns["drain"], columns["current"])

    # the case file holds 1 mA (1 + 0.5 u + 0.2 u^2 - 0.05 u^3)(1 + 0.1 w)
    assert parameters["pn_00"] == pytest.approx(1e-3, rel=1e-6)
    assert parameters["pn_10"] == pytest.approx(5e-4, rel=1e-6)
    assert parameters["pn_30"] == pytest.approx(-5e-5, rel=1e-6)
    assert parameters["pn_01"] == pytest.approx(1e-4, rel=1e-6)
    assert fit.rms_error(fit.surface(parameters, "pn", columns["gate"], columns["drain"]), columns["current"]) < 1e-9


def test_curve_recovers_known_coefficients():
    voltage = np.linspace(0.3, 0.9, 31)
    u = (voltage - 0.6) / 0.3
    current = -4e-4 + 1.5e-4 * u - 2e-5 * u ** 3
    parameters = fit.fit_curve("ld", voltage, current)
    assert parameters["ld_0"] == pytest.approx(-4e-4, rel=1e-9)
    assert parameters["ld_1"] == pytest.approx(1.5e-4, rel=1e-9)
    assert parameters["ld_3"] == pytest.approx(-2e-5, rel=1e-6)
    assert fit.curve(parameters, "ld", 1.2) == pytest.approx(-4e-4 + 1.5e-4 - 2e-5 + (1.5e-4 - 6e-5), rel=1e-9)


def test_resistor_from_slope():
    voltage = np.linspace(0.3, 0.9, 25)
    assert fit.fit_resistor(voltage, 2e-5 + (voltage - 0.6) / 8.7e3) == pytest.approx(8.7e3, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_resistor(voltage, -(voltage - 0.6) / 8.7e3)


# ---------------------------------------------------------------------------
# LO swing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("amp, lim", [(0.45, 0.2), (0.3, 0.6)])
def test_lo_swing_recovers_amplitude_and_limit(amp, lim):
    f_lo = 1.45e9
    time = np.linspace(0, 25e-9, 20001)
    pin = 0.44 * np.sin(2 * np.pi * f_lo * time)
    delayed = 0.44 * np.sin(2 * np.pi * f_lo * (time - 120e-12))
    gate = 0.4 - amp * np.tanh(delayed / lim)
    swing = fit.fit_lo_swing(time, pin, gate, f_lo, 11.2e-9, 20 / f_lo)
    assert swing["lo_amp"] == pytest.approx(amp, rel=0.02)
    assert swing["lo_lim"] == pytest.approx(lim, rel=0.03)
    assert swing["lo_fit_rms"] < 0.01


# ---------------------------------------------------------------------------
# Sweep files that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["no_such_sweep.txt", "sweep_garbled.txt", "sweep_short.txt",
                                  "sweep_no_current.txt", "empty.dat"])
def test_bad_sweep_file_fails(name):
    with pytest.raises(MeasureError):
        fit.read_sweep(CASES / name, ["gate", "drain", "current"])


def test_sweep_with_too_few_gate_values_fails():
    gate = np.repeat([0.5, 0.6, 0.7], 20)
    drain = np.tile(np.linspace(0.2, 1.2, 20), 3)
    with pytest.raises(fit.FitError):
        fit.fit_surface("rn", gate, drain, gate * drain)


def test_model_card_lists_every_value():
    card = fit.model_card("pictrio_fit", {"cn": 1.8e-13, "frozen": 0}, frozen=1)
    assert card.splitlines() == [".model pictrio_fit pictrio", "+ cn=1.8e-13", "+ frozen=1"]


# ---------------------------------------------------------------------------
# Intercept
# ---------------------------------------------------------------------------

def test_tone_level_of_bench_source():
    # 14.142 mV a side is the conversion_gain bench's -30 dBm
    assert intercept.tone_dbm(14.142e-3) == pytest.approx(-30, abs=1e-3)
    assert intercept.side_amplitude(-30) == pytest.approx(14.142e-3, rel=1e-4)
    assert intercept.side_amplitude(-30 + 20 * math.log10(2)) == pytest.approx(2 * 14.142e-3, rel=1e-4)


def two_tone(gain, iip3_dbm, dbm, time, low=2e6, high=3e6, scales=(1.0, 1.0)):
    """IF of a cubic stage: tones of gain a, products that meet them at iip3_dbm."""
    amplitude = gain * intercept.side_amplitude(dbm)
    product = amplitude * 10 ** ((dbm - iip3_dbm) / 10)
    return (amplitude * np.cos(2 * np.pi * low * time) + amplitude * np.cos(2 * np.pi * high * time + 0.3)
            + scales[0] * product * np.cos(2 * np.pi * (2 * low - high) * time + 1.1)
            + scales[1] * product * np.cos(2 * np.pi * (2 * high - low) * time + 0.4))


def test_intercept_of_known_cubic():
    time = np.linspace(0, 1.2e-6, 60001)
    levels = [-45, -40, -35]
    fundamentals, intermods = [], []
    for dbm in levels:
        tones, products = intercept.products(time, two_tone(9.0, -12.5, dbm, time), 2e6, 3e6, 200e-9, 1e-6)
        fundamentals.append(tones)
        intermods.append(products)
    result = intercept.intercept(levels, fundamentals, intermods)
    assert result["iip3_dbm"] == pytest.approx(-12.5, abs=0.01)
    assert result["im3_slope"] == pytest.approx(3, abs=0.01)
    assert result["fundamental_slope"] == pytest.approx(1, abs=0.01)
    assert result["iip3_spread_db"] < 0.02


@pytest.mark.parametrize("scales", [(1.0, 2.0), (2.0, 1.0)])
def test_intercept_takes_the_larger_product(scales):
    time = np.linspace(0, 1.2e-6, 60001)
    levels = [-45, -35]
    fundamentals, intermods = [], []
    for dbm in levels:
        tones, products = intercept.products(time, two_tone(9.0, -12.5, dbm, time, scales=scales),
                                             2e6, 3e6, 200e-9, 1e-6)
        fundamentals.append(tones)
        intermods.append(products)

    # the larger product is 6 dB up on either side, so the intercept is 3 dB down
    expected = -12.5 - 10 * math.log10(2)
    assert intercept.intercept(levels, fundamentals, intermods)["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_intercept_needs_ten_db_of_levels():
    with pytest.raises(MeasureError):
        intercept.intercept([-40, -35], [[1, 1], [1.8, 1.8]], [[1e-3, 1e-3], [5e-3, 5e-3]])


def test_intercept_rejects_a_missing_product():
    with pytest.raises(MeasureError):
        intercept.intercept([-45, -35], [[1, 1], [3, 3]], [[0, 1e-4], [1e-3, 1e-3]])


def test_intercept_takes_off_the_idle_drift():
    # a 20 mV ramp over the window lands in the 1 MHz product bin and the
    # tone bins; the idle run of the same drift takes it off again
    time = np.linspace(0, 1.2e-6, 60001)
    drift = 0.02 * time / 1.2e-6
    levels = [-65, -55]
    runs = [two_tone(9.0, -18.0, dbm, time) + drift for dbm in levels]
    fundamentals, intermods = [], []
    for values in runs:
        tones, products = intercept.products(time, values, 2e6, 3e6, 200e-9, 1e-6, (time, drift))
        fundamentals.append(tones)
        intermods.append(products)
    result = intercept.intercept(levels, fundamentals, intermods)
    assert result["iip3_dbm"] == pytest.approx(-18.0, abs=0.01)
    assert result["im3_slope"] == pytest.approx(3, abs=0.01)

    fundamentals, intermods = [], []
    for values in runs:
        tones, products = intercept.products(time, values, 2e6, 3e6, 200e-9, 1e-6)
        fundamentals.append(tones)
        intermods.append(products)
    assert intercept.intercept(levels, fundamentals, intermods)["im3_slope"] < 2.5


def test_intercept_from_files_with_idle_run(tmp_path):
    time = np.linspace(0, 1.2e-6, 60001)
    drift = 0.01 * np.sin(2 * np.pi * 0.3e6 * time)
    levels = [-65, -60, -55]
    paths = []
    for index, dbm in enumerate(levels):
        path = tmp_path / f"two_tone_{index}.txt"
        values = two_tone(9.0, -18.0, dbm, time) + drift
        np.savetxt(path, np.column_stack([time, values / 2 + 0.5, -values / 2 + 0.5]),
                   header="time v(ifp) v(ifn)", comments="")
        paths.append(path)
    idle = tmp_path / "two_tone_idle.txt"
    np.savetxt(idle, np.column_stack([time, drift / 2 + 0.5, -drift / 2 + 0.5]), header="time v(ifp) v(ifn)", comments="")
    result = intercept.stepped_runs(paths, levels, "v(ifp)", "v(ifn)", 2e6, 3e6, 200e-9, 1e-6, idle)
    assert result["iip3_dbm"] == pytest.approx(-18.0, abs=0.01)
    with pytest.raises(MeasureError):
        intercept.stepped_runs(paths, levels, "v(ifp)", "v(ifn)", 2e6, 3e6, 200e-9, 1e-6, tmp_path / "missing.txt")

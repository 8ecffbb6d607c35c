# ---------------------------------------------------------------------------
# test_measure.py   Tone, gain and noise figure measurement tests
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import conversion_gain, noise_figure, tone
from measure.tone import MeasureError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

F_RF   = 1.452e9
F_LO   = 1.45e9
F_IF   = 2e6
START  = 200e-9
LENGTH = 500e-9
STOP   = 900e-9
SEED   = 1452

BOLTZMANN = 1.380649e-23
KTR       = 4 * BOLTZMANN * 290 * 100


# ---------------------------------------------------------------------------
# Synthetic transients
# ---------------------------------------------------------------------------

def ngspice_time(stop=STOP, largest=20e-12, seed=SEED):
    """Uneven steps as a transient with a maximum step gives, ending exactly at stop."""
    rng = np.random.default_rng(seed)
    steps = largest * rng.uniform(0.15, 1.0, size=int(2 * stop / largest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def cosine(time, amplitude, frequency, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + math.radians(degrees))


def inside(time):
    return (time >= START) & (time <= START + LENGTH)


def write_wrdata(path, columns):
    """A file in the layout of ngspice wrdata with wr_singlescale, wr_vecnames and numdgt=12."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write("".join(f" {name:<19}" for name in names) + "\n")
        np.savetxt(file, table, fmt="%19.12e", delimiter=" ", newline=" \n")
    return path


def bench_columns(time):
    """Pins, section nodes, pair gates and supply current of a known mixer run.

    Differential amplitudes inside the window: source 12 mV, RF pins 10 mV,
    IF 0.3 V. Outside it the IF, a section node and the current differ, so
    a misplaced window shows.
    """
    window = inside(time)
    if_half = np.where(window, 0.15, 0.25) * np.cos(2 * np.pi * F_IF * time + math.radians(30))
    leakage = cosine(time, 0.02, F_LO) + cosine(time, 0.004, F_RF, 70)
    return {
        "time":       time,
        "v(srcp)":    0.5 + cosine(time, 0.006, F_RF, 10),
        "v(srcn)":    0.5 - cosine(time, 0.006, F_RF, 10),
        "v(rfp)":     0.5 + cosine(time, 0.005, F_RF, 5),
        "v(rfn)":     0.5 - cosine(time, 0.005, F_RF, 5),
        "v(ifp)":     0.6 + if_half + leakage,
        "v(ifn)":     0.6 - if_half + leakage,
        "v(xdut.c1)": np.where(time < 100e-9, 0.1, 0.5) - cosine(time, 0.1, F_LO),
        "v(xdut.c2)": 0.55 - cosine(time, 0.12, F_LO, 20),
        "v(xdut.g1)": 0.6 + cosine(time, 0.1, F_LO, 90),
        "v(xdut.g2)": 0.6 + cosine(time, 0.2, F_LO, 50) + cosine(time, 0.05, F_RF),
        "i(vdd)":     np.where(window, -4e-3, -10e-3) + cosine(time, 1e-3, F_LO),
    }


@pytest.fixture(scope="module")
def bench_file(tmp_path_factory):
    return write_wrdata(tmp_path_factory.mktemp("bench") / "tone.dat", bench_columns(ngspice_time()))


WINDOW_OPTIONS = ["--start", "200e-9", "--length", "500e-9", "--f-rf", "1.452e9", "--f-lo", "1.45e9",
                  "--f-if", "2e6", "--rf", "v(rfp)", "v(rfn)", "--out", "v(ifp)", "v(ifn)",
                  "--source", "v(srcp)", "v(srcn)"]

FULL_OPTIONS = WINDOW_OPTIONS + ["--nodes", "v(xdut.c1)", "v(xdut.c2)", "--gates", "v(xdut.g1)", "v(xdut.g2)",
                                 "--supply", "i(vdd)", "--vdd", "1.35"]


def run(script, *arguments):
    return subprocess.run([sys.executable, f"measure/{script}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"line not in the form name = number: {line!r}"
        found[name] = float(value)
    return found


def assert_fails(done):
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert done.stderr.strip()


# ---------------------------------------------------------------------------
# Single-bin tone
# ---------------------------------------------------------------------------

def degrees(value):
    return math.degrees(np.angle(value))


def test_tone_amplitude_and_phase():
    time = ngspice_time()
    values = 0.25 + cosine(time, 0.2, F_IF, 40) + cosine(time, 0.05, F_RF, 10)

    found = tone.amplitude(time, values, F_IF, START, LENGTH)
    assert abs(found) == pytest.approx(0.2, rel=0.005)
    assert degrees(found) == pytest.approx(40, abs=1)

    found = tone.amplitude(time, values, F_RF, START, LENGTH)
    assert abs(found) == pytest.approx(0.05, rel=0.005)
    assert degrees(found) == pytest.approx(10, abs=1)


def test_tone_sign_flip_is_180_degrees():
    time = ngspice_time()
    values = 0.25 + cosine(time, 0.2, F_IF, 40) + cosine(time, 0.05, F_RF, 10)
    straight = tone.amplitude(time, values, F_IF, START, LENGTH)
    flipped = tone.amplitude(time, 0.5 - values, F_IF, START, LENGTH)
    assert abs(flipped) == pytest.approx(abs(straight), rel=0.005)
    assert degrees(flipped / straight) % 360 == pytest.approx(180, abs=1)


def test_tone_uses_only_the_window():
    time = ngspice_time()
    level = np.where(inside(time), 0.2, 0.4)
    values = level * np.cos(2 * np.pi * F_IF * time)
    found = tone.amplitude(time, values, F_IF, START, LENGTH)
    assert abs(found) == pytest.approx(0.2, rel=0.005)
    assert tone.mean(time, level, START, LENGTH) == pytest.approx(0.2, rel=1e-4)
    dipped = np.where(time < 150e-9, -1.0, cosine(time, 0.2, F_IF))
    assert tone.minimum(time, dipped, START, LENGTH) == pytest.approx(-0.2, rel=1e-3)


def test_tone_refuses_coarse_steps():
    time = ngspice_time(largest=200e-12)
    with pytest.raises(MeasureError, match="too coarse"):
        tone.amplitude(time, cosine(time, 0.01, F_RF), F_RF, START, LENGTH)


def test_tone_refuses_uncovered_window():
    time = ngspice_time(stop=600e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        tone.amplitude(time, cosine(time, 0.2, F_IF), F_IF, START, LENGTH)


# ---------------------------------------------------------------------------
# Conversion gain
# ---------------------------------------------------------------------------

def test_gain_of_known_pair():
    time = ngspice_time()
    out_p, out_n = 0.6 + cosine(time, 0.15, F_IF, 30), 0.6 - cosine(time, 0.15, F_IF, 30)
    rf_p, rf_n = 0.5 + cosine(time, 0.005, F_RF), 0.5 - cosine(time, 0.005, F_RF)

    gain = conversion_gain.differential_gain(time, out_p, out_n, rf_p, rf_n, F_IF, F_RF, START, LENGTH)
    assert 20 * math.log10(gain) == pytest.approx(29.542, abs=0.01)

    gain = conversion_gain.differential_gain(time, out_n, out_p, rf_p, rf_n, F_IF, F_RF, START, LENGTH)
    assert 20 * math.log10(gain) == pytest.approx(29.542, abs=0.01)

    gain = conversion_gain.differential_gain(time, out_p, out_n, rf_n, rf_p, F_IF, F_RF, START, LENGTH)
    assert 20 * math.log10(gain) == pytest.approx(29.542, abs=0.01)


def test_gain_cli(bench_file):
    found = figures(run("conversion_gain.py", bench_file, *FULL_OPTIONS))
    assert list(found) == ["gain_db", "gain_source_db", "node_min_v", "ripple_mv", "power_mw"]
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.3 / 0.01), abs=0.01)
    assert found["gain_source_db"] == pytest.approx(20 * math.log10(0.3 / 0.012), abs=0.01)
    assert found["node_min_v"] == pytest.approx(0.4, abs=1e-3)
    assert found["ripple_mv"] == pytest.approx(200, rel=0.005)
    assert found["power_mw"] == pytest.approx(1.35 * 4, rel=0.005)


def test_gain_cli_with_one_side_swapped(bench_file):
    options = [*WINDOW_OPTIONS]
    index = options.index("--out")
    options[index + 1:index + 3] = ["v(IFN)", "v(IFP)"]
    found = figures(run("conversion_gain.py", bench_file, *options))
    assert found["gain_db"] == pytest.approx(29.542, abs=0.01)
    assert "power_mw" not in found and "node_min_v" not in found and "ripple_mv" not in found


# ---------------------------------------------------------------------------
# Stage split
# ---------------------------------------------------------------------------

SECTIONS = ["v(xdut.c1)", "v(xdut.c2)", "v(xdut.c3)", "v(xdut.c4)"]


def section_columns(time):
    """bench_columns with four section nodes carrying 10 mV of IF each.

    Sections 1 and 2 carry the IF in one sign and 3 and 4 in the other, so
    the differential IF is 20 mV and the core gain over the 10 mV RF is
    6.021 dB (12.041 dB if the halving were left out). Each node also
    carries 0.3 V of LO (sections 1 and 4 in one phase, 2 and 3 in the
    other) and a common IF term, which cancel, and twice the IF outside
    the window.
    """
    columns = bench_columns(time)
    level = np.where(inside(time), 0.01, 0.02)
    signal = level * np.cos(2 * np.pi * F_IF * time + math.radians(120))
    common = 0.01 * np.cos(2 * np.pi * F_IF * time)
    ripple = cosine(time, 0.3, F_LO)
    for name, sign, phase in zip(SECTIONS, (1, 1, -1, -1), (1, -1, -1, 1)):
        columns[name] = 0.9 + sign * signal + phase * ripple + common
    return columns


@pytest.fixture(scope="module")
def section_file(tmp_path_factory):
    return write_wrdata(tmp_path_factory.mktemp("sections") / "tone.dat", section_columns(ngspice_time()))


def test_core_gain_of_known_sections():
    time = ngspice_time()
    columns = section_columns(time)
    sections = [columns[name] for name in SECTIONS]
    rf = columns["v(rfp)"], columns["v(rfn)"]

    gain = conversion_gain.core_gain(time, sections, *rf, F_IF, F_RF, START, LENGTH)
    assert 20 * math.log10(gain) == pytest.approx(6.021, abs=0.01)

    # the OUTN sections in place of the OUTP ones read the same magnitude
    gain = conversion_gain.core_gain(time, sections[2:] + sections[:2], *rf, F_IF, F_RF, START, LENGTH)
    assert 20 * math.log10(gain) == pytest.approx(6.021, abs=0.01)

    # one section of each sign swapped cancels the IF
    gain = conversion_gain.core_gain(time, [sections[0], sections[2], sections[1], sections[3]],
                                     *rf, F_IF, F_RF, START, LENGTH)
    assert gain < 1e-3
    with pytest.raises(MeasureError, match="3 section node columns"):
        conversion_gain.core_gain(time, sections[:3], *rf, F_IF, F_RF, START, LENGTH)


def test_stage_split_cli(section_file):
    found = figures(run("conversion_gain.py", section_file, *WINDOW_OPTIONS, "--sections", *SECTIONS))
    assert list(found) == ["gain_db", "core_gain_db", "back_end_db", "gain_source_db"]
    assert found["gain_db"] == pytest.approx(29.542, abs=0.01)
    assert found["core_gain_db"] == pytest.approx(6.021, abs=0.01)
    assert found["back_end_db"] == pytest.approx(29.542 - 6.021, abs=0.01)


def test_stage_split_cli_refuses_missing_section(section_file):
    assert_fails(run("conversion_gain.py", section_file, *WINDOW_OPTIONS,
                     "--sections", "v(xdut.c1)", "v(xdut.c2)", "v(xdut.c3)", "v(xdut.c9)"))
    assert_fails(run("conversion_gain.py", section_file, *WINDOW_OPTIONS, "--sections", *SECTIONS[:3]))


# ---------------------------------------------------------------------------
# Worst picks
# ---------------------------------------------------------------------------

def test_lowest_node_in_both_orders(bench_file):
    time = ngspice_time()
    columns = bench_columns(time)
    first, second = columns["v(xdut.c1)"], columns["v(xdut.c2)"]
    assert conversion_gain.lowest(time, [first, second], START, LENGTH) == pytest.approx(0.4, abs=1e-3)
    assert conversion_gain.lowest(time, [second, first], START, LENGTH) == pytest.approx(0.4, abs=1e-3)

    for nodes in (["v(xdut.c1)", "v(xdut.c2)"], ["v(xdut.c2)", "v(xdut.c1)"]):
        found = figures(run("conversion_gain.py", bench_file, *WINDOW_OPTIONS, "--nodes", *nodes))
        assert found["node_min_v"] == pytest.approx(0.4, abs=1e-3)


def test_largest_ripple_in_both_orders(bench_file):
    time = ngspice_time()
    columns = bench_columns(time)
    first, second = columns["v(xdut.g1)"], columns["v(xdut.g2)"]
    assert conversion_gain.largest_ripple(time, [first, second], F_LO, START, LENGTH) == pytest.approx(0.2, rel=0.005)
    assert conversion_gain.largest_ripple(time, [second, first], F_LO, START, LENGTH) == pytest.approx(0.2, rel=0.005)

    for gates in (["v(xdut.g1)", "v(xdut.g2)"], ["v(xdut.g2)", "v(xdut.g1)"]):
        found = figures(run("conversion_gain.py", bench_file, *WINDOW_OPTIONS, "--gates", *gates))
        assert found["ripple_mv"] == pytest.approx(200, rel=0.005)


# ---------------------------------------------------------------------------
# Supply power
# ---------------------------------------------------------------------------

def test_power_sign():
    time = ngspice_time()
    current = -4e-3 + cosine(time, 1e-3, F_LO)
    assert conversion_gain.supply_power(time, current, 1.35, START, LENGTH) == pytest.approx(5.4e-3, rel=0.005)
    with pytest.raises(MeasureError, match="instead of delivering"):
        conversion_gain.supply_power(time, -current, 1.35, START, LENGTH)


def test_power_weights_uneven_steps():
    """Fine steps where the current is low must not pull the average towards it."""
    fine = np.arange(0, 450e-9, 2e-12)
    coarse = np.arange(450e-9, STOP, 20e-12)
    time = np.append(np.concatenate((fine, coarse)), STOP)
    current = np.where(time < 450e-9, -2e-3, -6e-3)
    assert conversion_gain.supply_power(time, current, 1.35, START, LENGTH) == pytest.approx(1.35 * 4e-3, rel=0.005)


def test_power_sign_cli(tmp_path):
    columns = bench_columns(ngspice_time())
    columns["i(vdd)"] = -columns["i(vdd)"]
    path = write_wrdata(tmp_path / "reversed.dat", columns)
    assert_fails(run("conversion_gain.py", path, *FULL_OPTIONS))


# ---------------------------------------------------------------------------
# Noise figure
# ---------------------------------------------------------------------------

def noise_db(onoise, gain):
    return 10 * math.log10(noise_figure.noise_factor(onoise, gain))


def test_resistor_noise():
    gain = 5.0
    resistor = gain ** 2 * KTR
    assert noise_db(resistor, gain) == pytest.approx(10 * math.log10(3), abs=0.005)
    assert noise_db(resistor, gain) == pytest.approx(4.771, abs=0.005)
    assert noise_db(0.0, gain) == pytest.approx(3.010, abs=0.005)

    assert noise_db(2 * resistor, gain) == pytest.approx(10 * math.log10(4), abs=0.005)
    assert noise_db(resistor, 2 * gain) == pytest.approx(10 * math.log10(2.25), abs=0.005)
    assert noise_db(2 * resistor, gain) - noise_db(resistor, gain) > 1.0
    assert noise_db(resistor, gain) - noise_db(resistor, 2 * gain) > 1.0


def write_noise(path, onoise, instants=None):
    instants = np.arange(len(onoise)) if instants is None else instants
    lines = ["instant onoise"] + [f"{instant:g} {value}" for instant, value in zip(instants, onoise)]
    path.write_text("\n".join(lines) + "\n")
    return path


def resistor_onoise(count=16):
    """Circuit noise equal, on average, to the source resistor's own through the source gain of bench_columns."""
    gain = 0.3 / 0.012
    return gain ** 2 * KTR * (1 + 0.5 * np.cos(2 * np.pi * np.arange(count) / count))


def test_noise_cli(tmp_path, bench_file):
    path = write_noise(tmp_path / "noise.dat", [f"{value:.12e}" for value in resistor_onoise()])
    found = figures(run("noise_figure.py", path, "--tone", bench_file, *FULL_OPTIONS))
    assert found == {"nf_ssb_db": pytest.approx(4.771, abs=0.01), "instants": 16}

    path = write_noise(tmp_path / "double.dat", [f"{2 * value:.12e}" for value in resistor_onoise()])
    found = figures(run("noise_figure.py", path, "--tone", bench_file, *WINDOW_OPTIONS))
    assert found["nf_ssb_db"] == pytest.approx(6.021, abs=0.01)


@pytest.mark.parametrize("change", ["fifteen", "negative", "zero", "nan", "repeated", "garbled"])
def test_noise_cli_refuses(tmp_path, bench_file, change):
    onoise = [f"{value:.12e}" for value in resistor_onoise()]
    instants = None
    if change == "fifteen":
        onoise = onoise[:15]
    elif change == "negative":
        onoise[3] = "-" + onoise[3]
    elif change == "zero":
        onoise[7] = "0"
    elif change == "nan":
        onoise[0] = "nan"
    elif change == "repeated":
        instants = [0, 1, 2, 3, 4, 5, 6, 7, 7, 9, 10, 11, 12, 13, 14, 15]
    elif change == "garbled":
        onoise[9] = onoise[9][:6] + "x"
    path = write_noise(tmp_path / "noise.dat", onoise, instants)
    assert_fails(run("noise_figure.py", path, "--tone", bench_file, *WINDOW_OPTIONS))


def test_noise_cli_instant_count(tmp_path, bench_file):
    path = write_noise(tmp_path / "noise.dat", [f"{value:.12e}" for value in resistor_onoise(8)])
    assert_fails(run("noise_figure.py", path, "--tone", bench_file, *WINDOW_OPTIONS))
    found = figures(run("noise_figure.py", path, "--tone", bench_file, "--instants", "8", *WINDOW_OPTIONS))
    assert found == {"nf_ssb_db": pytest.approx(4.771, abs=0.01), "instants": 8}


def test_noise_cli_missing_files(tmp_path, bench_file):
    path = write_noise(tmp_path / "noise.dat", [f"{value:.12e}" for value in resistor_onoise()])
    assert_fails(run("noise_figure.py", tmp_path / "absent.dat", "--tone", bench_file, *WINDOW_OPTIONS))
    assert_fails(run("noise_figure.py", path, "--tone", tmp_path / "absent.dat", *WINDOW_OPTIONS))
    assert_fails(run("noise_figure.py", path, "--tone", CASES / "garbled.dat", *WINDOW_OPTIONS))


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

BAD_CASES = {
    "empty.dat":        "empty file",
    "header_only.dat":  "no data",
    "garbled.dat":      "not a number",
    "short_row.dat":    "2 values for 3 columns",
    "no_header.dat":    "not column names",
    "time_repeats.dat": "time does not rise",
    "not_finite.dat":   "not a finite number",
}


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_reader_refuses_bad_case(case):
    with pytest.raises(MeasureError, match=BAD_CASES[case]):
        tone.read_transient(CASES / case, ["v(ifp)", "v(ifn)"], 0.0, 1e-11)


@pytest.mark.parametrize("case", sorted(BAD_CASES) + ["absent.dat"])
def test_cli_refuses_bad_case(case):
    options = [*WINDOW_OPTIONS]
    for option in ("--rf", "--out", "--source"):
        index = options.index(option)
        options[index + 1:index + 3] = ["v(ifp)", "v(ifn)"]
    done = run("conversion_gain.py", CASES / case, *options)
    assert_fails(done)
    assert BAD_CASES.get(case, "no such file") in done.stderr


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tone.read_columns(tmp_path / "absent.dat")


def test_reader_refuses_missing_column(bench_file):
    with pytest.raises(MeasureError, match=r"no column v\(xdut\.c9\)"):
        tone.read_transient(bench_file, ["v(ifp)", "v(xdut.c9)"], START, LENGTH)
    assert_fails(run("conversion_gain.py", bench_file, *WINDOW_OPTIONS, "--nodes", "v(xdut.c9)"))


def test_reader_refuses_short_run(tmp_path):
    path = write_wrdata(tmp_path / "short.dat", bench_columns(ngspice_time(stop=650e-9)))
    with pytest.raises(MeasureError, match="does not cover"):
        tone.read_transient(path, ["v(ifp)"], START, LENGTH)
    assert_fails(run("conversion_gain.py", path, *WINDOW_OPTIONS))


def test_reader_names_ignore_case(bench_file):
    columns = tone.read_transient(bench_file, ["V(IFP)", "I(VDD)"], START, LENGTH)
    assert set(columns) == {"time", "V(IFP)", "I(VDD)"}


@pytest.mark.parametrize("change", [
    ["--length", "400e-9"],
    ["--f-if", "3e6"],
    ["--supply", "i(vdd)"],
])
def test_cli_refuses_bad_options(bench_file, change):
    assert_fails(run("conversion_gain.py", bench_file, *WINDOW_OPTIONS, *change))

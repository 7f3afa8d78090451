# ---------------------------------------------------------------------------
# test_measure.py  Tests of the bench measurement functions
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tables import write_table
from yelquant.measure import (
    MeasureError, code_errors, codes_at, complex_column, conversion_order,
    excursion, fullscale_gain_error_pct, largest_deviation, phase_margin,
    read_table, sample_levels, settling_step, supply_power_uw, transition,
    transitions, wrong_codes,
)

VDD = 1.8


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_read_table_by_header_name(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    path = write_table(tmp_path / "run.dat", ["time", "v(in)", "code5"],
                       [time, [0.0, 0.9, 1.8], [1.8, 1.8, 0.0]])
    table = read_table(path)
    assert list(table) == ["time", "v(in)", "code5"]
    assert table["time"] == pytest.approx(time)
    assert table["code5"] == pytest.approx([1.8, 1.8, 0.0])

    selected = read_table(path, ["code5", "time"])
    assert list(selected) == ["code5", "time"]
    assert selected["code5"] == pytest.approx([1.8, 1.8, 0.0])


def test_read_table_complex_pair(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    gain = np.array([10 - 1j, 5 - 5j, 0.1 - 1j])
    path = write_table(tmp_path / "loop.dat", ["frequency", "loop_gain", "loop_gain", "v(x)"],
                       [frequency, gain.real, gain.imag, [1.0, 2.0, 3.0]])
    table = read_table(path)
    assert table["frequency"] == pytest.approx(frequency)
    assert table["loop_gain"].shape == (3, 2)
    assert complex_column(table, "loop_gain") == pytest.approx(gain)
    assert table["v(x)"] == pytest.approx([1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="pair"):
        complex_column(table, "v(x)")
    with pytest.raises(MeasureError, match="no column"):
        complex_column(table, "v(y)")


BAD_FILES = [
    ("",                                           "empty"),
    ("\n   \n",                                    "empty"),
    (" time  v(a)\n",                              "no data rows"),
    (" time  v(a)\n 0.0  1.0\n 1e-9  abc\n",       "'abc' is not a number"),
    (" time  v(a)\n 0.0  1.0\n 1e-9\n",            "1 values in a row"),
    (" time  v(a)\n 0.0  1.0  2.0\n",              "3 values in a row"),
    (" 0.0  1.0\n 1e-9  2.0\n",                    "wr_vecnames"),
    (" time  v(a)\n 0.0  nan\n",                   "not a finite value"),
    (" time  v(a)  v(b)  v(a)\n 0 1 2 3\n",        "more than once"),
]


@pytest.mark.parametrize("text, message", BAD_FILES)
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        read_table(tmp_path / "absent.dat")
    path = write_table(tmp_path / "run.dat", ["time", "vbn"], [[0.0, 1.0], [0.5, 0.6]])
    with pytest.raises(MeasureError, match="no column 'gate'"):
        read_table(path, ["time", "gate"])


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_conversion_order():
    order = conversion_order()
    assert order[:8] == [0, 63, 1, 62, 2, 61, 3, 60]
    assert order[-2:] == [31, 32]
    assert sorted(order) == list(range(64))
    assert conversion_order(3) == [0, 7, 1, 6, 2, 5, 3, 4]
    for bits in (0, -1, 2.5, "6"):
        with pytest.raises(MeasureError):
            conversion_order(bits)


def test_sample_levels():
    time = [0.0, 1.0, 2.0]
    wave = [0.0, 1.0, 4.0]
    assert sample_levels(time, wave, [0.5, 1.5, 2.0]) == pytest.approx([0.5, 2.5, 4.0])


@pytest.mark.parametrize("time, wave, times, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], [2.5],         "outside"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], [-0.1],        "outside"),
    ([0.0, 1.0, 2.0], [0.0, 1.0],      [0.5],         "3 points"),
    ([],              [],              [0.5],         "empty"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], [],            "empty"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 4.0], [0.5],      "NaN"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], [np.nan],      "NaN"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 4.0], [0.5],         "increasing"),
])
def test_sample_levels_bad(time, wave, times, message):
    with pytest.raises(MeasureError, match=message):
        sample_levels(time, wave, times)


def bit_waves(codes, vdd=VDD):
    """Six bit waves holding each code for one unit of time, with 1% edges."""
    time = []
    for index in range(len(codes)):
        time += [index + 0.01, index + 0.99]
    time = np.array(time)
    waves = []
    for bit in range(5, -1, -1):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        waves.append(np.repeat(levels, 2))
    return time, waves


def test_codes_at_bit_order():
    time, waves = bit_waves([32, 1, 44, 63, 0])
    assert codes_at(time, waves, [0.5, 1.5, 2.5, 3.5, 4.5], VDD) == [32, 1, 44, 63, 0]


def test_codes_at_threshold_follows_vdd():
    time = [0.0, 1.0]

    # 1.2 V is a valid high at 1.62 V (above 1.134 V)
    high = [np.full(2, 1.2)] + [np.zeros(2)] * 5
    assert codes_at(time, high, [0.5], 1.62) == [32]

    # 0.55 V is a valid low at 1.98 V, 0.6 V is not (above 0.594 V)
    low = [np.full(2, 0.55)] + [np.zeros(2)] * 5
    assert codes_at(time, low, [0.5], 1.98) == [0]
    middle = [np.full(2, 0.6)] + [np.zeros(2)] * 5
    with pytest.raises(MeasureError, match="CODE5 .* not a valid logic level"):
        codes_at(time, middle, [0.5], 1.98)

    # decisions at vdd/2, not at a fixed 0.9 V
    assert codes_at(time, [np.full(2, 0.75)] + [np.zeros(2)] * 5, [0.5], 1.0) == [32]
    assert codes_at(time, [np.full(2, 0.95)] + [np.zeros(2)] * 5, [0.5], 3.3) == [0]


def test_codes_at_invalid_level():
    time, waves = bit_waves([0, 63])

    # CODE2 is mid-swing at the edge between the two codes
    with pytest.raises(MeasureError, match="CODE"):
        codes_at(time, waves, [1.0], VDD)
    waves[3] = waves[3].copy()
    waves[3][2] = 0.9
    with pytest.raises(MeasureError, match="CODE2"):
        codes_at(time, waves, [1.01], VDD)


def test_codes_at_bad_input():
    time, waves = bit_waves([5, 6])
    with pytest.raises(MeasureError, match="6 bit waveforms"):
        codes_at(time, waves[:5], [0.5], VDD)
    with pytest.raises(MeasureError, match="outside"):
        codes_at(time, waves, [3.0], VDD)
    with pytest.raises(MeasureError, match="vdd"):
        codes_at(time, waves, [0.5], 0.0)
    with pytest.raises(MeasureError, match="empty"):
        codes_at(time, waves, [], VDD)


def test_code_errors():
    assert code_errors([1, 2, 3, 4], [1, 5, 3, 4]) == 1
    assert code_errors([1, 2, 3, 4], [0, 2, 3, 7]) == 2
    assert code_errors([1, 2], [1, 2]) == 0
    with pytest.raises(MeasureError, match="points"):
        code_errors([1, 2, 3], [1, 2])
    with pytest.raises(MeasureError, match="empty"):
        code_errors([], [])
    with pytest.raises(MeasureError, match="NaN"):
        code_errors([1, 2], [1, np.nan])


def test_largest_deviation():
    assert largest_deviation([32, 35, 30], 32) == 3
    assert largest_deviation([30, 35, 32], 32) == 3
    assert largest_deviation([29, 33], 32) == 3
    assert largest_deviation([33, 29], 32) == 3
    assert largest_deviation([32, 32], 32) == 0
    with pytest.raises(MeasureError, match="empty"):
        largest_deviation([], 32)


def test_wrong_codes():
    assert wrong_codes([32, 33, 32, 31], 32) == 2
    assert wrong_codes([32, 32], 32) == 0
    with pytest.raises(MeasureError, match="empty"):
        wrong_codes([], 32)
    with pytest.raises(MeasureError, match="NaN"):
        wrong_codes([32, np.nan], 32)


# ---------------------------------------------------------------------------
# Analog nodes
# ---------------------------------------------------------------------------

def test_excursion():
    time = np.arange(6.0)

    # the spike at t = 3 lies between sample times and must not count
    wave = np.array([0.700, 0.703, 0.701, 0.900, 0.698, 0.700])
    assert excursion(time, wave, [1, 2, 4]) == pytest.approx(0.005)
    assert excursion(time, wave[::-1], [1, 3, 4]) == pytest.approx(0.005)
    assert excursion(time, wave, [2]) == 0.0
    with pytest.raises(MeasureError, match="outside"):
        excursion(time, wave, [6.0])


def test_settling_step():
    time = np.array([0.0, 1.0, 1.05, 1.4, 1.45, 2.0]) * 1e-6

    # 5 mV move at 1.0 us, then -2 mV move at 1.4 us
    wave = np.array([1.000, 1.000, 1.005, 1.005, 1.003, 1.003])
    lead = 0.2e-6
    assert settling_step(time, wave, [1.1e-6], lead) == pytest.approx(0.005)
    assert settling_step(time, wave, [1.3e-6], lead) == pytest.approx(0.0, abs=1e-12)
    assert settling_step(time, wave, [1.1e-6, 1.5e-6], lead) == pytest.approx(0.005)
    assert settling_step(time, wave, [1.5e-6, 1.1e-6], lead) == pytest.approx(0.005)
    assert settling_step(time, wave, [1.5e-6], lead) == pytest.approx(0.002)

    # a shorter lead sees only part of the ramp
    assert settling_step(time, wave, [1.025e-6], 0.05e-6) == pytest.approx(0.0025)


def test_settling_step_bad():
    time = [0.0, 1e-6, 2e-6]
    wave = [1.0, 1.0, 1.0]
    with pytest.raises(MeasureError, match="minus lead"):
        settling_step(time, wave, [0.1e-6], 0.2e-6)
    with pytest.raises(MeasureError, match="lead"):
        settling_step(time, wave, [1e-6], 0.0)
    with pytest.raises(MeasureError, match="NaN"):
        settling_step(time, [1.0, np.nan, 1.0], [1e-6], 0.2e-6)


def test_transition_rising_and_falling():
    sweep = np.linspace(0.0, 1.0, 11)

    # high from 0.4 to 0.7, linear edges
    wave = np.where((sweep >= 0.35) & (sweep <= 0.75), VDD, 0.0)
    assert transition(sweep, wave, VDD) == pytest.approx(0.35)
    assert transition(sweep, wave, VDD, rising=False) == pytest.approx(0.75)

    # threshold at vdd/2 of the given supply
    assert transition(sweep, wave, 1.0) == pytest.approx(0.3 + 0.1 * 0.5 / VDD)


def test_transition_first_crossing():
    sweep = np.arange(8.0)
    wave = np.array([0, 0, VDD, 0, 0, VDD, VDD, 0])
    assert transition(sweep, wave, VDD) == pytest.approx(1.5)
    assert transition(sweep, wave, VDD, rising=False) == pytest.approx(2.5)
    assert transitions(sweep, wave, VDD) == pytest.approx([1.5, 4.5])


def test_transition_missing():
    sweep = np.arange(4.0)
    with pytest.raises(MeasureError, match="never rises"):
        transition(sweep, [VDD, VDD, 0, 0], VDD)
    with pytest.raises(MeasureError, match="never falls"):
        transition(sweep, [0, 0, VDD, VDD], VDD, rising=False)
    with pytest.raises(MeasureError, match="NaN"):
        transition(sweep, [0, np.nan, VDD, VDD], VDD)
    with pytest.raises(MeasureError, match="points"):
        transition(sweep, [0, VDD], VDD)


def test_fullscale_gain_error():
    iref = 10e-6
    assert fullscale_gain_error_pct(0.25e-6, 31.56e-6, iref) == pytest.approx(1.0)
    assert fullscale_gain_error_pct(0.25e-6, 30.63e-6, iref) == pytest.approx(-2.0)
    assert fullscale_gain_error_pct(0.25, 31.25, 10.0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError, match="iref"):
        fullscale_gain_error_pct(0.25e-6, 31.56e-6, 0.0)
    with pytest.raises(MeasureError, match="t63"):
        fullscale_gain_error_pct(0.25e-6, np.nan, iref)


# ---------------------------------------------------------------------------
# Loop stability
# ---------------------------------------------------------------------------

def poles_gain(frequency, dc_gain, poles):
    gain = np.full(frequency.shape, dc_gain, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * frequency / pole
    return gain


def analytic_margin(dc_gain, poles):
    magnitude = lambda f: dc_gain / math.prod(math.hypot(1, f / p) for p in poles)
    crossover = brentq(lambda f: magnitude(f) - 1, 1e-3, 1e15, xtol=1e-9, rtol=1e-14)
    phase = -sum(math.degrees(math.atan(crossover / p)) for p in poles)
    return 180 + phase, crossover


@pytest.mark.parametrize("dc_gain, poles", [
    (1000.0, [1e3]),
    (1000.0, [1e3, 2e6]),
    (300.0,  [10.0, 1e4]),
    (1000.0, [1e3, 1e5, 1e5]),
])
def test_phase_margin_analytic(dc_gain, poles):
    frequency = np.logspace(0, 10, 501)
    margin, crossover = phase_margin(frequency, poles_gain(frequency, dc_gain, poles))
    expected_margin, expected_crossover = analytic_margin(dc_gain, poles)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)


def test_phase_margin_values():
    frequency = np.logspace(0, 10, 501)

    # one pole near 90 degrees, two poles near 45 and below zero for three
    margin, crossover = phase_margin(frequency, poles_gain(frequency, 1000.0, [1e3]))
    assert margin == pytest.approx(90.06, abs=0.05)
    assert crossover == pytest.approx(1e6, rel=2e-3)
    margin, _ = phase_margin(frequency, poles_gain(frequency, 1000.0, [1e3, 1e6]))
    assert 50 < margin < 54
    margin, _ = phase_margin(frequency, poles_gain(frequency, 1000.0, [1e3, 1e5, 1e5]))
    assert margin < -20


def test_phase_margin_bad():
    frequency = np.logspace(0, 10, 501)
    gain = poles_gain(frequency, 1000.0, [1e3, 2e6])
    with pytest.raises(MeasureError, match="wrong sign"):
        phase_margin(frequency, -gain)
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(frequency, gain / 2000)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency[:200], gain[:200])
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(frequency[::-1], gain)
    with pytest.raises(MeasureError, match="points"):
        phase_margin(frequency[:-1], gain)
    spoiled = gain.copy()
    spoiled[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(frequency, spoiled)
    with pytest.raises(MeasureError, match="empty"):
        phase_margin([], [])


# ---------------------------------------------------------------------------
# Supply
# ---------------------------------------------------------------------------

def pulse_current():
    """100 uA with a 1 mA pulse from 0.5 ms to 0.6 ms, 1 ns edges."""
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.5 + 1e-6, 0.6, 0.6 + 1e-6,
                     0.7, 0.8, 0.9, 1.0]) * 1e-3
    current = np.full(time.size, 100e-6)
    current[6:8] += 1e-3
    return time, current


def test_supply_power():
    time, current = pulse_current()

    # window ends off the time grid, pulse inside
    assert supply_power_uw(time, current, 1.8, 0.45e-3, 0.95e-3) == pytest.approx(
        (100e-6 + 1e-3 * 0.1 / 0.5) * 1.8 * 1e6, rel=1e-4)
    assert supply_power_uw(time, current, 1.98, 0.65e-3, 0.95e-3) == pytest.approx(
        100e-6 * 1.98 * 1e6, rel=1e-6)
    assert supply_power_uw(time, current, 1.8, 0.0, 1.0e-3) == pytest.approx(
        (100e-6 + 1e-3 * 0.1) * 1.8 * 1e6, rel=1e-4)


def test_supply_power_bad():
    time, current = pulse_current()
    with pytest.raises(MeasureError, match="not after"):
        supply_power_uw(time, current, 1.8, 0.6e-3, 0.4e-3)
    with pytest.raises(MeasureError, match="outside"):
        supply_power_uw(time, current, 1.8, 0.5e-3, 1.5e-3)
    with pytest.raises(MeasureError, match="vdd"):
        supply_power_uw(time, current, -1.8, 0.1e-3, 0.5e-3)
    with pytest.raises(MeasureError, match="points"):
        supply_power_uw(time, current[:-1], 1.8, 0.1e-3, 0.5e-3)
    current[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        supply_power_uw(time, current, 1.8, 0.1e-3, 0.5e-3)

# ---------------------------------------------------------------------------
# measure.py  Figures measured from ngspice bench data
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

BITS       = 6
LOGIC_LOW  = 0.3        # fraction of vdd
LOGIC_HIGH = 0.7        # fraction of vdd


class MeasureError(ValueError):
    """Bench data or arguments from which no figure can be measured."""


# ---------------------------------------------------------------------------
# Command benches
# ---------------------------------------------------------------------------

def run_folder():
    """The run's folder that the sign-off command names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasureError("SIGNOFF_DIR must name the run's folder")
    return Path(folder)


def print_figures(label, run):
    """Run a command bench and print its figures as name = value lines.

    Returns 0, or 1 with the reason on stderr when the bench fails or a figure
    is not finite, so that no figure of a failed run is printed.
    """
    try:
        figures = run()
    except (MeasureError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{label}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


# ---------------------------------------------------------------------------
# Reading wrdata files
# ---------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path, columns=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name (lower case, as ngspice writes it) to a
    numpy array. A complex vector appears twice in the header over its real
    and imaginary columns and is returned as an (n, 2) array, which
    complex_column() turns into complex values.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from error

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    _, names = lines[0]
    names = [name.lower() for name in names]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not vector names "
                           "(wrdata must run with wr_vecnames set)")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header but no data rows")

    # rows
    values = np.empty((len(lines) - 1, len(names)))
    for row, (number, tokens) in enumerate(lines[1:]):
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} values in a row, "
                               f"but the header names {len(names)} columns")
        try:
            values[row] = [float(token) for token in tokens]
        except ValueError:
            token = next(token for token in tokens if not _is_number(token))
            raise MeasureError(f"{path}:{number}: '{token}' is not a number") from None
    finite = np.isfinite(values)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        number, tokens = lines[row + 1]
        raise MeasureError(f"{path}:{number}: '{tokens[column]}' is not a finite value")

    # group real/imaginary pairs
    groups = {}
    previous = None
    for column, name in enumerate(names):
        if name == previous and len(groups[name]) == 1:
            groups[name].append(column)
        elif name in groups:
            raise MeasureError(f"{path}: column name '{name}' appears more than "
                               "once and not as one real/imaginary pair")
        else:
            groups[name] = [column]
        previous = name
    table = {name: values[:, index[0]] if len(index) == 1 else values[:, index]
             for name, index in groups.items()}

    if columns is None:
        return table
    if isinstance(columns, str):
        columns = [columns]
    selected = {}
    for name in columns:
        key = name.lower()
        if key not in table:
            raise MeasureError(f"{path}: no column '{name}' "
                               f"(header has: {' '.join(groups)})")
        selected[key] = table[key]
    return selected


def complex_column(table, name):
    """Complex vector from the real/imaginary column pair of a table entry."""
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no column '{name}'")
    pair = np.asarray(table[key])
    if pair.ndim != 2 or pair.shape[1] != 2:
        raise MeasureError(f"column '{name}' is not a real/imaginary column pair")
    return pair[:, 0] + 1j * pair[:, 1]


# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

def _vector(name, values, kind=float):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    number = _scalar(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {number:g}")
    return number


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise MeasureError(f"{first_name} has {first.size} points "
                           f"but {second_name} has {second.size}")


def _waveform(axis, wave, axis_name="time", wave_name="wave"):
    axis = _vector(axis_name, axis)
    wave = _vector(wave_name, wave)
    _same_length(axis_name, axis, wave_name, wave)
    if axis.size < 2:
        raise MeasureError(f"{axis_name} needs at least two points")
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{axis_name} is not in increasing order")
    return axis, wave


def _instants(times, axis, name="sample time"):
    times = _vector(name, np.atleast_1d(times))

    # Allow rounding of the bench's own arithmetic at the ends of the data.
    slack = 1e-9 * (axis[-1] - axis[0])
    outside = (times < axis[0] - slack) | (times > axis[-1] + slack)
    if outside.any():
        first = times[np.argmax(outside)]
        raise MeasureError(f"{name} {first:.6g} lies outside the data "
                           f"({axis[0]:.6g} to {axis[-1]:.6g})")
    return times


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def conversion_order(bits=BITS):
    """Input codes in bench order, alternating from both ends: 0, 63, 1, 62, ..."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasureError(f"bits must be a positive integer, not {bits!r}")
    top = 2 ** bits - 1
    order = []
    for low in range(2 ** (bits - 1)):
        order += [low, top - low]
    return order


def sample_levels(time, wave, times):
    time, wave = _waveform(time, wave)
    times = _instants(times, time)
    return np.interp(times, time, wave)


def codes_at(time, bit_waves, times, vdd):
    """Output codes at the sample times from the bit waveforms, CODE5 first."""
    vdd = _positive("vdd", vdd)
    if len(bit_waves) != BITS:
        raise MeasureError(f"expected {BITS} bit waveforms, got {len(bit_waves)}")
    times = _vector("sample time", np.atleast_1d(times))

    codes = np.zeros(times.size, dtype=int)
    for position, wave in enumerate(bit_waves):
        bit = BITS - 1 - position
        levels = sample_levels(time, wave, times)
        invalid = (levels > LOGIC_LOW * vdd) & (levels < LOGIC_HIGH * vdd)
        if invalid.any():
            first = np.argmax(invalid)
            raise MeasureError(f"CODE{bit} is {levels[first]:.4g} V at "
                               f"{times[first]:.6g} s, not a valid logic level "
                               f"for vdd {vdd:g} V")
        codes += (levels > vdd / 2).astype(int) << bit
    return [int(code) for code in codes]


def _codes(name, codes):
    array = _vector(name, codes)
    if np.any(array != np.round(array)):
        raise MeasureError(f"{name} holds values that are not integers")
    return array.astype(int)


def code_errors(expected, measured):
    expected = _codes("expected codes", expected)
    measured = _codes("measured codes", measured)
    _same_length("expected codes", expected, "measured codes", measured)
    return int(np.count_nonzero(expected != measured))


def largest_deviation(codes, expected_code):
    codes = _codes("codes", codes)
    expected_code = _scalar("expected code", expected_code)
    return int(np.max(np.abs(codes - expected_code)))


def wrong_codes(codes, expected_code):
    codes = _codes("codes", codes)
    expected_code = _scalar("expected code", expected_code)
    return int(np.count_nonzero(codes != expected_code))


# ---------------------------------------------------------------------------
# Analog nodes
# ---------------------------------------------------------------------------

def excursion(time, wave, times):
    """Spread (max minus min) of the wave at the sample times, in volts."""
    levels = sample_levels(time, wave, times)
    return float(levels.max() - levels.min())


def settling_step(time, wave, times, lead):
    """Largest move of the wave over the window before each sample time."""
    lead = _positive("lead", lead)
    time, wave = _waveform(time, wave)
    times = _instants(times, time)
    earlier = _instants(times - lead, time, "sample time minus lead")
    moves = np.interp(times, time, wave) - np.interp(earlier, time, wave)
    return float(np.max(np.abs(moves)))


def window_moves(time, wave, times, lead):
    """Movement (max minus min) of the wave over the window before each sample time."""
    lead = _positive("lead", lead)
    time, wave = _waveform(time, wave)
    times = _instants(times, time)
    _instants(times - lead, time, "sample time minus lead")
    moves = np.empty(times.size)
    for index, end in enumerate(times):
        start = end - lead
        inside = (time > start) & (time < end)
        levels = np.concatenate((np.interp([start, end], time, wave), wave[inside]))
        moves[index] = levels.max() - levels.min()
    return moves


def level_spread(time, wave, times):
    """Spread of the wave at the sample times, and the sample farthest from the median."""
    levels = sample_levels(time, wave, times)
    farthest = int(np.argmax(np.abs(levels - np.median(levels))))
    return float(levels.max() - levels.min()), farthest


def edges_before(time, logic_wave, times, lead, vdd):
    """Mid-supply crossings of a logic wave in the window before each sample time."""
    lead = _positive("lead", lead)
    vdd = _positive("vdd", vdd)
    time, logic_wave = _waveform(time, logic_wave)
    times = _instants(times, time)
    _instants(times - lead, time, "sample time minus lead")
    high = logic_wave > vdd / 2
    crossings = time[1:][high[1:] != high[:-1]]
    return np.array([np.count_nonzero((crossings > end - lead) & (crossings <= end))
                     for end in times], dtype=int)


def worst_code(expected, measured):
    """Index of the code farthest from its expected value, and that distance."""
    expected = _codes("expected codes", expected)
    measured = _codes("measured codes", measured)
    _same_length("expected codes", expected, "measured codes", measured)
    distance = np.abs(measured - expected)
    index = int(np.argmax(distance))
    return index, int(distance[index])


def transitions(sweep, logic_wave, vdd, rising=True):
    """Every sweep value where the logic wave crosses vdd/2 in one direction."""
    sweep = _vector("sweep", sweep)
    wave = _vector("logic wave", logic_wave)
    _same_length("sweep", sweep, "logic wave", wave)
    threshold = _positive("vdd", vdd) / 2

    before, after = wave[:-1], wave[1:]
    if rising:
        crossed = (before < threshold) & (after >= threshold)
    else:
        crossed = (before > threshold) & (after <= threshold)
    index = np.flatnonzero(crossed)
    fraction = (threshold - before[index]) / (after[index] - before[index])
    return sweep[index] + fraction * (sweep[index + 1] - sweep[index])


def transition(sweep, logic_wave, vdd, rising=True):
    """First sweep value where the logic wave crosses vdd/2."""
    found = transitions(sweep, logic_wave, vdd, rising)
    if found.size == 0:
        direction = "rises" if rising else "falls"
        raise MeasureError(f"logic wave never {direction} through vdd/2 "
                           f"({_positive('vdd', vdd) / 2:g} V)")
    return float(found[0])


def fullscale_gain_error_pct(t1, t63, iref):
    """Error of the T1 to T63 span against its ideal of 62 LSB (LSB = iref/20)."""
    t1 = _scalar("t1", t1)
    t63 = _scalar("t63", t63)
    iref = _positive("iref", iref)
    return 100.0 * ((t63 - t1) / (62 * iref / 20) - 1)


# ---------------------------------------------------------------------------
# Loop stability
# ---------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and crossover frequency of a return ratio."""
    frequency = _vector("frequency", frequency)
    gain = _vector("loop gain", loop_gain, complex)
    _same_length("frequency", frequency, "loop gain", gain)
    if frequency.size < 2:
        raise MeasureError("frequency needs at least two points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")
    if magnitude[0] < 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.6g} at the lowest "
                           f"frequency ({frequency[0]:.4g} Hz), below 1")

    # A return ratio in the left half plane at the lowest frequency means
    # the break was measured with the wrong sign, and the margin would be
    # off by 180 degrees.
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain phase is {np.degrees(np.angle(gain[0])):.1f} "
                           "deg at the lowest frequency, so the return ratio "
                           "has the wrong sign for negative feedback")

    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 1")
    index = falls[0]

    # crossover in log frequency
    log_frequency = np.log10(frequency[index:index + 2])
    log_magnitude = np.log10(magnitude[index:index + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    crossover = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at_crossover = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180 + phase_at_crossover), float(crossover)


# ---------------------------------------------------------------------------
# Supply
# ---------------------------------------------------------------------------

def supply_power_uw(time, supply_current, vdd, t_start, t_stop):
    """Mean supply power over the window, in microwatts."""
    time, current = _waveform(time, supply_current, wave_name="supply current")
    vdd = _positive("vdd", vdd)
    t_start = _scalar("start time", t_start)
    t_stop = _scalar("stop time", t_stop)
    if t_stop <= t_start:
        raise MeasureError(f"stop time {t_stop:g} s is not after start time {t_start:g} s")
    _instants([t_start, t_stop], time, "window end")

    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.interp(window, time, current)

    # trapezoidal rule
    charge = np.sum(np.diff(window) * (samples[1:] + samples[:-1])) / 2
    mean_current = charge / (t_stop - t_start)
    return float(mean_current * vdd * 1e6)

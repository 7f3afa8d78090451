# ---------------------------------------------------------------------------
# mismatch.py  Matching figures from the mismatch block benches
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from yelquant.measure import MeasureError, print_figures, read_table

REFERENCE_UNITS = 40
LSB_UNITS       = 2          # half-LSB units in one LSB
IREF            = 10e-6      # A, nominal reference
BIAS_UNITS      = 8          # standing bias of each branch
NODES           = 6
LEVELS          = (16, 32)   # uA, mirror bench inputs
TRIM_CODES      = 16
SWEEP           = "v-sweep"

# Sanity bounds, far outside any mismatch, that catch a failed operating
# point or a miswired bench.
REFERENCE_SPREAD = 0.1       # of the nominal reference
GROUP_SPREAD     = 0.2       # of a group's nominal current
GAIN_SPREAD      = 0.1       # of unity copy gain
STILL_UNITS      = 0.01      # of one unit, for nodes a state must not move


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _value(table, name, path):
    values = np.atleast_1d(table[name])
    if values.ndim != 1 or values.size != 1:
        raise MeasureError(f"{path}: column '{name}' must hold one operating point, "
                           f"not {values.size} values")
    return float(values[0])


def check_reference(current, iref=IREF):
    current = float(current)
    if not math.isfinite(current) or abs(current / iref - 1) > REFERENCE_SPREAD:
        raise MeasureError(f"reference current {current:.6g} A is not within "
                           f"{100 * REFERENCE_SPREAD:g}% of {iref:g} A")
    return current


def unit_current(reference):
    return reference / REFERENCE_UNITS


def lsb(reference):
    return LSB_UNITS * unit_current(reference)


def check_group(name, current, count, reference):
    nominal = count * unit_current(reference)
    if not math.isfinite(current) or abs(current / nominal - 1) > GROUP_SPREAD:
        raise MeasureError(f"{name} carries {current:.6g} A, not within "
                           f"{100 * GROUP_SPREAD:g}% of {count} units ({nominal:.6g} A)")
    return current


def largest_magnitude(values):
    """Index and signed value of the entry farthest from zero."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def unit_error_pct(current, count, reference):
    """Error of one unit estimated from a group: sqrt(count) times the group error."""
    if count < 1:
        raise MeasureError(f"a group needs at least one unit, not {count}")
    error = current / (count * unit_current(reference)) - 1
    return 100 * math.sqrt(count) * error


def matched_errors_pct(currents, count):
    """Unit errors of equal groups against their own mean, free of the reference.

    The 40 reference units' common error enters every group against IREF/40,
    which sqrt(count) scaling lifts to sqrt(count / 40) of a unit for large
    groups. Against the mean of n equal groups it cancels, and the spread is
    rescaled by sqrt(n / (n - 1)) for the mean's own share.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise MeasureError("matching needs two or more equal groups")
    errors = currents / currents.mean() - 1
    return 100 * math.sqrt(count) * math.sqrt(currents.size / (currents.size - 1)) * errors


def copy_gains(input_current, copies):
    input_current = float(input_current)
    if not input_current > 0:
        raise MeasureError(f"input device current {input_current:.6g} A is not positive")
    gains = np.asarray(copies, dtype=float) / input_current
    if gains.size != NODES:
        raise MeasureError(f"expected {NODES} copies, got {gains.size}")
    off = np.flatnonzero(np.abs(gains - 1) > GAIN_SPREAD)
    if off.size:
        copy = NODES - 1 - off[0]
        raise MeasureError(f"copy {copy} has gain {gains[off[0]]:.6g}, not within "
                           f"{100 * GAIN_SPREAD:g}% of 1")
    return gains


def copy_deviations_pct(gains):
    gains = np.asarray(gains, dtype=float)
    return 100 * (gains / gains.mean() - 1)


def trim_figures(codes, currents, reference):
    """Step per code, mid-code current and the 7 to 8 step, all in LSB."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.size != TRIM_CODES or np.any(np.round(codes) != np.arange(TRIM_CODES)):
        raise MeasureError(f"trim data must hold codes 0 to {TRIM_CODES - 1} in order")
    scale = lsb(reference)
    step = (currents[-1] - currents[0]) / (TRIM_CODES - 1) / scale
    if not step > 0:
        raise MeasureError(f"trim current does not rise with the code (step {step:.4g} LSB)")
    middle = TRIM_CODES // 2
    return step, currents[middle] / scale, (currents[middle] - currents[middle - 1]) / scale


def trip_current(sweep, decision, vdd):
    """Current where the decision rises through vdd/2, from a rising sweep."""
    sweep = np.asarray(sweep, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("the sweep must hold two or more rising points")
    threshold = vdd / 2
    high = decision > threshold
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if rising.size != 1 or falling.size != 0:
        raise MeasureError(f"the decision must rise once through {threshold:g} V in the "
                           f"sweep, not {rising.size} times up and {falling.size} down")
    index = rising[0]
    fraction = (threshold - decision[index]) / (decision[index + 1] - decision[index])
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def mirror(folder):
    figures = []
    columns = ["applied", "reference", "input"] + [f"copy{k}" for k in range(NODES - 1, -1, -1)]
    for level in LEVELS:
        path = folder / f"mc_mirror_{level}u.dat"
        table = read_table(path, columns)
        applied = _value(table, "applied", path)
        if abs(applied - level * 1e-6) > 1e-12:
            raise MeasureError(f"{path}: applied input is {applied:.6g} A, not {level} uA")
        check_reference(_value(table, "reference", path))

        # input branch carries the input plus its standing bias
        input_current = _value(table, "input", path)
        if not 0 < input_current - applied < 2 * BIAS_UNITS * IREF / REFERENCE_UNITS:
            raise MeasureError(f"{path}: input device carries {input_current:.6g} A "
                               f"for {applied:.6g} A in")

        gains = copy_gains(input_current,
                           [_value(table, f"copy{k}", path) for k in range(NODES - 1, -1, -1)])
        deviations = copy_deviations_pct(gains)
        for position, deviation in enumerate(deviations):
            figures.append((f"copy{NODES - 1 - position}_{level}u_deviation_pct", deviation))
        _, worst = largest_magnitude(deviations)
        figures.append((f"worst_{level}u_deviation_pct", worst))
        figures.append((f"mean_{level}u_gain_error_pct", 100 * (gains.mean() - 1)))
    return figures


ARRAY_COLUMNS = ["reference", "node5", "node4", "node3", "node2", "node1", "node0",
                 "input", "bias"]


def node_units(node):
    return BIAS_UNITS + 2 ** (node + 1) - 2


def array_groups(states):
    """Group currents from the base state and the five bit states.

    states maps "base" and 1 to 5 to dicts of the ARRAY_COLUMNS currents. Bit
    state j steers bit j into nodes 0 to j-1 and adds injection group j; the
    base state injects group 0 alone.
    """
    base = states["base"]
    reference = base["reference"]
    unit = unit_current(reference)
    groups = [("bias", BIAS_UNITS, base["bias"])]
    groups += [(f"node{node}", node_units(node), base[f"node{node}"])
               for node in range(NODES - 1, -1, -1)]
    groups.append(("inject0", 1, base["input"]))

    for bit in range(1, NODES):
        state = states[bit]
        for node in range(NODES):
            moved = state[f"node{node}"] - base[f"node{node}"]
            if node < bit:
                groups.append((f"weight{bit}_node{node}", 2 ** (bit + 1), moved))
            elif abs(moved) > STILL_UNITS * unit:
                raise MeasureError(f"bit {bit} moves node {node} by {moved:.4g} A, "
                                   "which it does not steer")
        groups.append((f"inject{bit}", 2 ** bit, state["input"] - base["input"]))
        if abs(state["bias"] - base["bias"]) > STILL_UNITS * unit:
            raise MeasureError(f"bit {bit} moves the input bias by "
                               f"{state['bias'] - base['bias']:.4g} A")
    return groups


def array(folder):
    states = {}
    for state in ["base"] + list(range(1, NODES)):
        name = "base" if state == "base" else f"bit{state}"
        path = folder / f"mc_array_{name}.dat"
        table = read_table(path, ARRAY_COLUMNS)
        states[state] = {column: _value(table, column, path) for column in ARRAY_COLUMNS}
    reference = check_reference(states["base"]["reference"])

    figures = []
    large = []
    top = {}
    for name, count, current in array_groups(states):
        check_group(name, current, count, reference)
        error = unit_error_pct(current, count, reference)
        figures.append((f"{name}_lsb", current / lsb(reference)))
        figures.append((f"{name}_unit_pct", error))
        if count >= 32:
            large.append(error)
        if name.startswith(f"weight{NODES - 1}_"):
            top[name] = current
    _, worst = largest_magnitude(large)
    figures.append(("worst_large_unit_pct", worst))

    # bit 5 weights against each other
    matched = matched_errors_pct(list(top.values()), 2 ** NODES)
    figures += [(f"{name}_matched_pct", error) for name, error in zip(top, matched)]
    return figures


def trim(folder):
    path = folder / "mc_trim.dat"
    columns = [SWEEP, "reference"] + [f"trim{k}" for k in range(NODES - 1, -1, -1)]
    table = read_table(path, columns)
    reference = check_reference(table["reference"][0])
    figures = []
    for k in range(NODES - 1, -1, -1):
        step, middle, carry = trim_figures(table[SWEEP], table[f"trim{k}"], reference)
        figures += [(f"trim{k}_step_lsb", step),
                    (f"trim{k}_mid_lsb", middle),
                    (f"trim{k}_carry_lsb", carry)]
    return figures


def comparator(folder):
    path = folder / "mc_comparator.dat"
    columns = [SWEEP, "supply", "reference"] + [f"d{k}" for k in range(NODES - 1, -1, -1)]
    table = read_table(path, columns)
    vdd = float(table["supply"][0])
    if not vdd > 0:
        raise MeasureError(f"{path}: supply {vdd:g} V is not positive")
    reference = check_reference(table["reference"][0])
    figures = []
    trips = []
    for k in range(NODES - 1, -1, -1):
        try:
            trip_na = trip_current(table[SWEEP], table[f"d{k}"], vdd)
        except MeasureError as error:
            raise MeasureError(f"{path}: comparator {k}: {error}") from None
        trips.append(trip_na)
        figures += [(f"comparator{k}_trip_na", trip_na),
                    (f"comparator{k}_trip_lsb", 1e-9 * trip_na / lsb(reference))]
    _, worst = largest_magnitude(trips)
    figures.append(("worst_trip_na", worst))
    return figures


BENCHES = {
    "mc_mirror":     mirror,
    "mc_array":      array,
    "mc_trim":       trim,
    "mc_comparator": comparator,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def data_folder(text):
    folder = text or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no data folder: give --data or set SIGNOFF_DIR")
    if not Path(folder).is_dir():
        raise MeasureError(f"data folder {folder} is not a folder")
    return Path(folder)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yelquant.mismatch",
        description="Print the matching figures of one mismatch bench from "
                    "the data it wrote.")
    parser.add_argument("bench", choices=sorted(BENCHES), metavar="BENCH",
                        help=", ".join(sorted(BENCHES)))
    parser.add_argument("--data", metavar="DIR",
                        help="folder of the bench data (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    return print_figures(f"mismatch {options.bench}",
                         lambda: BENCHES[options.bench](data_folder(options.data)))


if __name__ == "__main__":
    sys.exit(main())

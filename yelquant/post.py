# ---------------------------------------------------------------------------
# post.py  Figures from the ngspice signoff bench data
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from yelquant.measure import (
    MeasureError, code_errors, codes_at, complex_column, conversion_order,
    edges_before, fullscale_gain_error_pct, largest_deviation, level_spread,
    phase_margin, read_table, sample_levels, supply_power_uw, transition,
    transitions, window_moves, worst_code, wrong_codes,
)

CODE_COLUMNS     = ["code5", "code4", "code3", "code2", "code1", "code0"]
DECISION_COLUMNS = ["d5", "d4", "d3", "d2", "d1", "d0"]
BIAS_COLUMNS     = ["vbn", "vcn", "vcp"]
MID_SCALE        = 32
CLOCK_TO_OUT     = 0.1e-6   # s, latch edge to valid register output
GATE_LEAD        = 0.2e-6   # s, settling window of VG before each latch edge
DECISION_LEAD    = 0.3e-6   # s, window before each latch edge that must hold no decision edge
MIDRAIL          = (0.2, 0.8)  # of VDD, a decision between these at a latch edge is unsettled
EDGE_GUARD       = 2e-9     # s, the clock edge itself, which kicks the supply, ends the window
FAR_DISTANCE     = 1.0      # LSB, a code farther than this from its input is far off
INPUT            = "iin"    # input current column of the gain bench

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "g": 1e9, "t": 1e12}
UNITS  = ("", "s", "v", "a", "hz")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

def spice_number(text):
    """Number with an optional SPICE scale factor (2u, 1.8, 500k, 1meg)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix in UNITS:
        return value
    if suffix[0] in SCALES and suffix[1:] in UNITS:
        return value * SCALES[suffix[0]]
    raise argparse.ArgumentTypeError(f"'{text}' is not a number")


def data_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def supply(options):
    if options.vdd is not None:
        value = options.vdd
    else:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            value = spice_number(text)
        except argparse.ArgumentTypeError:
            raise MeasureError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if value <= 0:
        raise MeasureError(f"supply voltage must be positive, not {value:g}")
    return value


def check_timing(options):
    if options.period <= 0:
        raise MeasureError(f"--period must be positive, not {options.period:g}")
    if not 0 <= options.latch < options.period:
        raise MeasureError(f"--latch {options.latch:g} must lie within the period "
                           f"{options.period:g}")


def read_codes(table, edges, vdd):
    bits = [table[name] for name in CODE_COLUMNS]
    return codes_at(table["time"], bits, edges + CLOCK_TO_OUT, vdd)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def convert(options, name="convert.dat"):
    check_timing(options)
    vdd = supply(options)
    columns = ["time"] + CODE_COLUMNS + DECISION_COLUMNS + BIAS_COLUMNS + ["gate", "pin"]
    table = read_table(data_dir() / name, columns)

    order = conversion_order()
    edges = options.offset + np.arange(len(order)) * options.period + options.latch
    codes = read_codes(table, edges, vdd)
    print("codes read: " + " ".join(str(code) for code in codes))
    return conversion_figures(order, codes, table, edges, vdd) + pin_figures(order, table, edges)


def pin_figures(inputs, table, edges):
    """Range of the input pin voltage over the latch edges, with its inputs."""
    levels = sample_levels(table["time"], table["pin"], edges)
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    return [("pin_low_v",        float(levels[low])),
            ("pin_low_input_lsb",  inputs[low]),
            ("pin_high_v",       float(levels[high])),
            ("pin_high_input_lsb", inputs[high])]


def conversion_figures(inputs, codes, table, edges, vdd):
    """Codes, late decisions and bias monitors, each with the input at its peak."""
    time = table["time"]
    figures = [("code_errors", code_errors(inputs, codes))]

    worst, distance = worst_code(inputs, codes)
    figures.append(("worst_input_lsb", inputs[worst] if distance else -1))
    figures.append(("worst_distance_lsb", distance))

    figures += decision_figures(inputs, table, edges, vdd)

    # The clock edge starts 0.5 ns before the latch time and kicks VG through
    # the supply, after the decisions are already held, so it is left out.
    moves = window_moves(time, table["gate"], edges - EDGE_GUARD, GATE_LEAD)
    figures.append(("gate_settling_mv", 1e3 * float(moves.max())))
    figures.append(("gate_settling_input_lsb", inputs[int(np.argmax(moves))]))

    for column in BIAS_COLUMNS:
        spread, farthest = level_spread(time, table[column], edges)
        figures.append((f"{column}_excursion_mv", 1e3 * spread))
        figures.append((f"{column}_input_lsb", inputs[farthest]))
    return figures


def convert_fast(options):
    return convert(options, "convert_fast.dat")


def decision_figures(inputs, table, edges, vdd):
    """Late decision edges and decisions between the rails, each with the input at its peak."""
    time = table["time"]
    late = sum(edges_before(time, table[column], edges, DECISION_LEAD, vdd)
               for column in DECISION_COLUMNS)
    figures = [("late_edges", int(late.sum())),
               ("late_edges_input_lsb", inputs[int(np.argmax(late))] if late.any() else -1)]

    # a flop that samples a decision resting between the rails may read either way
    levels = np.array([sample_levels(time, table[column], edges) for column in DECISION_COLUMNS])
    resting = ((levels > MIDRAIL[0] * vdd) & (levels < MIDRAIL[1] * vdd)).sum(axis=0)
    figures += [("midrail_decisions", int(resting.sum())),
                ("midrail_input_lsb", inputs[int(np.argmax(resting))] if resting.any() else -1)]
    return figures


def far_figures(inputs, codes):
    """Codes more than FAR_DISTANCE from fractional inputs, with the farthest."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.ndim != 1 or inputs.size == 0:
        raise MeasureError(f"{codes.size} codes read for {inputs.size} inputs")
    distance = np.abs(codes - inputs)
    worst = int(np.argmax(distance))
    far = int(np.count_nonzero(distance > FAR_DISTANCE))
    return [("far_codes",        far),
            ("far_input_lsb",    float(inputs[worst]) if far else -1),
            ("far_distance_lsb", float(distance[worst]))]


def ripple(options):
    check_timing(options)
    if options.count < 1:
        raise MeasureError(f"--count must be at least 1, not {options.count}")
    vdd = supply(options)
    table = read_table(data_dir() / "ripple.dat", ["time"] + CODE_COLUMNS)

    edges = options.offset + np.arange(options.count) * options.period + options.latch
    codes = read_codes(table, edges, vdd)
    return [
        ("code_deviation_lsb", largest_deviation(codes, MID_SCALE)),
        ("codes_read",         len(codes)),
    ]


def startup(options):
    check_timing(options)
    if options.stop <= options.start:
        raise MeasureError(f"--to {options.stop:g} is not after --from {options.start:g}")
    vdd = supply(options)
    table = read_table(data_dir() / "startup.dat", ["time"] + CODE_COLUMNS)

    # Edges on the window bounds count, so allow for rounding of the bounds.
    slack = 1e-6
    first = max(0, math.ceil((options.start - options.latch) / options.period - slack))
    last = math.floor((options.stop - options.latch) / options.period + slack)
    if last < first:
        raise MeasureError(f"no latch edge between {options.start:g} s and {options.stop:g} s")
    edges = np.arange(first, last + 1) * options.period + options.latch

    codes = read_codes(table, edges, vdd)
    return [
        ("wrong_codes", wrong_codes(codes, MID_SCALE)),
        ("codes_read",  len(codes)),
    ]


def power(options):
    vdd = supply(options)
    table = read_table(data_dir() / "power.dat", ["time", "supply_current"])
    power_uw = supply_power_uw(table["time"], table["supply_current"], vdd,
                               options.start, options.stop)

    # A negative mean means the bench wrote the source branch current
    # unnegated, which would pass the power limit unnoticed.
    if power_uw < 0:
        raise MeasureError(f"mean supply power is negative ({power_uw:.4g} uW), "
                           "supply_current must be positive when drawn")
    return [("supply_uw", power_uw)]


def loop(options):
    table = read_table(data_dir() / "loop.dat", ["frequency", "loop_gain"])
    margin, crossover = phase_margin(table["frequency"], complex_column(table, "loop_gain"))
    return [
        ("phase_margin_deg", margin),
        ("crossover_hz",     crossover),
    ]


def gain(options):
    if options.iref <= 0:
        raise MeasureError(f"--iref must be positive, not {options.iref:g}")
    vdd = supply(options)
    folder = data_dir()

    low = read_table(folder / "gain_low.dat", [INPUT, "d0"])
    t1 = transition(low[INPUT], low["d0"], vdd, rising=True)

    # D0 also rises into code 61 on the way up, and it can flick high while
    # the 61 to 62 transition settles, so T63 is the last D0 rise with D5 to
    # D1 already high, the one after which the code stays at 63.
    upper = ["d5", "d4", "d3", "d2", "d1"]
    high = read_table(folder / "gain_high.dat", [INPUT, "d0"] + upper)
    t63 = None
    for candidate in transitions(high[INPUT], high["d0"], vdd, rising=True):
        levels = [sample_levels(high[INPUT], high[name], candidate)[0] for name in upper]
        if min(levels) > vdd / 2:
            t63 = float(candidate)
    if t63 is None:
        raise MeasureError("gain_high.dat: d0 never rises while d5 to d1 are high")

    return [
        ("t1_ua",               1e6 * t1),
        ("t63_ua",              1e6 * t63),
        ("fullscale_error_pct", fullscale_gain_error_pct(t1, t63, options.iref)),
    ]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m yelquant.post",
        description="Print the figures of one signoff bench from the data "
                    "in $SIGNOFF_DIR. Times and currents take SPICE scale "
                    "factors (2u, 1.8u).")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, run, help_text):
        command = benches.add_parser(name, help=help_text)
        command.set_defaults(run=run)
        return command

    def timing(command):
        command.add_argument("--period", type=spice_number, required=True,
                             metavar="P", help="conversion period, s")
        command.add_argument("--latch", type=spice_number, required=True,
                             metavar="L", help="latch edge after the period start, s")
        command.add_argument("--offset", type=spice_number, default=0.0,
                             metavar="T", help="start of the first period, s")

    def vdd(command):
        command.add_argument("--vdd", type=spice_number, metavar="V",
                             help="supply voltage, V (default $SIGNOFF_VDD)")

    def window(command):
        command.add_argument("--from", dest="start", type=spice_number,
                             required=True, metavar="T0", help="window start, s")
        command.add_argument("--to", dest="stop", type=spice_number,
                             required=True, metavar="T1", help="window end, s")

    for name, run in [("convert", convert), ("convert_fast", convert_fast)]:
        command = bench(name, run, f"code sweep from {name}.dat")
        timing(command)
        vdd(command)

    command = bench("ripple", ripple, "codes at mid-scale with supply ripple")
    timing(command)
    command.add_argument("--count", type=int, required=True, metavar="N",
                         help="number of latch edges")
    vdd(command)

    command = bench("startup", startup, "codes at mid-scale after power-up")
    timing(command)
    window(command)
    vdd(command)

    command = bench("power", power, "mean supply power")
    window(command)
    vdd(command)

    bench("loop", loop, "phase margin of the input loop")

    command = bench("gain", gain, "full-scale gain from the transition sweeps")
    command.add_argument("--iref", type=spice_number, required=True, metavar="I",
                         help="reference current, A")
    vdd(command)
    return top


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(arguments=None):
    options = parser().parse_args(arguments)
    try:
        figures = options.run(options)
    except MeasureError as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

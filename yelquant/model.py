# ---------------------------------------------------------------------------
# model.py  Model parameters from the block benches, model linearity
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from yelquant.measure import MeasureError, print_figures, read_table, run_folder

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import model_states  # noqa: E402

NODES       = 6
CODES       = 16
MIDDLE      = 8
IREF        = 10e-6               # A, nominal reference
LSB         = IREF / 20           # A
UNIT        = IREF / 40           # A, half-LSB unit
FULL        = model_states.FULL   # A, input of the gain state
WINDOW      = 2e-6                # s, averaged at the end of each state
SWEEP_STEPS = 1000                # model sweep steps a LSB
TRANSITIONS = 63

# Sanity bounds, far outside any mismatch, that catch a failed run or a
# miswired bench.
REFERENCE_SPREAD = 0.1            # of the nominal reference
GAIN_SPREAD      = 0.05           # of unity copy gain
GROUP_SPREAD     = 0.2            # of a group's nominal current
TRIP_SPREAD      = 1.0            # LSB from a trip's nominal value
DRIFT            = 2e-9           # A, change over the last two windows of a state
DELAY_RANGE      = (1e-9, 1e-6)   # s
HYSTERESIS_LIMIT = LSB / 16       # A, the step of the trim

RTL = ["rtl/yelquant_register.sv", "rtl/yelquant_calibration.sv", "rtl/yelquant_logic.sv",
       "model/yelquant_model.sv", "benches/model_tb.sv"]

ERROR_LINE = re.compile(r"\berror\b|no such vector|not available|failed", re.IGNORECASE)

# ngspice reports a failed gmin or source stepping step and goes on to the
# next method; if every method fails, its own error lines follow.
STEPPING_LINE = re.compile(r"^\s*warning: .*stepping failed\s*$", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Nominal values
# ---------------------------------------------------------------------------

def nominal_trip(node, code):
    """Design threshold of a node, in A, at a trim code."""
    return UNIT * (2 ** (node + 1) - 1 + (code - MIDDLE) / 8)


def nominal_weight(bit):
    return UNIT * 2 ** (bit + 1)


def nominal_injection(group):
    return UNIT * 2 ** group


def check_near(name, value, nominal, spread):
    if not math.isfinite(value) or abs(value - nominal) > spread:
        raise MeasureError(f"{name} is {value:.6g}, not within {spread:.3g} of {nominal:.6g}")
    return value


# ---------------------------------------------------------------------------
# Block bench results
# ---------------------------------------------------------------------------

def state_levels(table):
    """Mean of every column over the last WINDOW of each state.

    Returns a dict from state name to a dict of column means. A state that
    still drifts by more than DRIFT between its last two windows fails.
    """
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("state data must hold a rising time axis")
    names = [name for name in table if name != "time"]
    levels = {}
    for (name, *_), (start, end) in zip(model_states.states(), model_states.segments()):
        if time[-1] < end - 1e-12:
            raise MeasureError(f"state data ends at {time[-1]:.6g} s, before state "
                               f"{name} ends at {end:.6g} s")
        means = {}
        for column in names:
            wave = np.asarray(table[column], dtype=float)
            last = _mean(time, wave, end - WINDOW, end)
            before = _mean(time, wave, end - 2 * WINDOW, end - WINDOW)
            if column.startswith("node") and abs(last - before) > DRIFT:
                raise MeasureError(f"{column} still moves by {last - before:.3g} A "
                                   f"at the end of state {name}")
            means[column] = last
        levels[name] = means
    return levels


def _mean(time, wave, start, end):
    """Time average of a waveform from start to end, linear between points."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, wave)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (end - start))


def trim_states():
    """State that holds each measured trim code, mid-code in the base state."""
    states = {code: f"trim{code}" for code in model_states.CODES}
    states[MIDDLE] = "base"
    return states


def trim_trips(measured):
    """Trip at every trim code from the trips at the measured codes.

    The DAC's bit branches are separate current sinks into the node
    cascode's source, so the trip at any code is the trip at code 0 plus a
    step for each bit set. The measured codes must fix the five terms.
    """
    codes = sorted(measured)
    design = np.array([[1.0] + [(code >> bit) & 1 for bit in range(model_states.TRIM_BITS)]
                       for code in codes])
    if len(codes) != design.shape[1] or abs(np.linalg.det(design)) < 0.5:
        raise MeasureError(f"trim codes {codes} do not fix code 0 and every bit")
    terms = np.linalg.solve(design, np.array([measured[code] for code in codes]))
    return {code: float(terms[0] + sum(terms[bit + 1] for bit in range(model_states.TRIM_BITS)
                                       if (code >> bit) & 1))
            for code in range(CODES)}


def parameters(levels, delays, hysteresis):
    """Model parameters from the state levels, the comparator delays and hysteresis.

    Each node column is the current that the node pushes into its holding
    source at the comparator's trip voltage. With the input IIN measured at
    the pin, node k pushes g_k IIN + c_k - S_k, so the copy gain is the slope
    against the input and trip k at code C is g_k IIN - node_k at that code,
    the copy current (beyond its share at no input) that brings the node to
    its trip point.
    """
    base = levels["base"]
    reference = check_near("reference current", base["reference"], IREF,
                           REFERENCE_SPREAD * IREF)
    values = {"reference": reference}

    # copy gains
    applied = levels["input"]["input"] - base["input"]
    check_near("input step", applied, FULL, 0.01 * FULL)
    gains = {}
    for node in range(NODES):
        column = f"node{node}"
        gains[node] = (levels["input"][column] - base[column]) / applied
        values[f"copy_gain_{node}"] = check_near(f"copy gain {node}", gains[node], 1.0,
                                                 GAIN_SPREAD)

    # hysteresis at each node
    for node in range(NODES):
        width = hysteresis[node]
        if not 0 < width < HYSTERESIS_LIMIT:
            raise MeasureError(f"hysteresis of comparator {node} is {width:.4g} A, outside "
                               f"0 to {HYSTERESIS_LIMIT:g} A")
        values[f"hysteresis_{node}"] = width

    # trips against trim code, each code the sum of its bits. The deck holds
    # each decision low, so a level is the rising trip, and the model's trip
    # is the middle of its hysteresis.
    for node in range(NODES):
        measured = {code: gains[node] * levels[name]["input"] - levels[name][f"node{node}"]
                    for code, name in trim_states().items()}
        for code, trip in trim_trips(measured).items():
            values[f"trip_{node}_{code}"] = check_near(
                f"trip {node} at code {code}", trip - hysteresis[node] / 2,
                nominal_trip(node, code), TRIP_SPREAD * LSB)

    # steered weights
    for bit in range(1, NODES):
        state = levels[f"bit{bit}"]
        for node in range(NODES):
            moved = base[f"node{node}"] - state[f"node{node}"]
            if node < bit:
                values[f"weight_{bit}_{node}"] = check_near(
                    f"weight of bit {bit} at node {node}", moved, nominal_weight(bit),
                    GROUP_SPREAD * nominal_weight(bit))
            elif abs(moved) > 0.01 * UNIT:
                raise MeasureError(f"bit {bit} moves node {node} by {moved:.4g} A, "
                                   "which it does not steer")

    # injection groups, input-referred through each copy and averaged
    isolated = levels["cal"]
    for group in range(NODES):
        state = levels[f"inject{group}"]
        referred = [(state[f"node{node}"] - isolated[f"node{node}"]) / gains[node]
                    for node in range(NODES)]
        values[f"injection_{group}"] = check_near(
            f"injection group {group}", float(np.mean(referred)), nominal_injection(group),
            GROUP_SPREAD * nominal_injection(group))

    # decision delays
    for node in range(NODES):
        delay = delays[node]
        if not DELAY_RANGE[0] <= delay <= DELAY_RANGE[1]:
            raise MeasureError(f"delay of comparator {node} is {delay:.4g} s, outside "
                               f"{DELAY_RANGE[0]:g} to {DELAY_RANGE[1]:g} s")
        values[f"delay_{node}"] = delay

    return values


def comparator_delays(printed, step_up=0.0, step_down=0.0, edge=model_states.EDGE):
    """Mean of the rise and fall delay of each comparator, from the edge middles."""
    delays = {}
    for node in (NODES - 1, 0):
        if _printed(printed, f"low_before_{node}") > 0.1 * _printed(printed, "supply"):
            raise MeasureError(f"comparator {node} is not low before its step")
    for node in range(NODES):
        rise = _printed(printed, f"rise_{node}") - (step_up + edge / 2)
        fall = _printed(printed, f"fall_{node}") - (step_down + edge / 2)
        if rise <= 0 or fall <= 0:
            raise MeasureError(f"comparator {node} decides before its step "
                               f"(rise {rise:.3g} s, fall {fall:.3g} s)")
        delays[node] = (rise + fall) / 2
    return delays


def comparator_hysteresis(printed):
    """Hysteresis of each comparator, the sum of its two feedback currents."""
    return {node: _printed(printed, f"hysteresis_{node}") for node in range(NODES)}


def _printed(printed, name):
    if name not in printed:
        raise MeasureError(f"the bench printed no value for {name}")
    return printed[name]


def read_printed(text):
    """name = number lines of a bench log, as a dict."""
    printed = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"bench line '{line.strip()}' holds no number") from None
        printed[match.group(1).lower()] = value
    return printed


def write_parameters(path, values):
    lines = ["# model parameters from benches/model_blocks.sp",
             f"{'reference':<16}{values['reference']:.9g}"]
    for node in range(NODES - 1, -1, -1):
        lines.append(f"{'copy_gain_' + str(node):<16}{values[f'copy_gain_{node}']:.9g}")
    for node in range(NODES - 1, -1, -1):
        for code in range(CODES):
            name = f"trip_{node}_{code}"
            lines.append(f"{name:<16}{values[name]:.9g}")
    for bit in range(NODES - 1, 0, -1):
        for node in range(bit - 1, -1, -1):
            name = f"weight_{bit}_{node}"
            lines.append(f"{name:<16}{values[name]:.9g}")
    for group in range(NODES - 1, -1, -1):
        lines.append(f"{'injection_' + str(group):<16}{values[f'injection_{group}']:.9g}")
    for node in range(NODES - 1, -1, -1):
        lines.append(f"{'delay_' + str(node):<16}{values[f'delay_{node}']:.9g}")
    for node in range(NODES - 1, -1, -1):
        lines.append(f"{'hysteresis_' + str(node):<16}{values[f'hysteresis_{node}']:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def transitions_from_codes(changes, steps=SWEEP_STEPS, falling=False):
    """Transition points T1 to T63, in LSB, from a rising or a falling sweep.

    changes lists (step, code) each time the code read changed, in the
    order of the sweep. On the way up Tn is the middle of the first step at
    which the code reaches n or more, and on the way down the middle of the
    last step before it drops below n. A missing code shares its transition
    with the next one.
    """
    if not changes:
        raise MeasureError("the sweep read no codes")
    start = changes[0][0]
    direction = "falling" if falling else "rising"
    points = []
    for n in range(1, TRANSITIONS + 1):
        if falling:
            reached = [step for step, code in changes if code < n]
        else:
            reached = [step for step, code in changes if code >= n]
        if not reached:
            raise MeasureError(f"the {direction} sweep never crossed code {n}")
        first = max(reached) if falling else min(reached)
        if first == start:
            raise MeasureError(f"the {direction} sweep starts past code {n}")
        points.append((first + 0.5 if falling else first - 0.5) / steps)
    return np.asarray(points)


def linearity_curves(points):
    """DNL of each code and INL of each transition in LSB, endpoint corrected."""
    points = np.asarray(points, dtype=float)
    if points.shape != (TRANSITIONS,) or not np.all(np.isfinite(points)):
        raise MeasureError(f"expected {TRANSITIONS} finite transition points")
    width = (points[-1] - points[0]) / (TRANSITIONS - 1)
    if not width > 0:
        raise MeasureError("the last transition does not lie above the first")
    dnl = np.diff(points) / width - 1
    inl = (points - points[0]) / width - np.arange(TRANSITIONS)
    return dnl, inl


def linearity(points):
    """Largest |DNL| and |INL| in LSB after endpoint offset and gain correction."""
    dnl, inl = linearity_curves(points)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def rms_difference(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != (TRANSITIONS,) or second.shape != (TRANSITIONS,):
        raise MeasureError(f"both sets need {TRANSITIONS} transition points")
    return float(np.sqrt(np.mean((first - second) ** 2)))


def read_sweep(text):
    """Calibration cycles, trims and the code changes of the rising and the
    falling sweep printed by benches/model_tb.sv."""
    cycles = None
    trims = None
    rising = []
    falling = None
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields == ["down"]:
            if falling is not None:
                raise MeasureError("the model sweep turned down twice")
            falling = []
            continue
        try:
            if fields[0] == "calibration_cycles" and len(fields) == 2:
                cycles = int(fields[1])
            elif fields[0] == "trims" and len(fields) == 7:
                trims = [int(field) for field in fields[1:]]
            elif fields[0] == "code" and len(fields) == 3:
                change = (int(fields[1]), int(fields[2]))
                (rising if falling is None else falling).append(change)
            elif fields[0] == "end" and len(fields) == 1:
                finished = True
        except ValueError:
            raise MeasureError(f"model sweep line '{line}' is garbled") from None
    if cycles is None or trims is None or falling is None or not finished:
        raise MeasureError("the model sweep did not run to its end")
    return cycles, trims, rising, falling


# ---------------------------------------------------------------------------
# Transistor transitions
# ---------------------------------------------------------------------------

RAMP_START = 20e-6     # s
RAMP_JUMP  = 2e-6      # s, step to the start of a window
RAMP_HOLD  = 8e-6      # s, settling before the ramp
RAMP_TIME  = 100e-6    # s, 0.4 LSB at 2 nA/us
RAMP_SIDE  = 0.2       # LSB either side of the model's transition
RAMP_STOP  = 6960e-6   # s, the agreement deck's run length


def window_times(n):
    """Start of the jump and start and end of the ramp of window n, in s."""
    start = RAMP_START + (n - 1) * (RAMP_JUMP + RAMP_HOLD + RAMP_TIME)
    return start, start + RAMP_JUMP + RAMP_HOLD, start + RAMP_JUMP + RAMP_HOLD + RAMP_TIME


def ramp_source(points):
    """PWL current source line for the agreement deck, from model transitions in LSB."""
    points = np.asarray(points, dtype=float)
    if points.shape != (TRANSITIONS,):
        raise MeasureError(f"expected {TRANSITIONS} transition points for the ramps")
    if window_times(TRANSITIONS)[2] > RAMP_STOP:
        raise MeasureError("the ramps run past the end of the agreement deck")
    pairs = [(0.0, (points[0] - RAMP_SIDE) * LSB)]
    for n, point in enumerate(points, 1):
        jump, ramp, end = window_times(n)
        low, high = (point - RAMP_SIDE) * LSB, (point + RAMP_SIDE) * LSB
        pairs += [(jump, pairs[-1][1]), (jump + RAMP_JUMP, low), (ramp, low), (end, high)]
    text = " ".join(f"{time:.9g} {current:.9g}" for time, current in pairs[1:])
    return f"iin_ramp INPUT VSS pwl(0 {pairs[0][1]:.9g} {text})"


def codes_from_bits(bits, vdd):
    """Codes from D5 to D0 waveforms, each read against vdd / 2."""
    code = np.zeros(np.asarray(bits[0]).shape, dtype=int)
    for wave in bits:
        code = 2 * code + (np.asarray(wave, dtype=float) > vdd / 2)
    return code


def core_transitions(time, current, codes):
    """Transition points in LSB, one from each ramp window.

    In window n the transition is the input at the last rise of the code
    from below n to n or more, halfway between the two points, so that a
    decision that flickers on its way through is read where it settles. A
    window whose code never lies below n, or does not end at n or more,
    fails.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    codes = np.asarray(codes)
    if not (time.shape == current.shape == codes.shape) or time.ndim != 1:
        raise MeasureError("time, input and codes must be vectors of one length")
    points = []
    for n in range(1, TRANSITIONS + 1):
        _, start, end = window_times(n)
        inside = np.flatnonzero((time >= start) & (time <= end))
        if inside.size < 2:
            raise MeasureError(f"ramp window {n} holds fewer than two points")
        above = codes[inside] >= n
        if above.all() or not above[-1]:
            raise MeasureError(f"transition {n} lies outside its ramp window "
                               f"(codes {codes[inside[0]]} to {codes[inside[-1]]})")
        last = np.flatnonzero(~above[:-1] & above[1:])[-1]
        index = inside[last]
        points.append(0.5 * (current[index] + current[index + 1]) / LSB)
    return np.asarray(points)


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def run_deck(folder, deck, name, extra=()):
    """Run a bench deck in folder with the sign-off header and netlist."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    lines = Path(deck).read_text().splitlines()
    lines = [re.sub(r"^\.include ((?:spice|benches)/\S+)",
                    lambda match: f".include {ROOT / match.group(1)}", line) for line in lines]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])
    run = folder / f"{name}.sp"
    run.write_text(text + "\n")
    for path in extra:
        shutil.copy(path, folder)
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    error = first_error(log)
    if error:
        raise MeasureError(f"{name}: {error}")
    return log


def first_error(log):
    """The first line of an ngspice log that reports an error, or None."""
    for line in log.splitlines():
        if ERROR_LINE.search(line) and not STEPPING_LINE.match(line):
            return line.strip()
    return None


def block_parameters(folder):
    """Run the block deck and return the model parameters and trip voltages."""
    log = run_deck(folder, BENCHES / "model_blocks.sp", "model_blocks",
                   extra=[BENCHES / "model_states.inc"])
    printed = read_printed(log)
    trip_voltages = [_printed(printed, f"trip_voltage_{node}") for node in range(NODES)]
    levels = state_levels(read_table(folder / "model_states.dat"))
    delays = comparator_delays(printed)
    return parameters(levels, delays, comparator_hysteresis(printed)), trip_voltages


def run_model(folder, calibrate, reference):
    """Run the model with the logic in Icarus, and return its sweep.

    The model sees the reference current that reached the core in the block
    bench, which the source impedance holds a little under 10 uA.
    """
    binary = folder / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                            + [str(ROOT / path) for path in RTL],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+cal_en={int(calibrate)}",
                             f"+iref={reference:.9g}"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"model_tb_cal{int(calibrate)}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise MeasureError(f"the model run failed (cal_en={int(calibrate)}): "
                           f"{log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    return read_sweep(log)


def model_transitions(folder, calibrate, reference):
    """Calibration cycles, trims and the rising and falling transition points."""
    cycles, trims, rising, falling = run_model(folder, calibrate, reference)
    return (cycles, trims, transitions_from_codes(rising),
            transitions_from_codes(falling, falling=True))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def model_bench(folder):
    values, trip_voltages = block_parameters(folder)
    write_parameters(folder / "model.par", values)
    figures = []
    _, _, *raw = model_transitions(folder, False, values["reference"])
    cycles, trims, *calibrated = model_transitions(folder, True, values["reference"])

    # each figure the worse of the two directions, then each on its own
    for label, points in (("", calibrated), ("_uncalibrated", raw)):
        (dnl_rising, inl_rising), (dnl_falling, inl_falling) = map(linearity, points)
        figures += [(f"dnl{label}_lsb", max(dnl_rising, dnl_falling)),
                    (f"inl{label}_lsb", max(inl_rising, inl_falling)),
                    (f"dnl{label}_rising_lsb", dnl_rising),
                    (f"dnl{label}_falling_lsb", dnl_falling),
                    (f"inl{label}_rising_lsb", inl_rising),
                    (f"inl{label}_falling_lsb", inl_falling)]
    figures += [("calibration_cycles", cycles)]
    figures += [(f"trim{node}_code", code) for node, code in zip(range(NODES - 1, -1, -1), trims)]
    figures += [(f"copy{node}_gain_error_pct", 100 * (values[f"copy_gain_{node}"] - 1))
                for node in range(NODES)]
    figures += [(f"trip{node}_mid_error_lsb",
                 (values[f"trip_{node}_{MIDDLE}"] - nominal_trip(node, MIDDLE)) / LSB)
                for node in range(NODES)]
    for node in range(NODES):
        steps = np.diff([values[f"trip_{node}_{code}"] for code in range(CODES)]) / LSB
        figures += [(f"trim{node}_step_lsb", float(np.mean(steps))),
                    (f"trim{node}_largest_step_lsb", float(np.max(steps)))]
    figures += [(f"delay{node}_ns", 1e9 * values[f"delay_{node}"]) for node in range(NODES)]
    figures += [(f"hysteresis{node}_na", 1e9 * values[f"hysteresis_{node}"])
                for node in range(NODES)]
    figures += [(f"trip_voltage{node}_v", voltage) for node, voltage in enumerate(trip_voltages)]
    return figures


def agreement_bench(folder):
    values, _ = block_parameters(folder)
    write_parameters(folder / "model.par", values)
    _, _, model_points, _ = model_transitions(folder, False, values["reference"])
    (folder / "agreement_ramp.inc").write_text(ramp_source(model_points) + "\n")
    run_deck(folder, BENCHES / "agreement.sp", "agreement")
    table = read_table(folder / "agreement.dat", ["time", "supply", "input"]
                       + [f"d{bit}" for bit in range(NODES - 1, -1, -1)])
    vdd = float(np.median(table["supply"]))
    codes = codes_from_bits([table[f"d{bit}"] for bit in range(NODES - 1, -1, -1)], vdd)
    core_points = core_transitions(table["time"], table["input"], codes)
    np.savetxt(folder / "agreement_points.txt", np.column_stack([model_points, core_points]),
               header="model_lsb core_lsb")
    difference = model_points - core_points
    worst = int(np.argmax(np.abs(difference)))
    return [("rms_lsb", rms_difference(model_points, core_points)),
            ("mean_lsb", float(np.mean(difference))),
            ("worst_lsb", float(difference[worst])),
            ("worst_transition", worst + 1),
            ("core_dnl_lsb", linearity(core_points)[0]),
            ("core_inl_lsb", linearity(core_points)[1]),
            ("model_dnl_lsb", linearity(model_points)[0])]


BENCHES_RUN = {"model": model_bench, "agreement": agreement_bench}


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yelquant.model",
        description="Run the model's block benches for one corner and sample, then "
                    "the model with the calibration logic, and print its linearity "
                    "(model), or its agreement with the transistor core (agreement).")
    parser.add_argument("bench", choices=sorted(BENCHES_RUN), metavar="BENCH",
                        help=", ".join(sorted(BENCHES_RUN)))
    options = parser.parse_args(arguments)
    return print_figures(f"model {options.bench}",
                         lambda: BENCHES_RUN[options.bench](run_folder()))


if __name__ == "__main__":
    sys.exit(main())

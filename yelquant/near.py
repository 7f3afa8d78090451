# ---------------------------------------------------------------------------
# near.py  Near-threshold bench on the transitions its run finds
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from yelquant.measure import MeasureError, print_figures, read_table, run_folder, transitions
from yelquant.model import BENCHES, ROOT, run_deck
from yelquant.post import (
    CODE_COLUMNS, DECISION_COLUMNS, decision_figures, far_figures, read_codes, supply,
)

DECK     = BENCHES / "near.sp"
REGISTER = ROOT / "spice" / "yelquant_register_cosim.spice"
IMAGE    = ROOT / "build" / "logic" / "yelquant_register.vvp"

LSB     = 0.5e-6
TOP     = 63
EDGE    = 20e-9      # s, input step edge
NA_US   = 1e-3       # A/s in 1 nA/us

# nominal transition of each bit with every higher bit 0, LSB
NOMINAL = {5: 31.5, 4: 15.5, 3: 7.5, 2: 3.5}

# A falling decision lags a ramp far more than a rising one. For bit 5 at tt
# a held input brought D5 down at 31.41 LSB, a 20 nA/us ramp at 31.27 and a
# 2 nA/us ramp at 31.39, while D5 rose at 31.445, 31.46 and 31.45. So a fast
# ramp up only places a slow ramp up and down, which gives the transitions.
COARSE_BELOW = 0.45      # LSB under the nominal transition
COARSE_ABOVE = 0.15      # LSB over it
COARSE_RATE  = 20        # nA/us
# The search runs start from no input, because at ss_cold no method found
# the operating point at 31.05 LSB. They ramp to their first level in 1 us,
# since a 0.2 us rise overshot the bit 5 trip at tt and D5 took 1.8 us to fall.
SEARCH_RISE  = 1e-6      # s
SEARCH_SETTLE  = 3e-6      # s
FINE_START   = 60        # nA under the coarse rising transition
FINE_BELOW   = 20        # nA, slow window under the coarse rising transition
FINE_ABOVE   = 4         # nA, and over it
FINE_DOWN    = 60        # nA, slow window on the way down, under the turn
FINE_RATE    = 2         # nA/us
SEARCH_TAIL  = 1e-6      # s, held at the end for a late fall

# step cases
OFFSETS    = (2, 5, 10, 20)   # nA either side of the found transition
HOLD       = 1e-6             # s at the start code before the step
LATCH      = 1.8e-6           # s from the step to the latch edge
AFTER      = 0.2e-6           # s from the latch edge to the next case
CASE_START  = 0.5e-6           # s before the first case
RELEASE    = 0.5e-6           # s, RST_N rises in near.sp
# The register's reset synchroniser holds the codes at 0 until its second
# clock edge, so two edges that nothing judges come before the first case.
FLUSH      = (0.1e-6, 0.6e-6) # s after RELEASE

# slow ramp, bits 5 and 4
RAMP_BITS   = (5, 4)
RAMP_RATE   = 2               # nA/us
PERIOD      = 2e-6            # s, 500 kS/s

# supply ripple, bit 5
RIPPLE_BITS    = (5,)
RIPPLE         = 0.05         # V peak
RIPPLE_HZ      = 2e6
RIPPLE_SIDE    = 0.1          # LSB under the rising transition
RIPPLE_LATCHES = 4
# a quarter of a ripple cycle more than the period, so the edges see four phases
RIPPLE_PERIOD  = PERIOD + 0.25 / RIPPLE_HZ

CLOCK_EDGE = 1e-9             # s
CLOCK_HIGH = 1e-6             # s


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

@dataclass
class Stimulus:
    """Input corners (s, LSB), latch edges with the input each one judges, run length."""
    points: list
    latches: list = field(default_factory=list)
    flush: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    ripple_start: float = None
    stop: float = 0.0

    def input_at(self, times):
        corners, levels = zip(*self.points)
        return np.interp(times, corners, levels)

    def step(self, time, level):
        self.points += [(time, self.points[-1][1]), (time + EDGE, level)]

    def ramp(self, time, level):
        self.points.append((time, level))

    def latch(self, time, level=None):
        self.latches.append(time)
        self.inputs.append(float(self.input_at(time)) if level is None else level)


def rate_time(span_na, rate):
    return span_na * 1e-9 / (rate * NA_US)


def coarse_stimulus(bit):
    """Settling at the bottom, then up through the nominal transition."""
    low = NOMINAL[bit] - COARSE_BELOW
    high = NOMINAL[bit] + COARSE_ABOVE
    stimulus = Stimulus([(0.0, 0.0), (SEARCH_RISE, low), (SEARCH_SETTLE, low)])
    end = SEARCH_SETTLE + rate_time((high - low) * LSB * 1e9, COARSE_RATE)
    stimulus.ramp(end, high)
    stimulus.stop = end
    return stimulus


def fine_stimulus(rising):
    """Up through the coarse rising transition and back down, slowly near each.

    Returns the stimulus and the start and end of each slow window.
    """
    nano = 1e-9 / LSB
    bottom = rising - FINE_START * nano
    stimulus = Stimulus([(0.0, 0.0), (SEARCH_RISE, bottom), (SEARCH_SETTLE, bottom)])
    start = SEARCH_SETTLE + rate_time(FINE_START - FINE_BELOW, COARSE_RATE)
    turn = start + rate_time(FINE_BELOW + FINE_ABOVE, FINE_RATE)
    end = turn + rate_time(FINE_DOWN, FINE_RATE)
    stimulus.ramp(start, rising - FINE_BELOW * nano)
    stimulus.ramp(turn, rising + FINE_ABOVE * nano)
    stimulus.ramp(end, rising + (FINE_ABOVE - FINE_DOWN) * nano)
    stimulus.points.append((end + SEARCH_TAIL, stimulus.points[-1][1]))
    stimulus.stop = end + SEARCH_TAIL
    return stimulus, (start, turn, end + SEARCH_TAIL)


def coarse_transition(time, decision, stimulus, vdd):
    """Input in LSB where the decision first rises on the fast ramp, after the
    time in which the core settles from its rise out of no input."""
    time = np.asarray(time, dtype=float)
    settled = time >= SEARCH_SETTLE
    found = transitions(stimulus.input_at(time[settled]), np.asarray(decision)[settled],
                        vdd, True)
    if found.size == 0:
        raise MeasureError("the decision never rises on the fast ramp")
    return float(found[0])


def found_transitions(time, decision, stimulus, windows, vdd):
    """Inputs in LSB where the decision last rises on the slow way up and last
    falls on the way down. A rise between the settling time and the slow window fails."""
    time = np.asarray(time, dtype=float)
    decision = np.asarray(decision, dtype=float)
    start, turn, end = windows
    sweep = stimulus.input_at(time)
    early = (time >= SEARCH_SETTLE) & (time < start)
    if np.any(decision[early] > vdd / 2):
        raise MeasureError("the decision is high before the slow ramp up")
    up = (time >= start) & (time <= turn)
    down = (time >= turn) & (time <= end)
    rising = transitions(sweep[up], decision[up], vdd, True)
    if rising.size == 0:
        raise MeasureError("the decision never rises on the slow ramp up")
    falling = transitions(sweep[down], decision[down], vdd, False)
    if falling.size == 0:
        raise MeasureError("the decision never falls on the way down")
    return float(rising[-1]), float(falling[-1])


def step_cases(up, down):
    """(start, target) in LSB: from 0 to either side of up, from 63 to either side of down."""
    cases = []
    for offset in OFFSETS:
        for sign in (-1, 1):
            shift = sign * offset * 1e-9 / LSB
            cases += [(0, up + shift), (TOP, down + shift)]
    return cases


def ramp_turn(hysteresis):
    """Overshoot in nA past the rising transition that puts the falling one midway
    between latch edges, as the rising one is, with a latch edge on the way up."""
    step = RAMP_RATE * PERIOD * 1e6
    periods = math.ceil(hysteresis / step + 1 - 1e-9)
    return (periods * step - hysteresis) / 2


def case_stimulus(bit, up, down):
    """Step cases, then the slow ramp and the ripple case where the bit has them."""
    first = step_cases(up, down)[0][0]
    stimulus = Stimulus([(0.0, first)], flush=[RELEASE + delay for delay in FLUSH])
    time = CASE_START
    for start, target in step_cases(up, down):
        stimulus.step(time, start)
        stimulus.step(time + HOLD, target)
        stimulus.latch(time + HOLD + LATCH, target)
        time += HOLD + LATCH + AFTER

    # The ramp starts from a step out of 0, so the decision starts low, and
    # crosses each found transition midway between two latch edges.
    if bit in RAMP_BITS:
        rate = RAMP_RATE * NA_US
        approach = rate * (LATCH + PERIOD / 2)
        turn = ramp_turn((up - down) * LSB * 1e9)
        stimulus.step(time, 0)
        start = time + HOLD
        stimulus.step(start - EDGE, up - approach / LSB)
        rising = start + approach / rate
        peak = rising + turn * 1e-9 / rate
        falling = peak + (turn * 1e-9 + (up - down) * LSB) / rate
        end = falling + PERIOD / 2 + AFTER
        stimulus.ramp(peak, up + turn * 1e-9 / LSB)
        stimulus.ramp(end, down - (end - falling) * rate / LSB)
        edge = start + LATCH
        while edge < end:
            stimulus.latch(edge)
            edge += PERIOD
        time = end

    if bit in RIPPLE_BITS:
        level = up - RIPPLE_SIDE
        stimulus.step(time, level)
        stimulus.ripple_start = time
        for index in range(RIPPLE_LATCHES):
            stimulus.latch(time + LATCH + index * RIPPLE_PERIOD, level)
        time += LATCH + (RIPPLE_LATCHES - 1) * RIPPLE_PERIOD + AFTER

    stimulus.points.append((time, stimulus.points[-1][1]))
    stimulus.stop = time
    return stimulus


def run_include(stimulus):
    """Supply, input, clock and run length for near.sp."""
    if stimulus.ripple_start is None:
        supply_line = "vsupply  VSUP 0 dc {vdd}"
    else:
        supply_line = (f"vsupply  VSUP 0 sin({{vdd}} {RIPPLE:g} {RIPPLE_HZ:g} "
                       f"{stimulus.ripple_start:.9g})")
    current = " ".join(f"{time:.9g} {level * LSB:.9g}" for time, level in stimulus.points)
    edges = sorted(stimulus.flush + stimulus.latches)
    if edges:
        corners = [(0.0, "0")]
        for edge, following in zip(edges, edges[1:] + [math.inf]):
            rise = edge - CLOCK_EDGE / 2
            fall = rise + min(CLOCK_HIGH, (following - edge) / 2)
            corners += [(rise, "0"), (rise + CLOCK_EDGE, "{vdd}"),
                        (fall, "{vdd}"), (fall + CLOCK_EDGE, "0")]
        clock = "vclock   CLKS 0 pwl(" + " ".join(f"{time:.9g} {level}"
                                                  for time, level in corners) + ")"
    else:
        clock = "vclock   CLKS 0 dc 0"
    return "\n".join([supply_line, f"iin_step IIN VSS pwl({current})", clock,
                      f".csparam stop={stimulus.stop:.9g}"]) + "\n"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def case_figures(table, stimulus, vdd):
    """Far codes, late edges and decisions between the rails over every latch edge."""
    edges = np.asarray(stimulus.latches)
    codes = read_codes(table, edges, vdd)
    return far_figures(stimulus.inputs, codes) + decision_figures(
        stimulus.inputs, table, edges, vdd) + [("codes_read", len(codes))]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(folder, name, stimulus):
    (folder / "near_run.inc").write_text(run_include(stimulus))
    run_deck(folder, DECK, name)
    data = folder / f"{name}.dat"
    (folder / "near.dat").replace(data)
    return read_table(data, ["time"] + CODE_COLUMNS + DECISION_COLUMNS)


def prepare(folder):
    """Register netlist and Icarus image for the deck, in the run's folder."""
    if not IMAGE.is_file():
        raise MeasureError(f"{IMAGE}: no such file (make logic)")
    link = folder / "register.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)
    text = REGISTER.read_text()
    if "$ROOT/build/logic/yelquant_register.vvp" not in text:
        raise MeasureError(f"{REGISTER} no longer names the register image")
    (folder / "near_register.spice").write_text(
        text.replace("$ROOT/build/logic/yelquant_register.vvp", "./register.vvp"))


def bench(folder, bit, vdd):
    prepare(folder)
    column = DECISION_COLUMNS[5 - bit]

    coarse = coarse_stimulus(bit)
    table = simulate(folder, "near_coarse", coarse)
    rising = coarse_transition(table["time"], table[column], coarse, vdd)

    fine, windows = fine_stimulus(rising)
    table = simulate(folder, "near_fine", fine)
    up, down = found_transitions(table["time"], table[column], fine, windows, vdd)

    stimulus = case_stimulus(bit, up, down)
    table = simulate(folder, "near_cases", stimulus)
    return [("transition_up_lsb",   up),
            ("transition_down_lsb", down),
            ("hysteresis_na",       (up - down) * LSB * 1e9)] + case_figures(table, stimulus, vdd)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yelquant.near",
        description="Find the transition of one bit at the corner in $SIGNOFF_*, step and "
                    "ramp the input around it, and print the codes and decisions read.")
    parser.add_argument("--bit", type=int, choices=sorted(NOMINAL), required=True)
    parser.add_argument("--vdd", type=float, help="supply voltage, V (default $SIGNOFF_VDD)")
    options = parser.parse_args(arguments)
    return print_figures(f"near {options.bit}",
                         lambda: bench(run_folder(), options.bit, supply(options)))


if __name__ == "__main__":
    sys.exit(main())

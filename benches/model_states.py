#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_states.py  Writes the state sequence of the model parameter bench
# ---------------------------------------------------------------------------
"""Usage: python3 benches/model_states.py

Writes benches/model_states.inc, the PWL sources that step the core of
benches/model_blocks.sp through its states, one segment each, and then
release the nodes for the decision delays.
"""

from pathlib import Path

FULL      = 32e-6    # A, input for the copy gains
EDGE      = 20e-9    # s
BITS      = (1, 2, 3, 4, 5)
GROUPS    = (0, 1, 2, 3, 4, 5)
MIDDLE    = 8
TRIM_BITS = 4

# Each trim code's current is the sum of its bits' currents, so four codes
# and mid-code (the base state) give all sixteen. Every bit switched kicks
# VBN, so each code is one bit from the last and the nodes are released at
# the last code. A bit turned off leaves a slower tail than one turned on,
# so bit 3 is the only one turned off.
CODES        = (0, 1, 3, 7)
RELEASE_CODE = CODES[-1]

# The held nodes settle to 1 nA within 3 us of a steered bit or an injection
# group, 4 us after CAL and 7 to 12 us after a trim bit (tt, extracted
# array). The mirror's return from full-scale input still moved node 5 by
# 3 nA between the last two windows of a 6 us state, so bit 1, which follows
# the input state, is longer. The first state starts from the operating point.
LENGTHS = {"base":  5e-6, "input": 10e-6, "bit1": 12e-6, "bit":   7e-6, "cal":   8e-6,
           "inject": 8e-6, "trim0": 14e-6, "trim1": 18e-6, "trim3": 16e-6, "trim7": 14e-6}

# Delay phase after the last state: the nodes are released with each one
# 0.5 LSB below its nominal threshold, stepped 0.5 LSB above and back.
LSB       = 0.5e-6   # A
SETTLE    = 0.4e-6   # s, released node to its clamp
HIGH_TIME = 0.6e-6   # s, between the up and the down step
TAIL      = 0.4e-6   # s, after the down step


def states():
    """Each measured state as (name, input, trim code, steered bit, CAL, injection group)."""
    sequence = [("base", 0.0, MIDDLE, None, 0, None),
                ("input", FULL, MIDDLE, None, 0, None)]
    sequence += [(f"bit{bit}", 0.0, MIDDLE, bit, 0, None) for bit in BITS]
    sequence.append(("cal", 0.0, MIDDLE, None, 1, None))
    sequence += [(f"inject{group}", 0.0, MIDDLE, None, 1, group) for group in GROUPS]
    sequence += [(f"trim{code}", 0.0, code, None, 0, None) for code in CODES]
    return sequence


RELEASED = ("release", 0.0, RELEASE_CODE, None, 0, None)


def segments():
    """Start and end time of each measured state."""
    times = []
    start = 0.0
    for name, *_ in states():
        length = LENGTHS.get(name, LENGTHS.get(name.rstrip("0123456789")))
        times.append((start, start + length))
        start += length
    return times


def release_time():
    return segments()[-1][1]


def step_times():
    """Up step, down step and end of the delay phase, in s."""
    up = release_time() + SETTLE
    down = up + HIGH_TIME
    return up, down, down + TAIL


def pwl(levels):
    """PWL points holding each level for its segment, with EDGE-long steps.

    levels holds one level for each state and a last one for the release.
    """
    starts = [start for start, _ in segments()] + [release_time()]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(starts[index], levels[index - 1]),
                       (starts[index] + EDGE, levels[index])]
    return " ".join(f"{time:.9g} {value}" for time, value in points)


def logic(values):
    return ["{vdd}" if value else "0" for value in values]


def step_source(node):
    """Current into a released node, from its nominal threshold less 0.5 LSB to more.

    The threshold is taken at the release code, 1/16 LSB a code from mid-code.
    """
    low = (2 ** node - 1 + (RELEASE_CODE - MIDDLE) / 16) * LSB
    high = low + LSB
    release = release_time()
    up, down, _ = step_times()
    points = [(0.0, 0.0), (release, 0.0), (release + EDGE, low), (up, low),
              (up + EDGE, high), (down, high), (down + EDGE, low)]
    text = " ".join(f"{time:.9g} {current:.9g}" for time, current in points)
    return f"istep{node}   VSS N{node} pwl({text})"


def write(path):
    sequence = states() + [RELEASED]
    names = [state[0] for state in sequence]
    up, down, end = step_times()
    lines = ["* " + "-" * 75,
             "* model_states.inc  State sequence of the model parameter bench",
             "* " + "-" * 75,
             "* Written by benches/model_states.py, kept in the project beside it.",
             f"* States from 0 to {release_time() * 1e6:g} us, in order:",
             "* " + " ".join(names[:12]),
             "* " + " ".join(names[12:-1]),
             f"* Nodes released at {release_time() * 1e6:g} us, stepped up at "
             f"{up * 1e6:.6g} us and down at {down * 1e6:.6g} us, end at {end * 1e6:.6g} us.",
             f".csparam release={release_time():.9g}",
             f".csparam step_up={up:.9g}",
             f".csparam step_down={down:.9g}",
             f".csparam quiet={up - SETTLE / 4:.9g}",
             f".csparam stop={end:.9g}",
             ""]
    lines.append(f"iin_state INPUT VSS pwl({pwl([state[1] for state in sequence])})")
    for bit in range(TRIM_BITS - 1, -1, -1):
        levels = logic([(state[2] >> bit) & 1 for state in sequence])
        lines.append(f"vtrim{bit}    TS{bit} 0 pwl({pwl(levels)})")
    for bit in BITS[::-1]:
        high = [state[3] == bit for state in sequence]
        lines.append(f"vd{bit}       D{bit} 0 pwl({pwl(logic(high))})")
        lines.append(f"vdb{bit}      DB{bit} 0 pwl({pwl(logic([not value for value in high]))})")
    for group in GROUPS[::-1]:
        lines.append(f"vinj{group}     INJ{group} 0 "
                     f"pwl({pwl(logic([state[5] == group for state in sequence]))})")
    lines.append(f"vcal      CAL 0 pwl({pwl(logic([state[4] for state in sequence]))})")
    lines.append(f"vhold     HOLD 0 pwl(0 {{vdd}} {release_time():.9g} {{vdd}} "
                 f"{release_time() + EDGE:.9g} 0)")
    for node in range(len(GROUPS) - 1, -1, -1):
        lines.append(step_source(node))
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(Path(__file__).resolve().parent / "model_states.inc")

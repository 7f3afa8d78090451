# ---------------------------------------------------------------------------
# test_near.py  Tests of the near-threshold command bench
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from yelquant.measure import MeasureError
from yelquant.near import (
    FLUSH, HOLD, LATCH, LSB, OFFSETS, PERIOD, RAMP_RATE, RELEASE, RIPPLE_HZ,
    RIPPLE_LATCHES, RIPPLE_SIDE, Stimulus, case_figures, case_stimulus, coarse_stimulus,
    coarse_transition, fine_stimulus, found_transitions, ramp_turn, run_include,
    step_cases,
)
from yelquant.post import far_figures

VDD  = 1.8
UP   = 31.445     # LSB
DOWN = 31.415     # LSB
NANO = 1e-9 / LSB


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def test_step_cases_aim_at_found_transitions():
    cases = step_cases(UP, DOWN)
    assert len(cases) == 16
    rising = sorted(round((target - UP) / NANO, 6) for start, target in cases if start == 0)
    falling = sorted(round((target - DOWN) / NANO, 6) for start, target in cases if start == 63)
    expected = sorted([-offset for offset in OFFSETS] + list(OFFSETS))
    assert rising == expected
    assert falling == expected

    # the start alternates, so no case starts from the target before it
    assert [start for start, _ in cases] == [0, 63] * 8


@pytest.mark.parametrize("bit", [3, 2])
def test_steps_latch_after_each_step(bit):
    stimulus = case_stimulus(bit, UP - 24, DOWN - 24)
    cases = step_cases(UP - 24, DOWN - 24)
    assert len(stimulus.latches) == len(cases)
    assert stimulus.ripple_start is None

    for (start, target), edge, judged in zip(cases, stimulus.latches, stimulus.inputs):
        assert judged == target
        assert stimulus.input_at(edge - LATCH + 0.05e-6) == pytest.approx(target)
        assert stimulus.input_at(edge - LATCH - 0.05e-6) == pytest.approx(start)
        assert stimulus.input_at(edge - LATCH - HOLD + 0.05e-6) == pytest.approx(start)
    assert stimulus.stop > stimulus.latches[-1] + 0.1e-6


def test_ramp_crosses_midway_between_latch_edges():
    stimulus = case_stimulus(4, UP - 16, DOWN - 16)
    edges = np.array(stimulus.latches[16:])
    inputs = np.array(stimulus.inputs[16:])
    assert np.diff(edges) == pytest.approx(PERIOD)
    assert stimulus.input_at(edges) == pytest.approx(inputs)

    # 2 nA/us between the first and last edge, up and then down
    rate = np.abs(np.diff(inputs)) * LSB / PERIOD
    assert rate[0] == pytest.approx(RAMP_RATE * 1e-3)
    assert rate[-1] == pytest.approx(RAMP_RATE * 1e-3)

    # each transition lies 2 nA from the edges either side of it
    rising = (UP - 16 - inputs) / NANO
    falling = (DOWN - 16 - inputs) / NANO
    assert rising[:2] == pytest.approx([2, -2])
    assert falling[-2:] == pytest.approx([-2, 2])
    assert inputs.max() < UP - 16 + 5 * NANO

    # the ramp starts after a step out of 0, so its decision starts low
    assert stimulus.input_at(edges[0] - LATCH - 0.5e-6) == pytest.approx(0)


@pytest.mark.parametrize("hysteresis", [4.0, 12.0, 13.0, 16.5, 30.0])
def test_ramp_turn_puts_falling_transition_on_the_grid(hysteresis):
    turn = ramp_turn(hysteresis)
    step = RAMP_RATE * PERIOD * 1e6
    assert turn >= step / 2
    assert ((2 * turn + hysteresis) / step) == pytest.approx(round((2 * turn + hysteresis) / step))


def test_ripple_case_on_bit_5_alone():
    assert case_stimulus(4, UP - 16, DOWN - 16).ripple_start is None
    stimulus = case_stimulus(5, UP, DOWN)
    edges = np.array(stimulus.latches[-RIPPLE_LATCHES:])
    assert stimulus.inputs[-RIPPLE_LATCHES:] == [pytest.approx(UP - RIPPLE_SIDE)] * RIPPLE_LATCHES
    assert stimulus.ripple_start < edges[0]

    # four phases of the ripple, a quarter cycle apart
    phases = np.sort(((edges - stimulus.ripple_start) * RIPPLE_HZ) % 1)
    assert np.diff(phases) == pytest.approx(0.25)
    assert "sin({vdd} 0.05 2e+06" in run_include(stimulus)


def test_run_include_clock_and_input():
    stimulus = case_stimulus(5, UP, DOWN)
    lines = run_include(stimulus).splitlines()
    current = [float(token) for token in lines[1].split("pwl(")[1].rstrip(")").split()]
    times = np.array(current[0::2])
    assert np.all(np.diff(times) >= 0)
    assert np.interp(stimulus.latches, times, current[1::2]) == pytest.approx(
        np.array(stimulus.inputs) * LSB, abs=1e-12)

    # one clock rise per latch, after two that flush the reset synchroniser
    clock = lines[2].split("pwl(")[1].rstrip(")").split()
    corners = list(zip(map(float, clock[0::2]), clock[1::2]))
    assert np.all(np.diff([time for time, _ in corners]) > 0)
    rises = [time for (time, level), (_, following) in zip(corners, corners[1:])
             if level == "0" and following == "{vdd}"]
    assert len(rises) == len(FLUSH) + len(stimulus.latches)
    assert rises[:2] == pytest.approx([RELEASE + delay - 0.5e-9 for delay in FLUSH])
    assert rises[2:] == pytest.approx(np.array(stimulus.latches) - 0.5e-9)
    assert lines[3] == f".csparam stop={stimulus.stop:.9g}"


def test_search_runs_hold_the_clock():
    stimulus = coarse_stimulus(2)
    text = run_include(stimulus)
    assert "vclock   CLKS 0 dc 0" in text
    assert "vsupply  VSUP 0 dc {vdd}" in text
    assert stimulus.points[0][1] == 0
    assert stimulus.points[1][1] == pytest.approx(3.05)
    assert stimulus.points[-1][1] == pytest.approx(3.65)


# ---------------------------------------------------------------------------
# Transitions
# ---------------------------------------------------------------------------

def decision(time, stimulus, up, down):
    """Ideal decision with hysteresis, from the stimulus's input."""
    levels = stimulus.input_at(time)
    state, wave = False, []
    for level in levels:
        state = level >= up if not state else level > down
        wave.append(VDD * state)
    return np.array(wave)


def test_fine_search_reads_both_transitions():
    stimulus, windows = fine_stimulus(UP + 8 * NANO)
    time = np.arange(0, stimulus.stop, 5e-9)
    up, down = found_transitions(time, decision(time, stimulus, UP, DOWN), stimulus, windows, VDD)
    assert up == pytest.approx(UP, abs=0.02 * NANO)
    assert down == pytest.approx(DOWN, abs=0.02 * NANO)


def test_fine_search_fails_outside_its_windows():
    stimulus, windows = fine_stimulus(UP + 8 * NANO)
    time = np.arange(0, stimulus.stop, 5e-9)

    # high from the start, then never up, then never down
    with pytest.raises(MeasureError, match="high before"):
        found_transitions(time, np.full(time.size, VDD), stimulus, windows, VDD)
    with pytest.raises(MeasureError, match="never rises"):
        found_transitions(time, decision(time, stimulus, UP + 30 * NANO, DOWN), stimulus,
                          windows, VDD)
    with pytest.raises(MeasureError, match="never falls"):
        found_transitions(time, decision(time, stimulus, UP, UP - 80 * NANO), stimulus,
                          windows, VDD)


def test_coarse_search():
    stimulus = coarse_stimulus(5)
    time = np.arange(0, stimulus.stop, 5e-9)
    found = coarse_transition(time, decision(time, stimulus, UP, DOWN), stimulus, VDD)
    assert found == pytest.approx(UP, abs=0.2 * NANO)
    with pytest.raises(MeasureError, match="never rises"):
        coarse_transition(time, np.zeros(time.size), stimulus, VDD)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

CODES     = ["code5", "code4", "code3", "code2", "code1", "code0"]
DECISIONS = ["d5", "d4", "d3", "d2", "d1", "d0"]


def bench_table(stimulus, codes, decisions=None):
    """Register outputs taking each code 50 ns after its latch edge, and
    decisions holding the same code from 0.5 us before it."""
    time = np.arange(0, stimulus.stop + 1e-9, 10e-9)
    table = {"time": time}
    for position, name in enumerate(CODES):
        bit = 5 - position
        wave = np.zeros(time.size)
        for edge, code in zip(stimulus.latches, codes):
            wave[time >= edge + 50e-9] = VDD * ((code >> bit) & 1)
        table[name] = wave
        held = np.zeros(time.size)
        for edge, code in zip(stimulus.latches, decisions or codes):
            held[time >= edge - 0.5e-6] = VDD * ((code >> bit) & 1)
        table[DECISIONS[position]] = held
    return table


def nearest(stimulus):
    return [int(round(value)) for value in stimulus.inputs]


def values(figures):
    return dict(figures)


def test_case_figures_clean():
    stimulus = case_stimulus(4, 15.43, 15.40)
    figures = values(case_figures(bench_table(stimulus, nearest(stimulus)), stimulus, VDD))
    assert figures["far_codes"] == 0
    assert figures["far_input_lsb"] == -1
    assert figures["late_edges"] == 0
    assert figures["late_edges_input_lsb"] == -1
    assert figures["midrail_decisions"] == 0
    assert figures["midrail_input_lsb"] == -1
    assert figures["codes_read"] == len(stimulus.latches)


def test_case_figures_far_code_and_its_input():
    stimulus = case_stimulus(5, UP, DOWN)
    codes = nearest(stimulus)
    codes[3] = 63
    codes[9] = 30
    figures = values(case_figures(bench_table(stimulus, codes), stimulus, VDD))
    assert figures["far_codes"] == 2
    assert figures["far_input_lsb"] == pytest.approx(stimulus.inputs[3])
    assert figures["far_distance_lsb"] == pytest.approx(63 - stimulus.inputs[3])


def test_case_figures_late_edges_and_midrail():
    stimulus = case_stimulus(3, 7.45, 7.42)
    table = bench_table(stimulus, nearest(stimulus))
    time = table["time"]

    # D2 pulses 0.1 us before the latch of case 6, D5 rests at half VDD at case 11
    late = stimulus.latches[6] - 0.1e-6
    inside = (time >= late) & (time < late + 30e-9)
    table["d2"] = np.where(inside, VDD - table["d2"], table["d2"])
    resting = np.abs(time - stimulus.latches[11]) < 0.2e-6
    table["d5"] = np.where(resting, VDD / 2, table["d5"])

    figures = values(case_figures(table, stimulus, VDD))
    assert figures["late_edges"] == 2
    assert figures["late_edges_input_lsb"] == pytest.approx(stimulus.inputs[6])
    assert figures["midrail_decisions"] == 1
    assert figures["midrail_input_lsb"] == pytest.approx(stimulus.inputs[11])
    assert figures["far_codes"] == 0


def test_case_figures_fail_on_an_unsettled_code():
    stimulus = case_stimulus(2, 3.46, 3.44)
    table = bench_table(stimulus, nearest(stimulus))
    read = np.abs(table["time"] - (stimulus.latches[4] + 0.1e-6)) < 20e-9
    table["code1"] = np.where(read, VDD / 2, table["code1"])
    with pytest.raises(MeasureError, match="CODE1"):
        case_figures(table, stimulus, VDD)


def test_far_figures_count_beyond_one_lsb():
    figures = values(far_figures([3.44, 3.48, 31.41, 31.45], [3, 4, 32, 31]))
    assert figures["far_codes"] == 0
    assert figures["far_distance_lsb"] == pytest.approx(0.59)
    figures = values(far_figures([3.44, 3.48, 31.41], [3, 2, 63]))
    assert figures["far_codes"] == 2
    assert figures["far_input_lsb"] == pytest.approx(31.41)
    with pytest.raises(MeasureError):
        far_figures([3.44, 3.48], [3])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def near(*arguments, **environment):
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings.update(environment)
    return subprocess.run([sys.executable, "-m", "yelquant.near", *arguments], cwd=ROOT,
                          env=settings, capture_output=True, text=True, timeout=60)


def test_command_fails_without_its_run(tmp_path):
    result = near("--bit", "5", "--vdd", "1.8")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""

    result = near("--bit", "4", "--vdd", "1.8", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert result.stdout == ""

    result = near("--bit", "1", "--vdd", "1.8", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_stimulus_input_between_corners():
    stimulus = Stimulus([(0.0, 1.0), (1e-6, 3.0)])
    assert stimulus.input_at(0.5e-6) == pytest.approx(2.0)


def test_searches_ignore_the_settling_time():
    stimulus = coarse_stimulus(5)
    time = np.arange(0, stimulus.stop, 5e-9)
    wave = decision(time, stimulus, UP, DOWN)
    wave[time < 0.5e-6] = VDD
    assert coarse_transition(time, wave, stimulus, VDD) == pytest.approx(UP, abs=0.2 * NANO)
    stimulus, windows = fine_stimulus(UP + 8 * NANO)
    time = np.arange(0, stimulus.stop, 5e-9)
    wave = decision(time, stimulus, UP, DOWN)
    wave[time < 0.5e-6] = VDD
    up, down = found_transitions(time, wave, stimulus, windows, VDD)
    assert up == pytest.approx(UP, abs=0.02 * NANO)

# ---------------------------------------------------------------------------
# test_model.py  Tests of the model bench and the real-number model
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from yelquant.measure import MeasureError
from yelquant.model import (
    LSB, NODES, UNIT, codes_from_bits, comparator_delays, comparator_hysteresis,
    core_transitions, linearity, nominal_injection, nominal_trip, nominal_weight, parameters,
    first_error, ramp_source, read_printed, read_sweep, rms_difference, state_levels,
    transitions_from_codes, trim_trips, window_times, write_parameters,
)
import model_states

CASES      = ROOT / "tests" / "cases"
NOMINAL    = CASES / "model_nominal.par"
IDEAL      = np.arange(1, 64) - 0.5
HYSTERESIS = 14e-9    # A, in model_nominal.par


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def test_ideal_transitions_have_no_error():
    assert linearity(IDEAL) == pytest.approx((0, 0), abs=1e-12)


def test_wide_code_gives_its_dnl_in_either_order():
    for index, sign in ((10, 1), (40, -1)):
        points = IDEAL.copy()
        points[index:] += sign * 0.3
        dnl, inl = linearity(points)
        width = (62 + sign * 0.3) / 62
        assert dnl == pytest.approx(abs((1 + sign * 0.3) / width - 1), rel=1e-9)
        assert 0.15 < inl < 0.3


def test_gain_error_is_removed_but_a_bow_is_not():
    assert linearity(2 * IDEAL + 3) == pytest.approx((0, 0), abs=1e-9)
    bowed = IDEAL + 0.4 * np.sin(np.pi * (IDEAL - IDEAL[0]) / (IDEAL[-1] - IDEAL[0]))
    assert linearity(bowed)[1] == pytest.approx(0.4, abs=1e-3)


def test_linearity_needs_63_rising_points():
    with pytest.raises(MeasureError):
        linearity(IDEAL[:-1])
    with pytest.raises(MeasureError):
        linearity(IDEAL[::-1])


def test_rms_difference():
    assert rms_difference(IDEAL, IDEAL + 0.1) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        rms_difference(IDEAL, IDEAL[:10])


# ---------------------------------------------------------------------------
# Sweep reading
# ---------------------------------------------------------------------------

def ideal_changes(steps=1000):
    return [(0, 0)] + [(int(round(point * steps)) + 1, n) for n, point in enumerate(IDEAL, 1)]


def ideal_falling_changes(steps=1000, shift=0.0):
    """Code changes of a sweep down from 64 LSB past transitions shift LSB
    below the ideal ones."""
    return [(64 * steps, 63)] + [(int(round((point + shift) * steps)) - 1, n - 1)
                                 for n, point in reversed(list(enumerate(IDEAL, 1)))]


def test_transitions_from_a_rising_sweep():
    points = transitions_from_codes(ideal_changes())
    assert points == pytest.approx(IDEAL, abs=1e-3)


def test_transitions_from_a_falling_sweep():
    points = transitions_from_codes(ideal_falling_changes(shift=-0.02), falling=True)
    assert points == pytest.approx(IDEAL - 0.02, abs=1e-3)
    assert linearity(points) == pytest.approx((0, 0), abs=0.01)


def test_missing_code_on_the_way_down_shares_the_next_transition():
    changes = [(step, code) for step, code in ideal_falling_changes() if code != 20]
    points = transitions_from_codes(changes, falling=True)
    assert points[19] == points[20]
    assert linearity(points)[0] == pytest.approx(1.0, abs=0.01)


def test_falling_sweep_that_misses_an_end_fails():
    changes = ideal_falling_changes()
    with pytest.raises(MeasureError, match="never crossed code 1"):
        transitions_from_codes(changes[:-1], falling=True)
    with pytest.raises(MeasureError, match="starts past code 63"):
        transitions_from_codes([(64000, 62)] + changes[2:], falling=True)


def test_missing_code_shares_the_next_transition():
    changes = [(step, code) for step, code in ideal_changes() if code != 20]
    points = transitions_from_codes(changes)
    assert points[19] == points[20]
    assert linearity(points)[0] == pytest.approx(1.0, abs=0.01)


def test_sweep_that_never_reaches_full_scale_fails():
    with pytest.raises(MeasureError):
        transitions_from_codes(ideal_changes()[:-1])
    with pytest.raises(MeasureError):
        transitions_from_codes([])


SWEEP_LOG = ("calibration_cycles 112\ntrims 8 7 9 8 8 6\ncode 0 0\ncode 251 1\n"
             "down\ncode 64000 63\ncode 243 0\nend\n")


def test_sweep_log_is_read_and_checked():
    cycles, trims, rising, falling = read_sweep(SWEEP_LOG)
    assert (cycles, trims) == (112, [8, 7, 9, 8, 8, 6])
    assert rising == [(0, 0), (251, 1)]
    assert falling == [(64000, 63), (243, 0)]
    with pytest.raises(MeasureError):
        read_sweep(SWEEP_LOG.replace("end\n", ""))
    with pytest.raises(MeasureError):
        read_sweep(SWEEP_LOG.replace("code 251 1", "code 251 x"))


def test_sweep_log_without_the_falling_sweep_fails():
    with pytest.raises(MeasureError, match="did not run to its end"):
        read_sweep(SWEEP_LOG.replace("down\ncode 64000 63\ncode 243 0\n", ""))
    with pytest.raises(MeasureError, match="turned down twice"):
        read_sweep(SWEEP_LOG.replace("down\n", "down\ndown\n"))


def test_falling_sweep_of_a_log_gives_its_own_transitions():
    lines = [f"code {step} {code}" for step, code in ideal_changes()]
    lines += ["down"] + [f"code {step} {code}" for step, code in ideal_falling_changes(shift=-0.1)]
    text = "calibration_cycles 112\ntrims 8 8 8 8 8 8\n" + "\n".join(lines) + "\nend\n"
    _, _, rising, falling = read_sweep(text)
    assert transitions_from_codes(rising) == pytest.approx(IDEAL, abs=1e-3)
    assert transitions_from_codes(falling, falling=True) == pytest.approx(IDEAL - 0.1, abs=1e-3)


# ---------------------------------------------------------------------------
# Block bench results
# ---------------------------------------------------------------------------

def synthetic_core(gains, trips, weights, injections, reference=9.98e-6):
    """Node currents that the forced-node bench would read in each state.

    The bench holds every decision low, so each trip given here is a rising
    trip, half the hysteresis above the model's.
    """
    levels = {}
    leak = 10e-9
    for name, current, code, bit, cal, group in model_states.states():
        pin = 0.0 if cal else current + leak
        inject = sum(injections[g] for g in range(NODES) if g == group) if cal else 0.0
        state = {"reference": reference, "input": pin}
        for node in range(NODES):
            steered = weights.get((bit, node), 0.0) if bit else 0.0
            state[f"node{node}"] = gains[node] * (pin + inject) - trips[node][code] - steered
        levels[name] = state
    return levels


def nominal_blocks():
    gains = {node: 1 + 0.001 * (node - 2) for node in range(NODES)}
    trips = {node: [nominal_trip(node, code) + 3e-9 * node for code in range(16)]
             for node in range(NODES)}
    weights = {(bit, node): nominal_weight(bit) * (1 + 0.002 * node)
               for bit in range(1, NODES) for node in range(bit)}
    injections = {group: nominal_injection(group) * 1.003 for group in range(NODES)}
    return gains, trips, weights, injections


def nominal_hysteresis():
    return {node: 12e-9 + node * 0.5e-9 for node in range(NODES)}


def test_parameters_recover_the_blocks():
    gains, trips, weights, injections = nominal_blocks()
    delays = {node: 30e-9 + node * 1e-9 for node in range(NODES)}
    hysteresis = nominal_hysteresis()
    values = parameters(synthetic_core(gains, trips, weights, injections), delays, hysteresis)
    for node in range(NODES):
        assert values[f"copy_gain_{node}"] == pytest.approx(gains[node], rel=1e-9)
        for code in (0, 8, 15):
            assert values[f"trip_{node}_{code}"] == pytest.approx(
                trips[node][code] - hysteresis[node] / 2, abs=1e-12)
        assert values[f"injection_{node}"] == pytest.approx(injections[node], rel=1e-9)
        assert values[f"delay_{node}"] == delays[node]
        assert values[f"hysteresis_{node}"] == hysteresis[node]
    assert values["weight_5_0"] == pytest.approx(weights[(5, 0)], rel=1e-9)
    assert values["weight_1_0"] == pytest.approx(weights[(1, 0)], rel=1e-9)


def test_weight_on_a_node_that_a_bit_does_not_steer_fails():
    gains, trips, weights, injections = nominal_blocks()
    weights[(3, 4)] = UNIT
    with pytest.raises(MeasureError):
        parameters(synthetic_core(gains, trips, weights, injections),
                   {node: 30e-9 for node in range(NODES)}, nominal_hysteresis())


@pytest.mark.parametrize("width", [0.0, -12e-9, LSB / 16, 40e-9, float("nan")])
def test_hysteresis_outside_its_range_fails(width):
    hysteresis = nominal_hysteresis()
    hysteresis[2] = width
    with pytest.raises(MeasureError, match="hysteresis of comparator 2"):
        parameters(synthetic_core(*nominal_blocks()), {node: 30e-9 for node in range(NODES)},
                   hysteresis)


def test_trips_at_every_code_from_the_bit_sums():
    bits = {0: 30e-9, 1: 61e-9, 2: 124e-9, 3: 262e-9}
    trip = {code: 1e-6 + sum(step for bit, step in bits.items() if code >> bit & 1)
            for code in range(16)}
    measured = {code: trip[code] for code in (8,) + model_states.CODES}
    recovered = trim_trips(measured)
    for code in range(16):
        assert recovered[code] == pytest.approx(trip[code], abs=1e-15)
    # the step from code 7 to code 8 carries the bit 3 error
    assert recovered[8] - recovered[7] == pytest.approx(262e-9 - 30e-9 - 61e-9 - 124e-9)


def test_trim_codes_that_do_not_fix_every_bit_fail():
    with pytest.raises(MeasureError):
        trim_trips({0: 0.0, 1: 1e-9, 3: 3e-9, 2: 2e-9, 8: 8e-9})
    with pytest.raises(MeasureError):
        trim_trips({0: 0.0, 1: 1e-9, 8: 8e-9})


def test_trim_states_change_one_bit_at_a_time():
    codes = [state[2] for state in model_states.states() if state[0].startswith("trim")]
    previous = model_states.MIDDLE
    for code in codes:
        assert bin(code ^ previous).count("1") == 1
        previous = code
    assert model_states.RELEASED[2] == codes[-1]


def test_trip_far_from_its_design_value_fails():
    gains, trips, weights, injections = nominal_blocks()
    trips[2][8] += 2 * LSB
    with pytest.raises(MeasureError):
        parameters(synthetic_core(gains, trips, weights, injections),
                   {node: 30e-9 for node in range(NODES)}, nominal_hysteresis())


def segment_table(levels, drift=0.0):
    """Waveforms holding each state's levels over its segment, 0.25 us apart."""
    end = model_states.segments()[-1][1]
    time = np.arange(0, end + 1e-9, 0.25e-6)
    table = {"time": time}
    columns = list(next(iter(levels.values())))
    for column in columns:
        wave = np.zeros_like(time)
        for (name, *_), (start, stop) in zip(model_states.states(), model_states.segments()):
            # each state's edge comes just after its segment starts, as in the deck
            inside = (time > start + 10e-9) & (time <= stop + 10e-9)
            wave[inside] = levels[name][column] + drift * (time[inside] - start)
        table[column] = wave
    return table


def test_state_levels_read_the_end_of_each_segment():
    levels = synthetic_core(*nominal_blocks())
    read = state_levels(segment_table(levels))
    for name in ("base", "trim0", "bit5", "inject5"):
        assert read[name]["node5"] == pytest.approx(levels[name]["node5"], abs=1e-12)


def test_drifting_state_fails():
    levels = synthetic_core(*nominal_blocks())
    with pytest.raises(MeasureError):
        state_levels(segment_table(levels, drift=2e-3))


def test_short_state_data_fails():
    levels = synthetic_core(*nominal_blocks())
    table = segment_table(levels)
    keep = table["time"] < model_states.segments()[-1][0]
    with pytest.raises(MeasureError):
        state_levels({name: wave[keep] for name, wave in table.items()})


def test_delays_from_printed_edges():
    printed = {"supply": 1.8, "low_before_5": 0.0, "low_before_0": 0.0}
    for node in range(NODES):
        printed[f"rise_{node}"] = 10e-9 + 30e-9
        printed[f"fall_{node}"] = 10e-9 + 50e-9
    delays = comparator_delays(printed)
    assert delays[3] == pytest.approx(40e-9)
    printed["rise_2"] = 5e-9
    with pytest.raises(MeasureError):
        comparator_delays(printed)
    del printed["rise_2"]
    with pytest.raises(MeasureError):
        comparator_delays(printed)


def test_hysteresis_from_printed_lines():
    text = "".join(f"hysteresis_{node} = {12 + node}.5e-09\n" for node in range(NODES))
    hysteresis = comparator_hysteresis(read_printed(text))
    assert hysteresis == {node: pytest.approx((12.5 + node) * 1e-9) for node in range(NODES)}
    with pytest.raises(MeasureError, match="no value for hysteresis_3"):
        comparator_hysteresis(read_printed(text.replace("hysteresis_3", "other_3")))


def test_printed_values_are_read_and_garbled_ones_fail():
    assert read_printed("rise_5 = 1.003E-05\nother text\n") == {"rise_5": 1.003e-05}
    with pytest.raises(MeasureError):
        read_printed("trip_voltage_5 = $&trip5\n")


# ---------------------------------------------------------------------------
# Transistor transitions
# ---------------------------------------------------------------------------

def ramp_waves(points, shift=0.0, flicker=False):
    """Input and code waveforms of the agreement ramps for a core whose
    transitions lie shift LSB above the given points."""
    source = ramp_source(points)
    values = [float(token) for token in source.split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    time = np.arange(0, times[-1], 0.5e-6)
    current = np.interp(time, times, currents)
    codes = np.searchsorted(np.asarray(points) + shift, current / LSB, side="right")
    if flicker:
        # the code reads 63 once as it first crosses transition 32
        _, start, end = window_times(32)
        index = np.flatnonzero((time > start) & (codes == 32))[0]
        codes[index], codes[index + 1] = 63, 31
    return time, current, codes


def test_core_transitions_from_ramps():
    time, current, codes = ramp_waves(IDEAL, shift=0.05)
    points = core_transitions(time, current, codes)
    assert points == pytest.approx(IDEAL + 0.05, abs=0.003)


def test_flicker_is_read_where_the_code_settles():
    time, current, codes = ramp_waves(IDEAL, flicker=True)
    points = core_transitions(time, current, codes)
    assert points[31] > IDEAL[31]
    assert points[31] == pytest.approx(IDEAL[31], abs=0.01)


def test_flicker_at_the_window_start_is_passed_over():
    time, current, codes = ramp_waves(IDEAL)
    _, start, _ = window_times(23)
    codes[np.flatnonzero(time >= start)[0]] = 23
    assert core_transitions(time, current, codes)[22] == pytest.approx(IDEAL[22], abs=0.003)


def test_transition_outside_its_window_fails():
    for shift in (0.3, -0.3):
        time, current, codes = ramp_waves(IDEAL, shift=shift)
        with pytest.raises(MeasureError):
            core_transitions(time, current, codes)


def test_codes_from_bits():
    high, low = np.array([1.8, 0.0]), np.array([0.0, 1.8])
    assert list(codes_from_bits([high, low, low, low, low, high], 1.8)) == [33, 30]


# ---------------------------------------------------------------------------
# Real-number model in Icarus
# ---------------------------------------------------------------------------

def run_alone(folder, parameters_file, trim=8):
    shutil.copy(parameters_file, folder / "model.par")
    binary = folder / "alone.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", f"model_alone_tb.TRIM={trim}", "-o", str(binary),
                    str(CASES / "model_alone_tb.sv"), str(ROOT / "model" / "yelquant_model.sv")],
                   check=True)
    return subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                          text=True)


def alone_transitions(output, falling=False):
    """Transitions in LSB and the codes read, in rising order, of one sweep.

    The falling sweep goes on from code 63 without printing it, and each of
    its lines gives the input at which the code first lies below the next.
    """
    lines = output.splitlines()
    turn = lines.index("down")
    lines = lines[turn + 1:] if falling else lines[:turn]
    changes = [(float(line.split()[1]), int(line.split()[2]))
               for line in lines if line.startswith("code ")]
    if falling:
        changes = changes[::-1] + [(None, 63)]
        return [current / LSB for current, _ in changes[:-1]], [code for _, code in changes]
    return [current / LSB for current, _ in changes[1:]], [code for _, code in changes]


def test_nominal_model_converts_at_the_design_thresholds(tmp_path):
    result = run_alone(tmp_path, NOMINAL)
    assert result.returncode == 0, result.stdout
    points, codes = alone_transitions(result.stdout)
    assert codes == list(range(64))
    assert points == pytest.approx(IDEAL + HYSTERESIS / 2 / LSB, abs=0.011)
    points, codes = alone_transitions(result.stdout, falling=True)
    assert codes == list(range(64))
    assert points == pytest.approx(IDEAL - HYSTERESIS / 2 / LSB, abs=0.011)


def test_higher_trim_raises_every_threshold(tmp_path):
    result = run_alone(tmp_path, NOMINAL, trim=15)
    points, _ = alone_transitions(result.stdout)
    shift = 7 / 16 + HYSTERESIS / 2 / LSB
    assert points[0] == pytest.approx(0.5 + shift, abs=0.011)
    assert points[31] == pytest.approx(31.5 + shift, abs=0.011)


def test_wide_hysteresis_puts_the_falling_transitions_h_lower(tmp_path):
    width = 0.25 * LSB
    wide = tmp_path / "wide.par"
    wide.write_text(NOMINAL.read_text().replace(f"{HYSTERESIS:g}", f"{width:g}"))
    result = run_alone(tmp_path, wide)
    assert result.returncode == 0, result.stdout
    rising, codes = alone_transitions(result.stdout)
    falling, _ = alone_transitions(result.stdout, falling=True)
    assert codes == list(range(64))
    assert rising == pytest.approx(IDEAL + 0.125, abs=0.011)
    assert falling == pytest.approx(IDEAL - 0.125, abs=0.011)
    assert np.asarray(rising) - np.asarray(falling) == pytest.approx(0.25, abs=0.021)


def test_injection_feeds_the_input_with_iin_isolated(tmp_path):
    result = run_alone(tmp_path, NOMINAL)
    injected = {int(line.split()[1]): int(line.split()[2])
                for line in result.stdout.splitlines() if line.startswith("inject ")}
    # 2k + 1 units are k + 0.5 LSB, above the trip of code k + 1 by nothing
    assert injected[5] == 2 and injected[6] == 3 and injected[0] == 0
    assert injected[63] == 31


# name, text replaced, its replacement, what the model must report
DAMAGED = [
    ("short",    "weight_5_0",              "# weight_5_0",             "FATAL"),
    ("doubled",  "weight_5_0",              "weight_5_1",               "FATAL"),
    ("garbled",  "delay_3 ",                "delay_x ",                 "FATAL"),
    ("without",  "hysteresis_2",            "# hysteresis_2",           "not 136 distinct ones"),
    ("negative", "hysteresis_2    1.4e-08", "hysteresis_2    -1.4e-08", "hysteresis_2 is negative"),
]


@pytest.mark.parametrize("name, old, new, message", DAMAGED)
def test_model_rejects_an_incomplete_or_garbled_file(tmp_path, name, old, new, message):
    damaged = tmp_path / f"{name}.par"
    damaged.write_text(NOMINAL.read_text().replace(old, new, 1))
    result = run_alone(tmp_path, damaged)
    assert message in result.stdout + result.stderr


def test_written_parameters_are_read_back_by_the_model(tmp_path):
    gains, trips, weights, injections = nominal_blocks()
    hysteresis = nominal_hysteresis()
    values = parameters(synthetic_core(gains, trips, weights, injections),
                        {node: 30e-9 for node in range(NODES)}, hysteresis)
    written = tmp_path / "written.par"
    write_parameters(written, values)
    result = run_alone(tmp_path, written)
    points, codes = alone_transitions(result.stdout)
    assert codes == list(range(64))
    # the model scales every current to its 10 uA reference
    scale = 10e-6 / values["reference"]
    rise = scale * trips[5][8] / gains[5] / LSB
    assert points[31] == pytest.approx(rise, abs=0.011)
    points, _ = alone_transitions(result.stdout, falling=True)
    fall = scale * (trips[5][8] - hysteresis[5]) / gains[5] / LSB
    assert points[31] == pytest.approx(fall, abs=0.011)


def test_a_failed_stepping_method_is_not_an_error():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\n")
    assert first_error(log) is None
    failed = log + "doAnalyses: TRAN:  Timestep too small\nError: simulation failed\n"
    assert first_error(failed) == "Error: simulation failed"
    assert first_error("Error: no such vector trip5\n") == "Error: no such vector trip5"

# ---------------------------------------------------------------------------
# test_mismatch.py  Tests of the mismatch bench figures
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tables import write_table
from yelquant.measure import MeasureError
from yelquant.mismatch import (
    copy_deviations_pct, copy_gains, largest_magnitude, matched_errors_pct, node_units,
    trim_figures, trip_current, unit_error_pct,
)

VDD       = 1.8
REFERENCE = 10e-6
UNIT      = REFERENCE / 40
LSB       = 2 * UNIT


def run(folder, bench):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "yelquant.mismatch", bench],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def failure(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def write_point(path, values):
    names = ["vsup"] + list(values)
    return write_table(path, names, [[VDD]] + [[value] for value in values.values()])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_unit_error_scales_with_root_count():
    # 64 units 0.1% high is one unit 0.8% high, 4 units 0.4% low is 0.8% low
    assert unit_error_pct(64 * UNIT * 1.001, 64, REFERENCE) == pytest.approx(0.8, rel=1e-6)
    assert unit_error_pct(4 * UNIT * 0.996, 4, REFERENCE) == pytest.approx(-0.8, rel=1e-6)
    assert unit_error_pct(70 * UNIT, 70, REFERENCE) == pytest.approx(0.0, abs=1e-9)

    # the unit follows the reference actually delivered
    assert unit_error_pct(16 * UNIT, 16, REFERENCE * 1.01) == pytest.approx(
        400 * (1 / 1.01 - 1), rel=1e-9)
    with pytest.raises(MeasureError, match="at least one unit"):
        unit_error_pct(UNIT, 0, REFERENCE)


def test_matched_errors_ignore_the_reference():
    # two groups 0.1% apart read 0.05% each way from their mean, whatever the reference
    errors = matched_errors_pct([64 * UNIT * 1.003, 64 * UNIT * 1.002], 64)
    assert errors == pytest.approx(8 * math.sqrt(2) * np.array([0.05, -0.05]) / 1.0025,
                                   rel=1e-6)
    errors = matched_errors_pct([1.0, 1.0, 1.0, 1.0, 1.004], 64)
    assert errors[4] == pytest.approx(8 * math.sqrt(1.25) * 0.32 / 1.0008, rel=1e-6)
    assert errors[0] == pytest.approx(-8 * math.sqrt(1.25) * 0.08 / 1.0008, rel=1e-6)
    with pytest.raises(MeasureError, match="two or more"):
        matched_errors_pct([1.0], 64)


def test_node_units():
    assert [node_units(node) for node in range(6)] == [8, 10, 14, 22, 38, 70]


def test_copy_deviations_against_mean():
    gains = copy_gains(20e-6, [20.02e-6, 20e-6, 20e-6, 20e-6, 20e-6, 19.98e-6])
    assert gains == pytest.approx([1.001, 1, 1, 1, 1, 0.999])
    assert copy_deviations_pct(gains) == pytest.approx([0.1, 0, 0, 0, 0, -0.1], abs=1e-9)

    # one copy high pulls the mean up by a sixth of it
    deviations = copy_deviations_pct([1.0006, 1, 1, 1, 1, 1])
    assert deviations[0] == pytest.approx(0.05, rel=1e-3)
    assert deviations[1] == pytest.approx(-0.01, rel=1e-3)


def test_copy_gains_bad():
    with pytest.raises(MeasureError, match="not positive"):
        copy_gains(0.0, [1e-6] * 6)
    with pytest.raises(MeasureError, match="6 copies"):
        copy_gains(1e-6, [1e-6] * 5)
    with pytest.raises(MeasureError, match="copy 3"):
        copy_gains(1e-6, [1e-6, 1e-6, 0.5e-6, 1e-6, 1e-6, 1e-6])


def test_largest_magnitude_either_order():
    assert largest_magnitude([0.1, -0.3, 0.2]) == (1, -0.3)
    assert largest_magnitude([0.2, -0.3, 0.1]) == (1, -0.3)
    assert largest_magnitude([0.3, -0.1]) == (0, 0.3)
    assert largest_magnitude([-0.1, 0.3]) == (1, 0.3)
    with pytest.raises(MeasureError):
        largest_magnitude([])


def trim_currents(step, carry_extra=0.0):
    """Code currents with a steady step and an extra step from 7 to 8."""
    codes = np.arange(16.0)
    return codes, codes * step + np.where(codes >= 8, carry_extra, 0.0)


def test_trim_figures():
    codes, currents = trim_currents(LSB / 16)
    step, middle, carry = trim_figures(codes, currents, REFERENCE)
    assert step == pytest.approx(1 / 16)
    assert middle == pytest.approx(0.5)
    assert carry == pytest.approx(1 / 16)

    codes, currents = trim_currents(LSB / 16, carry_extra=LSB / 32)
    step, middle, carry = trim_figures(codes, currents, REFERENCE)
    assert step == pytest.approx((15 / 16 + 1 / 32) / 15)
    assert middle == pytest.approx(0.5 + 1 / 32)
    assert carry == pytest.approx(3 / 32)


def test_trim_figures_bad():
    codes, currents = trim_currents(LSB / 16)
    with pytest.raises(MeasureError, match="does not rise"):
        trim_figures(codes, currents[::-1], REFERENCE)
    with pytest.raises(MeasureError, match="codes 0 to 15"):
        trim_figures(codes[:8], currents[:8], REFERENCE)


def decision(sweep, trip, width=5.0):
    return VDD / 2 * (1 + np.tanh((sweep - trip) / width))


def test_trip_current():
    sweep = np.arange(-150.0, 251.0, 10.0)
    for trip in (-42.0, 0.0, 37.5, 123.0):
        assert trip_current(sweep, decision(sweep, trip), VDD) == pytest.approx(trip, abs=1.0)

    # linear interpolation between 10 nA points, exact for a straight edge
    wave = np.interp(sweep, [-150, 20, 40, 250], [0, 0, VDD, VDD])
    assert trip_current(sweep, wave, VDD) == pytest.approx(30.0)

    # threshold at half the given supply
    wave = np.interp(sweep, [-150, 0, 10, 250], [0, 0, 1.0, 1.0])
    assert trip_current(sweep, wave, 1.0) == pytest.approx(5.0)
    assert trip_current(sweep, wave, 1.6) == pytest.approx(8.0)


def test_trip_current_bad():
    sweep = np.arange(-150.0, 251.0, 10.0)
    with pytest.raises(MeasureError, match="0 times up"):
        trip_current(sweep, np.zeros(sweep.size), VDD)
    with pytest.raises(MeasureError, match="0 times up and 1 down"):
        trip_current(sweep, VDD - decision(sweep, 20.0), VDD)
    with pytest.raises(MeasureError, match="2 times up"):
        trip_current(sweep, decision(sweep, -60.0) - decision(sweep, 0.0)
                     + decision(sweep, 60.0), VDD)
    with pytest.raises(MeasureError, match="rising points"):
        trip_current(sweep[::-1], decision(sweep, 20.0)[::-1], VDD)


# ---------------------------------------------------------------------------
# Mirror bench
# ---------------------------------------------------------------------------

def write_mirror(folder, gains, bias=2e-6, reference=REFERENCE):
    for level in (16, 32):
        applied = level * 1e-6
        values = {"applied": applied, "reference": reference, "input": applied + bias}
        for position, gain in enumerate(gains):
            values[f"copy{5 - position}"] = gain * (applied + bias)
        write_point(folder / f"mc_mirror_{level}u.dat", values)


def test_mirror(tmp_path):
    write_mirror(tmp_path, [1.0012, 1.0, 1.0, 1.0, 1.0, 1.0])
    values = figures(run(tmp_path, "mc_mirror"))
    for level in ("16u", "32u"):
        assert values[f"copy5_{level}_deviation_pct"] == pytest.approx(0.1, rel=1e-3)
        assert values[f"copy0_{level}_deviation_pct"] == pytest.approx(-0.02, rel=1e-3)
        assert values[f"worst_{level}_deviation_pct"] == pytest.approx(0.1, rel=1e-3)
        assert values[f"mean_{level}_gain_error_pct"] == pytest.approx(0.02, rel=1e-3)


def test_mirror_worst_either_order(tmp_path):
    write_mirror(tmp_path, [1.0, 1.0, 1.0, 1.0, 1.0, 0.9988])
    values = figures(run(tmp_path, "mc_mirror"))
    assert values["worst_32u_deviation_pct"] == pytest.approx(-0.1, rel=1e-3)
    assert values["copy0_32u_deviation_pct"] == pytest.approx(-0.1, rel=1e-3)
    assert values["copy5_32u_deviation_pct"] == pytest.approx(0.02, rel=1e-3)
    assert values["mean_32u_gain_error_pct"] == pytest.approx(-0.02, rel=1e-3)


def test_mirror_failed_operating_point(tmp_path):
    # copies off and the input branch short of its input, as a failed op leaves them
    write_mirror(tmp_path, [1e-4] * 6)
    failure(run(tmp_path, "mc_mirror"), "copy 5 has gain")
    write_mirror(tmp_path, [1.0] * 6, bias=-14e-6)
    failure(run(tmp_path, "mc_mirror"), "input device carries")


# ---------------------------------------------------------------------------
# Array bench
# ---------------------------------------------------------------------------

def array_states(errors=None, reference=REFERENCE):
    """Bench states from group errors (fraction of each group) keyed by name."""
    errors = errors or {}
    unit = reference / 40

    def group(name, count):
        return count * unit * (1 + errors.get(name, 0.0))

    base = {"reference": reference, "bias": group("bias", 8), "input": group("inject0", 1)}
    for node in range(6):
        base[f"node{node}"] = group(f"node{node}", node_units(node))
    states = {"base": base}
    for bit in range(1, 6):
        state = dict(base)
        for node in range(bit):
            state[f"node{node}"] += group(f"weight{bit}_node{node}", 2 ** (bit + 1))
        state["input"] += group(f"inject{bit}", 2 ** bit)
        states[bit] = state
    return states


def write_array(folder, states):
    for key, state in states.items():
        name = "base" if key == "base" else f"bit{key}"
        write_point(folder / f"mc_array_{name}.dat", state)


def test_array(tmp_path):
    errors = {"weight5_node4": 0.001, "node5": -0.0006, "inject3": 0.002, "bias": -0.01}
    write_array(tmp_path, array_states(errors))
    values = figures(run(tmp_path, "mc_array"))
    assert values["weight5_node4_lsb"] == pytest.approx(32 * 1.001)
    assert values["weight5_node4_unit_pct"] == pytest.approx(0.8, rel=1e-4)
    assert values["weight5_node3_unit_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["node5_lsb"] == pytest.approx(35 * 0.9994)
    assert values["node5_unit_pct"] == pytest.approx(-0.06 * math.sqrt(70), rel=1e-4)
    assert values["inject3_lsb"] == pytest.approx(4 * 1.002)
    assert values["inject3_unit_pct"] == pytest.approx(0.2 * math.sqrt(8), rel=1e-4)
    assert values["bias_lsb"] == pytest.approx(4 * 0.99)
    assert values["weight1_node0_lsb"] == pytest.approx(2.0)
    assert values["inject0_lsb"] == pytest.approx(0.5)
    assert values["worst_large_unit_pct"] == pytest.approx(0.8, rel=1e-4)
    assert values["weight5_node4_matched_pct"] == pytest.approx(
        8 * math.sqrt(1.25) * 0.08 / 1.0002, rel=1e-4)
    assert values["weight5_node0_matched_pct"] == pytest.approx(
        -8 * math.sqrt(1.25) * 0.02 / 1.0002, rel=1e-4)
    assert len([name for name in values if name.endswith("_unit_pct")
                and not name.startswith("worst")]) == 28


def test_array_worst_either_order(tmp_path):
    write_array(tmp_path, array_states({"weight5_node0": 0.001, "weight5_node4": -0.0005}))
    assert figures(run(tmp_path, "mc_array"))["worst_large_unit_pct"] == pytest.approx(
        0.8, rel=1e-4)
    write_array(tmp_path, array_states({"weight5_node0": 0.0005, "weight5_node4": -0.001}))
    assert figures(run(tmp_path, "mc_array"))["worst_large_unit_pct"] == pytest.approx(
        -0.8, rel=1e-4)


def test_array_miswired(tmp_path):
    # bit 3 also reaches node 4, which it must not steer
    states = array_states()
    states[3]["node4"] += 16 * UNIT
    write_array(tmp_path, states)
    failure(run(tmp_path, "mc_array"), "bit 3 moves node 4")

    # a weight steered the wrong way reads negative
    states = array_states({"weight2_node1": -2.0})
    write_array(tmp_path, states)
    failure(run(tmp_path, "mc_array"), "weight2_node1 carries")


def test_array_reference_off(tmp_path):
    write_array(tmp_path, array_states(reference=2e-6))
    failure(run(tmp_path, "mc_array"), "reference current")


# ---------------------------------------------------------------------------
# Trim and comparator benches
# ---------------------------------------------------------------------------

def test_trim(tmp_path):
    codes, currents = trim_currents(LSB / 16)
    columns = [codes, np.full(16, REFERENCE)]
    for k in range(5, -1, -1):
        columns.append(currents * (1 + 0.01 * k))
    names = ["v-sweep", "reference"] + [f"trim{k}" for k in range(5, -1, -1)]
    write_table(tmp_path / "mc_trim.dat", names, columns)
    values = figures(run(tmp_path, "mc_trim"))
    assert values["trim0_step_lsb"] == pytest.approx(1 / 16)
    assert values["trim5_step_lsb"] == pytest.approx(1.05 / 16)
    assert values["trim5_mid_lsb"] == pytest.approx(0.525)
    assert values["trim2_carry_lsb"] == pytest.approx(1.02 / 16)


def write_comparator(folder, trips, vdd=VDD):
    sweep = np.arange(-150.0, 251.0, 10.0)
    columns = [sweep, np.full(sweep.size, vdd), np.full(sweep.size, REFERENCE)]
    columns += [decision(sweep, trip) * vdd / VDD for trip in trips]
    names = ["v-sweep", "supply", "reference"] + [f"d{k}" for k in range(5, -1, -1)]
    return write_table(folder / "mc_comparator.dat", names, columns)


def test_comparator(tmp_path):
    write_comparator(tmp_path, [25.0, -40.0, 0.0, 60.0, 10.0, -5.0])
    values = figures(run(tmp_path, "mc_comparator"))
    assert values["comparator5_trip_na"] == pytest.approx(25.0, abs=1.0)
    assert values["comparator4_trip_na"] == pytest.approx(-40.0, abs=1.0)
    assert values["comparator2_trip_na"] == pytest.approx(60.0, abs=1.0)
    assert values["comparator2_trip_lsb"] == pytest.approx(0.12, abs=0.001)
    assert values["worst_trip_na"] == pytest.approx(60.0, abs=1.0)

    write_comparator(tmp_path, [25.0, -70.0, 0.0, 60.0, 10.0, -5.0], vdd=1.62)
    values = figures(run(tmp_path, "mc_comparator"))
    assert values["comparator4_trip_na"] == pytest.approx(-70.0, abs=1.0)
    assert values["worst_trip_na"] == pytest.approx(-70.0, abs=1.0)


def test_comparator_out_of_sweep(tmp_path):
    write_comparator(tmp_path, [25.0, -40.0, 0.0, 400.0, 10.0, -5.0])
    failure(run(tmp_path, "mc_comparator"), "comparator 2")


# ---------------------------------------------------------------------------
# Missing and garbled data
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["mc_mirror", "mc_array", "mc_trim", "mc_comparator"])
def test_missing_data(tmp_path, bench):
    failure(run(tmp_path, bench), "no such data file")
    failure(run(None, bench), "SIGNOFF_DIR")
    failure(run(tmp_path / "absent", bench), "is not a folder")


def test_garbled_data(tmp_path):
    write_comparator(tmp_path, [0.0] * 6)
    path = tmp_path / "mc_comparator.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    failure(run(tmp_path, "mc_comparator"), "is not a number")

    write_mirror(tmp_path, [1.0] * 6)
    text = (tmp_path / "mc_mirror_32u.dat").read_text().replace("copy3", "copyx")
    (tmp_path / "mc_mirror_32u.dat").write_text(text)
    failure(run(tmp_path, "mc_mirror"), "no column 'copy3'")

    write_array(tmp_path, array_states())
    (tmp_path / "mc_array_bit4.dat").write_text("")
    failure(run(tmp_path, "mc_array"), "empty")


def test_unknown_bench(tmp_path):
    result = run(tmp_path, "mc_dac")
    assert result.returncode != 0
    assert result.stdout == ""

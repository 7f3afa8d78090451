# ---------------------------------------------------------------------------
# test_post.py  Tests of the bench post-processing command line
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tables import write_table
from yelquant.measure import conversion_order

VDD          = 1.8
PERIOD       = 2e-6
LATCH        = 1.8e-6
CLOCK_TO_OUT = 30e-9
EDGE         = 10e-9
CODES        = ["code5", "code4", "code3", "code2", "code1", "code0"]
DECISIONS    = ["d5", "d4", "d3", "d2", "d1", "d0"]


def post(folder, *arguments, vdd=None):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "yelquant.post", *arguments],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("codes read:"):
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def failure(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


# ---------------------------------------------------------------------------
# Synthetic register outputs
# ---------------------------------------------------------------------------

def pwl(time, points):
    corners, levels = zip(*points)
    return np.interp(time, corners, levels)


def code_waves(time, codes, period=PERIOD, latch=LATCH):
    """Register outputs, reset to 0, taking code n shortly after latch edge n."""
    waves = []
    for bit in range(5, -1, -1):
        level = 0.0
        points = [(0.0, 0.0)]
        for step, code in enumerate(codes):
            change = step * period + latch + CLOCK_TO_OUT
            new_level = VDD * ((code >> bit) & 1)
            points += [(change, level), (change + EDGE, new_level)]
            level = new_level
        waves.append(pwl(time, points))
    return waves


def decision_waves(time, codes, period=PERIOD, late_step=None):
    """Comparator decisions, settled 0.3 us into each period, with an optional
    pair of late edges on D3 0.1 us before the latch of late_step."""
    waves = []
    for bit in range(5, -1, -1):
        level = 0.0
        points = [(0.0, 0.0)]
        for step, code in enumerate(codes):
            change = step * period + 0.3e-6
            new_level = VDD * ((code >> bit) & 1)
            points += [(change, level), (change + EDGE, new_level)]
            level = new_level
        wave = pwl(time, points)
        if bit == 3 and late_step is not None:
            glitch = late_step * period + LATCH - 0.1e-6
            wave = np.where((time >= glitch) & (time < glitch + 40e-9), VDD - wave, wave)
        waves.append(wave)
    return waves


def gate_wave(time, moves, period=PERIOD):
    points = [(0.0, 1.0)]
    level = 1.0
    for step, start, move in moves:
        begin = step * period + start
        points += [(begin, level), (begin + 0.1e-6, level + move)]
        level += move
    return pwl(time, points + [(1.0, level)])


# gate moves 1 mV and 4 mV inside the window, 30 mV well before it
GATE_MOVES = [(3, LATCH - 0.15e-6, 0.001), (5, 0.5e-6, 0.030), (10, LATCH - 0.15e-6, 0.004)]


def convert_table(codes, period=PERIOD, latch=LATCH, gate_moves=GATE_MOVES, late_step=None):
    time = np.arange(0.0, len(codes) * period + 1e-12, 10e-9)
    columns = {"time": time}
    columns.update(zip(CODES, code_waves(time, codes, period, latch)))
    columns.update(zip(DECISIONS, decision_waves(time, codes, period, late_step)))

    # vbn drifts 12.6 mV over the latch edges, with a spike between edges
    spike = 20 * period + 0.5e-6
    columns["vbn"] = 0.7 + 100.0 * time + pwl(time, [(0, 0), (spike, 0), (spike + 20e-9, 0.05),
                                                   (spike + 40e-9, 0), (1, 0)])

    # vcn steps up 2 mV for the latch of step 7 alone, vcp stays put
    bump = 7 * period + latch
    columns["vcn"] = 1.1 + pwl(time, [(0, 0), (bump - 0.1e-6, 0), (bump - 0.09e-6, 0.002),
                                      (bump + 0.1e-6, 0.002), (bump + 0.11e-6, 0), (1, 0)])
    columns["vcp"] = np.full(time.size, 0.8)
    columns["gate"] = gate_wave(time, gate_moves, period)

    # the pin rises 1 mV a step, from 0.40 V at the first latch edge
    columns["pin"] = 0.40 + 1e-3 * (time - latch) / period
    return columns


def write_convert(folder, codes, name="convert.dat", period=PERIOD, latch=LATCH,
                  order=None, **options):
    columns = convert_table(codes, period, latch, **options)
    names = order or list(columns)
    return write_table(folder / name, names, [columns[key] for key in names])


# ---------------------------------------------------------------------------
# Conversion benches
# ---------------------------------------------------------------------------

CONVERT = ["convert", "--period", "2u", "--latch", "1.8u"]
CONVERT_FIGURES = [
    "code_errors", "worst_input_lsb", "worst_distance_lsb", "late_edges",
    "late_edges_input_lsb", "midrail_decisions", "midrail_input_lsb",
    "gate_settling_mv", "gate_settling_input_lsb",
    "vbn_excursion_mv", "vbn_input_lsb", "vcn_excursion_mv", "vcn_input_lsb",
    "vcp_excursion_mv", "vcp_input_lsb",
    "pin_low_v", "pin_low_input_lsb", "pin_high_v", "pin_high_input_lsb",
]


def test_convert_clean(tmp_path):
    order = conversion_order()
    write_convert(tmp_path, order)
    values = figures(post(tmp_path, *CONVERT, "--vdd", "1.8"))
    assert list(values) == CONVERT_FIGURES
    assert values["code_errors"] == 0
    assert values["worst_input_lsb"] == -1
    assert values["worst_distance_lsb"] == 0
    assert values["late_edges"] == 0
    assert values["late_edges_input_lsb"] == -1
    assert values["midrail_decisions"] == 0
    assert values["midrail_input_lsb"] == -1
    assert values["vbn_excursion_mv"] == pytest.approx(12.6, rel=1e-3)
    assert values["gate_settling_mv"] == pytest.approx(4.0, rel=1e-3)
    assert values["gate_settling_input_lsb"] == order[10]
    assert values["vcn_excursion_mv"] == pytest.approx(2.0, rel=1e-3)
    assert values["vcn_input_lsb"] == order[7]
    assert values["vcp_excursion_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["pin_low_v"] == pytest.approx(0.40, abs=1e-6)
    assert values["pin_low_input_lsb"] == order[0]
    assert values["pin_high_v"] == pytest.approx(0.40 + 1e-3 * (len(order) - 1), abs=1e-6)
    assert values["pin_high_input_lsb"] == order[-1]


def test_convert_gate_peak_in_either_order(tmp_path):
    order = conversion_order()
    moves = [(3, LATCH - 0.15e-6, 0.004), (10, LATCH - 0.15e-6, 0.001)]
    write_convert(tmp_path, order, gate_moves=moves)
    values = figures(post(tmp_path, *CONVERT, "--vdd", "1.8"))
    assert values["gate_settling_mv"] == pytest.approx(4.0, rel=1e-3)
    assert values["gate_settling_input_lsb"] == order[3]


def test_convert_late_edges(tmp_path):
    order = conversion_order()
    write_convert(tmp_path, order, late_step=12)
    values = figures(post(tmp_path, *CONVERT, "--vdd", "1.8"))
    assert values["late_edges"] == 2
    assert values["late_edges_input_lsb"] == order[12]
    assert values["code_errors"] == 0


def rest_at(columns, period, latch, cases):
    """Holds decisions at a level across latch edges, for (case, column, fraction of VDD)."""
    time = columns["time"]
    for case, column, fraction in cases:
        edge = case * period + latch
        inside = (time >= edge - 0.2e-6) & (time <= edge + 0.05e-6)
        columns[column] = np.where(inside, fraction * VDD, columns[column])
    return columns


def test_convert_midrail_decisions(tmp_path):
    # D5 rests at 0.54 VDD on step 20, D2 at 0.25 and D1 at 0.79 on step 33;
    # 0.15 and 0.85 VDD on step 40 count as settled
    order = conversion_order()
    columns = rest_at(convert_table(order), PERIOD, LATCH,
                      [(20, "d5", 0.54), (33, "d2", 0.25), (33, "d1", 0.79),
                       (40, "d4", 0.15), (40, "d3", 0.85)])
    write_table(tmp_path / "convert.dat", list(columns), list(columns.values()))
    values = figures(post(tmp_path, *CONVERT, "--vdd", "1.8"))
    assert values["midrail_decisions"] == 3
    assert values["midrail_input_lsb"] == order[33]


def test_convert_offset_skips_lead_in(tmp_path):
    write_convert(tmp_path, [32] + conversion_order())
    values = figures(post(tmp_path, *CONVERT, "--offset", "2u", "--vdd", "1.8"))
    assert values["code_errors"] == 0

    # without the offset every read lands one step early
    values = figures(post(tmp_path, *CONVERT, "--vdd", "1.8"))
    assert values["code_errors"] == 64


def test_convert_wrong_codes_worst_not_first(tmp_path):
    order = conversion_order()
    codes = list(order)

    # step 6 holds input 3 read 4 off, step 9 holds input 59 read 32 off
    codes[6] ^= 0b000100
    codes[9] ^= 0b100000
    write_convert(tmp_path, codes)
    values = figures(post(tmp_path, *CONVERT, "--vdd", "1.8"))
    assert values["code_errors"] == 2
    assert values["worst_input_lsb"] == 59
    assert values["worst_distance_lsb"] == 32

    # the same two errors the other way round
    codes = list(order)
    codes[6] ^= 0b100000
    codes[9] ^= 0b000100
    write_convert(tmp_path, codes)
    values = figures(post(tmp_path, *CONVERT, "--vdd", "1.8"))
    assert values["worst_input_lsb"] == 3
    assert values["worst_distance_lsb"] == 32


def test_convert_reordered_columns_and_env_vdd(tmp_path):
    order = ["time", "gate", "code0", "vbn", "d2", "code1", "code2", "vcp", "code3",
             "code4", "code5", "d0", "d1", "d3", "d4", "d5", "pin", "vcn"]
    write_convert(tmp_path, conversion_order(), order=order)
    values = figures(post(tmp_path, *CONVERT, vdd="1.8"))
    assert values["code_errors"] == 0
    assert values["vbn_excursion_mv"] == pytest.approx(12.6, rel=1e-3)
    assert values["gate_settling_mv"] == pytest.approx(4.0, rel=1e-3)


def test_convert_read_after_clock_to_output(tmp_path):
    write_convert(tmp_path, conversion_order())

    # an edge 0.1 us earlier reads the previous code, right only for the first
    # step because reset also gives code 0
    values = figures(post(tmp_path, "convert", "--period", "2u", "--latch", "1.7u",
                          "--vdd", "1.8"))
    assert values["code_errors"] == 63


def test_convert_fast(tmp_path):
    codes = conversion_order()
    codes[1] = 62
    write_convert(tmp_path, codes, name="convert_fast.dat", period=1e-6, latch=0.8e-6,
                  gate_moves=[(3, 0.65e-6, 0.001)])
    values = figures(post(tmp_path, "convert_fast", "--period", "1u", "--latch", "0.8u",
                          "--vdd", "1.8"))
    assert values["code_errors"] == 1
    assert values["worst_input_lsb"] == 63
    failure(post(tmp_path, *CONVERT, "--vdd", "1.8"), "convert.dat")


def test_convert_failures(tmp_path):
    failure(post(tmp_path, *CONVERT, "--vdd", "1.8"), "no such data file")
    failure(post(None, *CONVERT, "--vdd", "1.8"), "SIGNOFF_DIR")

    columns = ["time"] + CODES + DECISIONS + ["vcn", "vcp", "gate"]
    write_convert(tmp_path, conversion_order(), order=columns)
    failure(post(tmp_path, *CONVERT, "--vdd", "1.8"), "no column 'vbn'")

    columns = ["time"] + CODES + DECISIONS + ["vbn", "vcn", "vcp", "gate"]
    write_convert(tmp_path, conversion_order(), order=columns)
    failure(post(tmp_path, *CONVERT, "--vdd", "1.8"), "no column 'pin'")

    columns = ["time"] + CODES + DECISIONS[1:] + ["vbn", "vcn", "vcp", "gate"]
    write_convert(tmp_path, conversion_order(), order=columns)
    failure(post(tmp_path, *CONVERT, "--vdd", "1.8"), "no column 'd5'")

    path = write_convert(tmp_path, conversion_order())
    failure(post(tmp_path, *CONVERT), "SIGNOFF_VDD")
    failure(post(tmp_path, "convert", "--period", "1.8u", "--latch", "2u", "--vdd", "1.8"),
            "--latch")

    # data shorter than the sweep
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    failure(post(tmp_path, *CONVERT, "--vdd", "1.8"), "outside the data")

    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    failure(post(tmp_path, *CONVERT, "--vdd", "1.8"), "is not a number")

    result = post(tmp_path, "convert", "--period", "2q", "--latch", "1.8u")
    assert result.returncode != 0 and "not a number" in result.stderr


def test_convert_invalid_logic_level(tmp_path):
    columns = convert_table(conversion_order())
    read = 12 * PERIOD + LATCH + 0.1e-6
    columns["code5"][np.abs(columns["time"] - read) < 50e-9] = 0.9
    write_table(tmp_path / "convert.dat", list(columns), list(columns.values()))
    failure(post(tmp_path, *CONVERT, "--vdd", "1.8"), "CODE5")


# ---------------------------------------------------------------------------
# Mid-scale benches
# ---------------------------------------------------------------------------

def write_codes(folder, name, codes):
    time = np.arange(0.0, len(codes) * PERIOD + 1e-12, 10e-9)
    return write_table(folder / name, ["time"] + CODES, [time, *code_waves(time, codes)])


def test_ripple(tmp_path):
    codes = [32] * 12
    codes[2] = 34
    codes[5] = 31
    codes[10] = 40
    write_codes(tmp_path, "ripple.dat", codes)
    values = figures(post(tmp_path, "ripple", "--period", "2u", "--latch", "1.8u",
                          "--count", "10", "--vdd", "1.8"))
    assert values == {"code_deviation_lsb": 2, "codes_read": 10}

    values = figures(post(tmp_path, "ripple", "--period", "2u", "--latch", "1.8u",
                          "--count", "11", "--vdd", "1.8"))
    assert values == {"code_deviation_lsb": 8, "codes_read": 11}

    failure(post(tmp_path, "ripple", "--period", "2u", "--latch", "1.8u",
                 "--count", "13", "--vdd", "1.8"), "outside the data")
    failure(post(tmp_path, "ripple", "--period", "2u", "--latch", "1.8u",
                 "--count", "0", "--vdd", "1.8"), "--count")


def test_startup(tmp_path):
    codes = [32] * 12
    for step in (4, 6, 9, 10):
        codes[step] = 0
    write_codes(tmp_path, "startup.dat", codes)
    timing = ["--period", "2u", "--latch", "1.8u", "--vdd", "1.8"]

    # edges 11.8 us to 19.8 us, both window ends inclusive
    values = figures(post(tmp_path, "startup", *timing, "--from", "10u", "--to", "19.8u"))
    assert values == {"wrong_codes": 2, "codes_read": 5}
    values = figures(post(tmp_path, "startup", *timing, "--from", "11.8u", "--to", "19.7u"))
    assert values == {"wrong_codes": 1, "codes_read": 4}

    failure(post(tmp_path, "startup", *timing, "--from", "12u", "--to", "13u"),
            "no latch edge")
    failure(post(tmp_path, "startup", *timing, "--from", "20u", "--to", "10u"), "--to")


# ---------------------------------------------------------------------------
# Power, loop and gain
# ---------------------------------------------------------------------------

def write_power(folder, sign=1.0):
    time = np.array([0.0, 5e-6, 5e-6 + 1e-9, 6e-6, 6e-6 + 1e-9, 20e-6])
    current = sign * np.array([100e-6, 100e-6, 1.1e-3, 1.1e-3, 100e-6, 100e-6])
    write_table(folder / "power.dat", ["time", "supply_current"], [time, current])


def test_power(tmp_path):
    write_power(tmp_path)
    values = figures(post(tmp_path, "power", "--from", "2u", "--to", "12u", "--vdd", "1.8"))
    assert values["supply_uw"] == pytest.approx(360.0, rel=1e-4)
    values = figures(post(tmp_path, "power", "--from", "7u", "--to", "17u", vdd="1.98"))
    assert values["supply_uw"] == pytest.approx(198.0, rel=1e-4)

    failure(post(tmp_path, "power", "--from", "2u", "--to", "30u", "--vdd", "1.8"),
            "outside the data")
    write_power(tmp_path, sign=-1.0)
    failure(post(tmp_path, "power", "--from", "2u", "--to", "12u", "--vdd", "1.8"),
            "negative")


def write_loop(folder, gain, frequency):
    write_table(folder / "loop.dat", ["frequency", "loop_gain", "loop_gain"],
                [frequency, gain.real, gain.imag])


def test_loop(tmp_path):
    frequency = np.logspace(1, 10, 451)

    # two poles, 1 kHz and 5 MHz, dc gain 2000
    gain = 2000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 5e6))
    u = np.roots([1 / (1e3 * 5e6) ** 2, 1 / 1e3 ** 2 + 1 / 5e6 ** 2, 1 - 2000 ** 2])
    crossover = np.sqrt(u[u > 0][0].real)
    margin = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 5e6))

    write_loop(tmp_path, gain, frequency)
    values = figures(post(tmp_path, "loop"))
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert values["crossover_hz"] == pytest.approx(crossover, rel=2e-3)

    write_loop(tmp_path, -gain, frequency)
    failure(post(tmp_path, "loop"), "wrong sign")

    write_table(tmp_path / "loop.dat", ["frequency", "loop_gain"], [frequency, gain.real])
    failure(post(tmp_path, "loop"), "pair")


def write_gain(folder, t63=31.555e-6, upper_bits=True, flick=False):
    # thresholds halfway between sweep points, where interpolation is exact
    sweep = np.linspace(0.0, 1e-6, 101)
    d0 = np.where(sweep >= 0.245e-6, VDD, 0.0)
    write_table(folder / "gain_low.dat", ["iin", "d0"], [sweep, d0])

    # codes 60 to 63 across 30 uA to 32 uA, D0 also rises into code 61
    sweep = np.linspace(30e-6, 32e-6, 201)
    code = np.select([sweep < 30.25e-6, sweep < 30.75e-6, sweep < t63], [60, 61, 62], 63)
    if flick:
        # D0 flicks back high for one point as D1 rises into code 62
        code[np.flatnonzero(sweep >= 30.75e-6)[1]] = 63
    bits = [VDD * ((code >> bit) & 1) for bit in range(6)]
    names = ["iin", "d0", "d1", "d2", "d3", "d4", "d5"]
    if not upper_bits:
        bits[5] = np.zeros_like(sweep)
    write_table(folder / "gain_high.dat", names, [sweep, *bits])


def test_gain(tmp_path):
    write_gain(tmp_path)
    values = figures(post(tmp_path, "gain", "--iref", "10u", "--vdd", "1.8"))
    assert values["t1_ua"] == pytest.approx(0.245, abs=1e-4)
    assert values["t63_ua"] == pytest.approx(31.555, abs=1e-4)
    assert values["fullscale_error_pct"] == pytest.approx(1.0, abs=1e-3)

    write_gain(tmp_path, t63=30.905e-6)
    values = figures(post(tmp_path, "gain", "--iref", "10u", "--vdd", "1.8"))
    assert values["fullscale_error_pct"] == pytest.approx(-1.0968, abs=1e-3)

    write_gain(tmp_path, flick=True)
    values = figures(post(tmp_path, "gain", "--iref", "10u", "--vdd", "1.8"))
    assert values["t63_ua"] == pytest.approx(31.555, abs=1e-4)


def test_gain_failures(tmp_path):
    write_gain(tmp_path, upper_bits=False)
    failure(post(tmp_path, "gain", "--iref", "10u", "--vdd", "1.8"), "d5 to d1")

    write_gain(tmp_path)
    (tmp_path / "gain_low.dat").unlink()
    failure(post(tmp_path, "gain", "--iref", "10u", "--vdd", "1.8"), "gain_low.dat")

    write_gain(tmp_path)
    path = tmp_path / "gain_high.dat"
    path.write_text(path.read_text().replace(" d3 ", " dx ", 1))
    failure(post(tmp_path, "gain", "--iref", "10u", "--vdd", "1.8"), "no column 'd3'")



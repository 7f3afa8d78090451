#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  Datasheet curves from a sign-off run folder
# ---------------------------------------------------------------------------
"""Usage: python3 doc/plots.py RUN_FOLDER [--out doc]

RUN_FOLDER is the out folder of `signoff run signoff/yelquant.toml`
(build/signoff/yelquant by default), whose spec/ holds one folder a bench.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from steps import order as input_order
from yelquant.model import MeasureError, linearity_curves, read_sweep, transitions_from_codes

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LEVELS  = ("0.5u", "32u")
SIZE    = (6.4, 4.2)
DPI     = 90


class PlotError(Exception):
    pass


def read_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise PlotError(f"{path} holds no data")
    try:
        return np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{path} has a line that is not numbers")


# ---------------------------------------------------------------------------
# Input loop
# ---------------------------------------------------------------------------

def loop(spec, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 5.2))
    for corner in CORNERS:
        for level in LEVELS:
            table = read_table(spec / "loop" / f"{corner}_iin_{level}" / "loop.dat")
            frequency = table[:, 0]
            gain = table[:, 1] + 1j * table[:, 2]
            label = f"{corner}, {level.replace('u', ' uA')}"
            gain_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
            phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    gain_axis.axhline(0, color="black", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=6, ncol=2)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_gain_phase.png", dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Converted codes
# ---------------------------------------------------------------------------

def codes_read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    match = re.search(r"^codes read:((?: -?\d+)+)\s*$", text, re.M)
    if not match:
        raise PlotError(f"{path} has no line of codes read")
    return [int(value) for value in match.group(1).split()]


def convert(spec, out):
    order = input_order()
    figure, (code_axis, error_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(SIZE[0], 5.2), gridspec_kw={"height_ratios": [3, 1]})
    for offset, corner in enumerate(CORNERS):
        codes = codes_read(spec / "convert" / corner / "post.log")
        if len(codes) != len(order):
            raise PlotError(f"convert at {corner} read {len(codes)} codes, not {len(order)}")
        inputs = np.array(order)
        read = np.array(codes)
        rank = np.argsort(inputs)
        code_axis.step(inputs[rank], read[rank] + 0.15 * offset, where="mid", label=corner)
        error_axis.plot(inputs[rank], read[rank] - inputs[rank], "o", markersize=2.5, label=corner)
    code_axis.set_ylabel("code (offset 0.15 per corner)")
    error_axis.set_ylabel("code - input")
    error_axis.set_xlabel("input (LSB)")
    error_axis.set_ylim(-1.5, 1.5)
    code_axis.legend(fontsize=7)
    for axis in (code_axis, error_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "convert_codes.png", dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def sample_folders(spec):
    folders = sorted((spec / "model").glob("tt_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{spec / 'model'} holds no sample folder")
    return folders


def sample_curves(folder, calibrated):
    path = folder / f"model_tb_cal{int(calibrated)}.log"
    try:
        _, _, changes, _ = read_sweep(path.read_text())
        return linearity_curves(transitions_from_codes(changes))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except MeasureError as error:
        raise PlotError(f"{path}: {error}")


def linearity(spec, out):
    folders = sample_folders(spec)
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(7.6, 5.2))
    for column, calibrated in enumerate((False, True)):
        worst_dnl = worst_inl = 0.0
        for folder in folders:
            dnl, inl = sample_curves(folder, calibrated)
            axes[0, column].plot(np.arange(1, len(dnl) + 1), dnl, linewidth=0.5)
            axes[1, column].plot(np.arange(len(inl)), inl, linewidth=0.5)
            worst_dnl = max(worst_dnl, np.max(np.abs(dnl)))
            worst_inl = max(worst_inl, np.max(np.abs(inl)))
        state = "after calibration" if calibrated else "before calibration"
        axes[0, column].set_title(f"{state}, {len(folders)} samples\n"
                                  f"worst DNL {worst_dnl:.3f}, INL {worst_inl:.3f} LSB", fontsize=8)
        axes[1, column].set_xlabel("code")
    axes[0, 0].set_ylabel("DNL (LSB)")
    axes[1, 0].set_ylabel("INL (LSB)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.set_ylim(-0.6, 0.6)
    figure.tight_layout()
    figure.savefig(out / "model_linearity.png", dpi=DPI)
    plt.close(figure)


def transfer(spec, out):
    path = spec / "agreement" / "tt" / "agreement_points.txt"
    try:
        points = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if points.ndim != 2 or points.shape[1] != 2:
        raise PlotError(f"{path} does not hold two columns of transitions")
    figure, (code_axis, difference_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(SIZE[0], 5.2), gridspec_kw={"height_ratios": [3, 1]})
    codes = np.arange(1, len(points) + 1)
    for column, label in enumerate(("model", "transistors, extracted array")):
        edges = np.concatenate([[0.0], points[:, column], [points[-1, column] + 1]])
        code_axis.step(edges, np.concatenate([[0], codes, [codes[-1]]]), where="post", label=label)
    difference_axis.plot(codes, points[:, 0] - points[:, 1], "o", markersize=2.5)
    code_axis.set_ylabel("code")
    code_axis.legend(fontsize=7)
    difference_axis.set_ylabel("model - transistors\n(LSB)")
    difference_axis.set_xlabel("input (LSB), transition k at its code")
    for axis in (code_axis, difference_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_transfer.png", dpi=DPI)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run folder")
    parser.add_argument("run", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)
    spec = options.run / "spec"
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec} is not a folder")
        loop(spec, options.out)
        convert(spec, options.out)
        linearity(spec, options.out)
        transfer(spec, options.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

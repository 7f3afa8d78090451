#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# draw.py  Types out a leaf schematic from its device table
# ---------------------------------------------------------------------------
"""Writes xschem/NAME.sch from xschem/NAME.devices.

Usage: python3 xschem/draw.py NAME [NAME ...]
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

PIN_SYMBOLS = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}

# pin offsets of the kit symbols, as (x, y, side)
MOS_PINS = {
    "nfet": {"D": (20, -30, "r"), "G": (-20, 0, "l"), "S": (20, 30, "r"), "B": (20, 0, "r")},
    "pfet": {"D": (20, 30, "r"), "G": (-20, 0, "l"), "S": (20, -30, "r"), "B": (20, 0, "r")},
}
CAP_PINS = {"c0": (0, -30, "r"), "c1": (0, 30, "r")}
RES_PINS = {"P": (0, -30, "r"), "M": (0, 30, "r"), "B": (-20, 0, "l")}

COLUMN_PITCH = 900
ROW_PITCH = 160
ROWS_PER_COLUMN = 14

# half-LSB unit, two series halves under one gate line
UNIT_MODEL = "nfet_01v8"
UNIT_W = "1"
UNIT_L = "15"
UNIT_GATE = "VBN"


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Table reader
# ---------------------------------------------------------------------------

def unit_stacks(group, count, drain, reason):
    """Two vector instances: COUNT upper and lower halves with own middles."""
    suffix = f"[{count - 1}:0]" if count > 1 else ""
    middle = f"X{group}{suffix}"
    common = dict(model=UNIT_MODEL, W=UNIT_W, L=UNIT_L, mult="1", column_break=False)
    return [
        dict(name=f"MU{group}A{suffix}", nets=[drain, UNIT_GATE, middle, "VSS"],
             reason=f"{count} units: {reason}", **common),
        dict(name=f"MU{group}B{suffix}", nets=[middle, UNIT_GATE, "VSS", "VSS"],
             reason="lower halves of the same units", **common),
    ]


def read_table(path):
    ports = []
    devices = []
    previous_blank = True
    column_break = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            previous_blank = True
            continue
        if line.startswith("#"):
            column_break = column_break or previous_blank
            previous_blank = False
            continue
        previous_blank = False
        words = line.split()
        if words[0] == "unit":
            if len(words) < 5 or not words[2].isdigit() or int(words[2]) < 1:
                raise TableError(f"{path.name}:{number}: expected unit GROUP COUNT DRAIN reason")
            stacks = unit_stacks(words[1], int(words[2]), words[3], " ".join(words[4:]))
            stacks[0]["column_break"] = column_break
            column_break = False
            devices += stacks
            continue
        if words[0] == "ports":
            for word in words[1:]:
                name, _, direction = word.partition(":")
                if direction not in PIN_SYMBOLS:
                    raise TableError(f"{path.name}:{number}: bad port direction in {word}")
                ports.append((name, direction))
            continue
        if len(words) < 10:
            raise TableError(f"{path.name}:{number}: expected name model W L mult D G S B reason")
        name, model, width, length, mult = words[:5]
        nets = words[5:9]
        reason = " ".join(words[9:])
        for value in (width, length, mult):
            try:
                float(value)
            except ValueError:
                raise TableError(f"{path.name}:{number}: {value} is not a number") from None
        if not model.startswith(("nfet", "pfet", "cap_mim", "res_high_po")):
            raise TableError(f"{path.name}:{number}: unknown model {model}")
        devices.append(dict(name=name, model=model, W=width, L=length, mult=mult,
                            nets=nets, reason=reason, column_break=column_break))
        column_break = False
    if not ports:
        raise TableError(f"{path.name}: no ports line")
    return ports, devices


# ---------------------------------------------------------------------------
# Schematic writer
# ---------------------------------------------------------------------------

def label(x, y, side, net, index):
    flip = 1 if side == "r" else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} sig_type=std_logic lab={net}}}"


def mos_instance(device, x, y):
    kind = "pfet" if device["model"].startswith("pfet") else "nfet"
    attributes = (
        f"name={device['name']} L={device['L']} W={device['W']} nf=1 mult={device['mult']} "
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 "
        f"model={device['model']} spiceprefix=X"
    )
    lines = [f"C {{sky130_fd_pr/{device['model']}.sym}} {x} {y} 0 0 {{{attributes}}}"]
    pins = MOS_PINS[kind]
    return lines, [(x + dx, y + dy, side, net)
                   for (dx, dy, side), net in zip((pins[p] for p in "DGSB"), device["nets"])]


def passive_instance(device, x, y, pins, count_key):
    attributes = (f"name={device['name']} model={device['model']} W={device['W']} "
                  f"L={device['L']} {count_key}={device['mult']} spiceprefix=X")
    lines = [f"C {{sky130_fd_pr/{device['model']}.sym}} {x} {y} 0 0 {{{attributes}}}"]
    return lines, [(x + dx, y + dy, side, net)
                   for (dx, dy, side), net in zip(pins.values(), device["nets"][:len(pins)])]


def cap_instance(device, x, y):
    return passive_instance(device, x, y, CAP_PINS, "MF")


def res_instance(device, x, y):
    return passive_instance(device, x, y, RES_PINS, "mult")


def schematic(name, ports, devices):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: generated by draw.py from {name}.devices}} -400 -260 0 0 0.4 0.4 {{}}")
    labels = 0

    for index, (port, direction) in enumerate(ports):
        out.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {index * 40} 0 0 {{name=p{index} lab={port}}}")

    # A table section that follows a blank line starts a new column, so the
    # array's groups stand beside the node that they feed.
    column, row = 0, -1
    for index, device in enumerate(devices):
        row += 1
        if (device["column_break"] and index > 0) or row == ROWS_PER_COLUMN:
            column, row = column + 1, 0
        x = column * COLUMN_PITCH
        y = row * ROW_PITCH
        if device["model"].startswith("cap"):
            make = cap_instance
        elif device["model"].startswith("res"):
            make = res_instance
        else:
            make = mos_instance
        lines, pins = make(device, x, y)
        out.extend(lines)
        for px, py, side, net in pins:
            labels += 1
            out.append(label(px, py, side, net, labels))
        text = f"{device['mult']} x {device['W']}/{device['L']}: {device['reason']}"
        out.append(f"T {{{text}}} {x + 130} {y - 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main(names):
    if not names:
        print("usage: draw.py NAME [NAME ...]", file=sys.stderr)
        return 2
    for name in names:
        table = HERE / f"{name}.devices"
        if not table.exists():
            print(f"draw.py: no table {table}", file=sys.stderr)
            return 1
        try:
            ports, devices = read_table(table)
        except TableError as error:
            print(f"draw.py: {error}", file=sys.stderr)
            return 1
        (HERE / f"{name}.sch").write_text(schematic(name, ports, devices))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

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

COLUMN_PITCH = 1100
ROWS_PER_COLUMN = 8

# half-LSB unit, two series halves under one gate line, sized by the half row
UNIT_GATE = "VBN"


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Table reader
# ---------------------------------------------------------------------------

def unit_stacks(group, count, drain, reason, half):
    """Two vector instances: COUNT upper and lower halves with own middles."""
    suffix = f"[{count - 1}:0]" if count > 1 else ""
    middle = f"X{group}{suffix}"
    common = dict(model=half["model"], W=half["W"], L=half["L"], mult="1", column_break=False)
    return [
        dict(name=f"MU{group}A{suffix}", nets=[drain, UNIT_GATE, middle, "VSS"],
             reason=f"{count} units: {reason}", **common),
        dict(name=f"MU{group}B{suffix}", nets=[middle, UNIT_GATE, "VSS", "VSS"],
             reason="lower halves of the same units", **common),
    ]


def check_numbers(path, number, *values):
    for value in values:
        try:
            float(value)
        except ValueError:
            raise TableError(f"{path.name}:{number}: {value} is not a number") from None


def read_table(path):
    ports = []
    devices = []
    half = None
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
        if words[0] == "half":
            if len(words) < 5 or half is not None:
                raise TableError(f"{path.name}:{number}: expected one half MODEL W L reason")
            check_numbers(path, number, words[2], words[3])
            if not words[1].startswith("nfet"):
                raise TableError(f"{path.name}:{number}: unit halves must be NMOS, not {words[1]}")
            half = dict(model=words[1], W=words[2], L=words[3], reason=" ".join(words[4:]))
            continue
        if words[0] == "unit":
            if len(words) < 5 or not words[2].isdigit() or int(words[2]) < 1:
                raise TableError(f"{path.name}:{number}: expected unit GROUP COUNT DRAIN reason")
            if half is None:
                raise TableError(f"{path.name}:{number}: unit row before the half row")
            stacks = unit_stacks(words[1], int(words[2]), words[3], " ".join(words[4:]), half)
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
        check_numbers(path, number, width, length, mult)
        if not model.startswith(("nfet", "pfet", "cap_mim", "res_high_po")):
            raise TableError(f"{path.name}:{number}: unknown model {model}")
        devices.append(dict(name=name, model=model, W=width, L=length, mult=mult,
                            nets=nets, reason=reason, column_break=column_break))
        column_break = False
    if not ports:
        raise TableError(f"{path.name}: no ports line")
    return ports, devices, half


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


def text(x, y, words):
    return f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}"


def wire(x0, y0, x1, y1):
    return f"N {x0} {y0} {x1} {y1} {{}}"


def device_text(device):
    return f"{device['mult']} x {device['W']}/{device['L']}: {device['reason']}"


def groups_of(devices):
    """Each unit stack pair with the cascode and switches that follow it."""
    groups = []
    for device in devices:
        if device["name"].startswith("MU") and device["name"][2:].split("[")[0].endswith("A"):
            groups.append(dict(units=[device], rest=[], column_break=device["column_break"]))
        elif device["name"].startswith("MU"):
            groups[-1]["units"].append(device)
        elif groups and not device["column_break"]:
            groups[-1]["rest"].append(device)
        else:
            groups.append(dict(units=[], rest=[device], column_break=device["column_break"]))
    return groups


class Sheet:
    """Instances, wires and net labels of one schematic."""

    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, side, net):
        self.labels += 1
        self.lines.append(label(x, y, side, net, self.labels))

    def mos(self, device, x, y, skip=()):
        lines, pins = mos_instance(device, x, y)
        self.lines += lines
        for (px, py, side, net), pin in zip(pins, "DGSB"):
            if pin not in skip:
                self.label(px, py, side, net)
        return {pin: (px, py) for (px, py, _, _), pin in zip(pins, "DGSB")}

    def wire(self, x0, y0, x1, y1):
        self.lines.append(wire(x0, y0, x1, y1))


# A group is drawn as it conducts: the two unit halves upright at the bottom,
# the group cascode above them and the switch pair side by side on top, with
# wires between. Gates, bodies and the outer drains carry net labels.
GROUP_HEIGHT = 520
TEXT_OFFSET = 260


def draw_group(sheet, group, x, y):
    upper, lower = (group["units"] + [None, None])[:2]
    rest = list(group["rest"])
    top = y

    if lower is not None:
        pins = sheet.mos(lower, x, y, skip="DS")
        sheet.wire(pins["S"][0], pins["S"][1], pins["S"][0], pins["S"][1] + 20)
        sheet.label(pins["S"][0], pins["S"][1] + 20, "r", "VSS")
        sheet.lines.append(text(x + TEXT_OFFSET, y - 10, device_text(lower)))
        middle = pins["D"]
        pins = sheet.mos(upper, x, y - 100, skip="S")
        sheet.wire(pins["S"][0], pins["S"][1], middle[0], middle[1])
        sheet.label(middle[0], middle[1], "r", lower["nets"][0])
        sheet.lines.append(text(x + TEXT_OFFSET, y - 110, device_text(upper)))
        drain = pins["D"]
        top = y - 100
    else:
        drain = None

    # cascode above the units
    if rest and (drain is None or rest[0]["nets"][2] == upper["nets"][0]):
        cascode = rest.pop(0)
        pins = sheet.mos(cascode, x, top - 100, skip="S" if drain else "")
        if drain:
            sheet.wire(drain[0], drain[1], pins["S"][0], pins["S"][1])
        sheet.lines.append(text(x + TEXT_OFFSET, top - 110, device_text(cascode)))
        drain = pins["D"]
        top -= 100

    # switch pair side by side on the cascode's drain
    if rest:
        left = rest[0]
        right = rest[1] if len(rest) > 1 else None
        left_pins = sheet.mos(left, x - 80, top - 120, skip="S")
        points = [left_pins["S"]]
        if right is not None:
            skip = "D" if right["model"].startswith("pfet") else "S"
            right_pins = sheet.mos(right, x + 80, top - 120, skip=skip)
            points.append(right_pins[skip])
        rail = top - 65
        for px, py in points:
            sheet.wire(px, py, px, rail)
        sheet.wire(points[0][0], rail, drain[0], rail)
        if right is not None:
            sheet.wire(drain[0], rail, points[1][0], rail)
        sheet.wire(drain[0], drain[1], drain[0], rail)
        sheet.label(drain[0], rail, "r", left["nets"][2])
        sheet.lines.append(text(x + TEXT_OFFSET, top - 150, device_text(left)))
        if right is not None:
            sheet.lines.append(text(x + TEXT_OFFSET, top - 120, device_text(right)))
        rest = rest[2:]

    for index, device in enumerate(rest):
        sheet.mos(device, x, top - 120 * (index + 2))
        sheet.lines.append(text(x + TEXT_OFFSET, top - 120 * (index + 2) - 10, device_text(device)))


def schematic(name, ports, devices, half=None):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: generated by draw.py from {name}.devices}} -400 -560 0 0 0.4 0.4 {{}}")
    if half is not None:
        out.append(text(-400, -480, f"unit halves {half['model']} {half['W']}/{half['L']}: {half['reason']}"))

    for index, (port, direction) in enumerate(ports):
        out.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {index * 40} 0 0 {{name=p{index} lab={port}}}")

    # A table section that follows a blank line starts a new column, so the
    # array's groups stand beside the node that they feed.
    sheet = Sheet()
    column, row = 0, -1
    for index, group in enumerate(groups_of(devices)):
        row += 1
        if (group["column_break"] and index > 0) or row == ROWS_PER_COLUMN:
            column, row = column + 1, 0
        draw_group(sheet, group, column * COLUMN_PITCH, row * GROUP_HEIGHT)
    return "\n".join(out + sheet.lines) + "\n"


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
            ports, devices, half = read_table(table)
        except TableError as error:
            print(f"draw.py: {error}", file=sys.stderr)
            return 1
        (HERE / f"{name}.sch").write_text(schematic(name, ports, devices, half))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

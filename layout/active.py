#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# active.py  Extracted array netlist without its dummies
# ---------------------------------------------------------------------------
"""Flat netlist of the drawn threshold array for the transistor benches.

Reads Magic's flat extraction (layout/extract.tcl) and writes the array as the
subcircuit that the benches instantiate, with the schematic's port order:

* a device whose drain, gate, source and body are one net is left out. The
  array's dummies are such devices, all four terminals on VSS: no voltage
  across them, so no current and no charge, but every simulator step would
  still evaluate them (676 of 2353 devices);
* a capacitor of zero value, or from a net to itself, is left out;
* Magic's names for unlabelled nets (a_934_13390#) become net_934_13390, as
  '#' has no place in a SPICE node name.

Usage: python3 layout/active.py MAGIC_NETLIST SCHEMATIC_NETLIST OUT
"""
import re
import sys


def joined(path):
    """Lines of a SPICE file with '+' continuations folded in."""
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def ports(path, name):
    for line in joined(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise SystemExit(f"active: no subcircuit {name} in {path}")


def node(name):
    return re.sub(r"^a_(n?\d+)_(n?\d+)#$", r"net_\1_\2", name).replace("#", "_")


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise SystemExit(f"active: unread capacitance {text}")
    return float(m.group(1))


def main(magic, schematic, out):
    order = ports(schematic, "threshold_array")
    body, extracted, dropped, zero = [], None, 0, 0
    for line in joined(magic):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            extracted = words[2:]
        elif key == ".ends":
            break
        elif key.startswith("x"):
            nets = words[1:5]
            if len(set(nets)) == 1:
                dropped += 1
                continue
            body.append(" ".join([words[0]] + [node(n) for n in nets] + words[5:]))
        elif key.startswith("c"):
            a, b = words[1], words[2]
            if a == b or value(words[3]) == 0:
                zero += 1
                continue
            body.append(" ".join([words[0], node(a), node(b)] + words[3:]))
        else:
            raise SystemExit(f"active: unread line: {line}")
    if extracted is None or sorted(extracted) != sorted(order):
        raise SystemExit(f"active: ports {extracted} differ from the schematic's {order}")
    with open(out, "w") as f:
        f.write("* threshold_array: Magic's flat extraction of build/layout/threshold_array.gds\n")
        f.write("* with its capacitance, written by layout/active.py (generated, do not edit);\n")
        f.write(f"* {dropped} devices with all four terminals on one net and {zero} zero\n")
        f.write("* capacitors are left out\n")
        f.write(".subckt threshold_array " + " ".join(order) + "\n")
        f.write("\n".join(body) + "\n.ends threshold_array\n")
    print(f"active: {len(body)} elements, {dropped} shorted devices and {zero} zero capacitors left out")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])

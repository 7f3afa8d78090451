#!/usr/bin/env python3
# ============================================================================
# to_spice.py    Gate-level Verilog to SPICE subcircuit converter
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

SCRIPT        = "logic/to_spice.py"
KIT_RELATIVE  = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RAILS         = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES      = ("VDD", "VSS")


class ConversionError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read {what} {path}: {error.strerror}")


# ============================================================================
# Verilog tokens
# ============================================================================

TOKEN = re.compile(
    r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*\s*'[sS]?[bB][01xXzZ?_]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{}:;,.=#])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text, path):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ConversionError(f"{path}:{line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        position = match.end()
        if kind in ("space", "comment", "attribute"):
            continue
        if kind == "escaped":
            kind, value = "name", value[1:]
        elif kind == "constant":
            value = value.replace(" ", "")
        tokens.append((kind, value))
    return tokens


class Cursor:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, kind=None):
        if self.index >= len(self.tokens):
            raise ConversionError(f"{self.path}: unexpected end of file")
        token_kind, value = self.tokens[self.index]
        if kind and token_kind != kind:
            raise ConversionError(f"{self.path}: expected {kind}, found {value!r}")
        self.index += 1
        return value

    def expect(self, symbol):
        value = self.take()
        if value != symbol:
            raise ConversionError(f"{self.path}: expected {symbol!r}, found {value!r}")

    def accept(self, symbol):
        if self.peek() == symbol:
            self.index += 1
            return True
        return False


# ============================================================================
# Verilog netlist
# ============================================================================

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        if name not in self.ranges:
            return [(name, None)]
        left, right = self.ranges[name]
        step = -1 if left > right else 1
        return [(name, index) for index in range(left, right + step, step)]


def parse_range(cursor):
    if not cursor.accept("["):
        return None
    left = int(cursor.take("number"))
    cursor.expect(":")
    right = int(cursor.take("number"))
    cursor.expect("]")
    return left, right


def parse_expression(cursor, module):
    if cursor.accept("{"):
        bits = []
        while True:
            bits += parse_expression(cursor, module)
            if cursor.accept("}"):
                return bits
            cursor.expect(",")

    if cursor.peek() is None:
        raise ConversionError(f"{cursor.path}: unexpected end of file")
    kind, value = cursor.tokens[cursor.index]
    if kind == "constant":
        cursor.index += 1
        width, digits = value.split("'")
        digits = digits.lstrip("sS")[1:].replace("_", "")
        width = int(width) if width else len(digits)
        digits = digits.rjust(width, "0")[-width:]
        return [("'" + digit.lower(), None) for digit in digits]

    name = cursor.take("name")
    if not cursor.accept("["):
        return module.bits(name)
    left = int(cursor.take("number"))
    if cursor.accept(":"):
        right = int(cursor.take("number"))
        cursor.expect("]")
        step = -1 if left > right else 1
        return [(name, index) for index in range(left, right + step, step)]
    cursor.expect("]")
    return [(name, left)]


def parse_declaration(cursor, module):
    cursor.accept("wire")
    cursor.accept("reg")
    bounds = parse_range(cursor)
    while True:
        name = cursor.take("name")
        if bounds:
            module.ranges[name] = bounds
        if cursor.accept(";"):
            return
        cursor.expect(",")


def parse_instance(cursor, module, cell):
    if cursor.accept("#"):
        raise ConversionError(f"{cursor.path}: parameterised instance of {cell} is not supported")
    instance = cursor.take("name")
    cursor.expect("(")
    pins = {}
    while not cursor.accept(")"):
        if not cursor.accept("."):
            raise ConversionError(f"{cursor.path}: instance {instance} uses positional connections")
        pin = cursor.take("name")
        cursor.expect("(")
        bits = [] if cursor.peek() == ")" else parse_expression(cursor, module)
        cursor.expect(")")
        if len(bits) > 1:
            raise ConversionError(f"{cursor.path}: pin {pin} of {instance} is wider than one bit")
        pins[pin] = bits[0] if bits else None
        cursor.accept(",")
    cursor.expect(";")
    module.instances.append((instance, cell, pins))


def parse_module(cursor):
    module = Module(cursor.take("name"))
    if cursor.accept("("):
        while not cursor.accept(")"):
            module.ports.append(cursor.take("name"))
            cursor.accept(",")
    cursor.expect(";")

    while True:
        keyword = cursor.take()
        if keyword == "endmodule":
            return module
        if keyword in ("input", "output", "inout", "wire", "reg"):
            parse_declaration(cursor, module)
        elif keyword == "assign":
            while True:
                target = parse_expression(cursor, module)
                cursor.expect("=")
                source = parse_expression(cursor, module)
                if len(target) != len(source):
                    raise ConversionError(f"{cursor.path}: width mismatch in assign to {target[0][0]}")
                module.assigns += zip(target, source)
                if cursor.accept(";"):
                    break
                cursor.expect(",")
        else:
            parse_instance(cursor, module, keyword)


def parse_verilog(path):
    cursor = Cursor(tokenize(read_text(path, "netlist"), path), path)
    modules = {}
    while cursor.peek() is not None:
        if cursor.take() == "module":
            module = parse_module(cursor)
            modules[module.name] = module
    return modules


# ============================================================================
# Kit netlist
# ============================================================================

def parse_kit(path):
    cells = {}
    current = None
    for line in read_text(path, "cell netlist").splitlines():
        words = line.split()
        if current is None:
            if words and words[0].lower() == ".subckt":
                current = {"name": words[1], "pins": words[2:], "lines": [line], "header": True}
            continue
        current["lines"].append(line)
        if current["header"] and line.startswith("+"):
            current["pins"] += words[1:]
        else:
            current["header"] = False
        if words and words[0].lower() == ".ends":
            cells[current["name"]] = current
            current = None
    return cells


def kit_children(cell, cells):
    children = []
    for statement in re.split(r"\n(?!\+)", "\n".join(cell["lines"][1:-1])):
        words = statement.replace("\n+", " ").split()
        if not words or not words[0].upper().startswith("X"):
            continue
        master = [word for word in words[1:] if "=" not in word][-1]
        if master in cells:
            children.append(master)
    return children


def used_cells(names, cells):
    order = []
    pending = list(names)
    while pending:
        name = pending.pop(0)
        if name in order:
            continue
        order.append(name)
        pending += kit_children(cells[name], cells)
    return order


# ============================================================================
# Node names
# ============================================================================

def legal(text, node=True):
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if node and not text[:1].isalpha():
        text = "n" + text
    return text


class NodeNames:
    def __init__(self, module):
        self.taken = {name.upper() for name in SUPPLIES}
        self.names = {}
        self.parent = {}
        self.ports = []
        for port in module.ports:
            for bit in module.bits(port):
                name = legal(port).upper() + ("" if bit[1] is None else str(bit[1]))
                self.ports.append(self.claim(bit, name))

    def fresh(self, wanted):
        name = wanted
        suffix = 1
        while name.upper() in self.taken:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.taken.add(name.upper())
        return name

    def claim(self, bit, wanted):
        self.names[bit] = self.fresh(wanted)
        return self.names[bit]

    def find(self, bit):
        while bit in self.parent:
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        for bit in (first, second):
            if bit[0].startswith("'"):
                raise ConversionError(
                    f"constant {bit[0][1:]} in an assign, map constants to tie cells first")
        first, second = self.find(first), self.find(second)
        if first == second:
            return None
        if first in self.names and second in self.names:
            return self.names[first], self.names[second]
        if second in self.names:
            first, second = second, first
        self.parent[second] = first
        return None

    def node(self, bit):
        bit = self.find(bit)
        if bit[0].startswith("'"):
            raise ConversionError(
                f"constant {bit[0][1:]} reaches a cell pin, map constants to tie cells first")
        if bit not in self.names:
            name, index = bit
            self.claim(bit, legal(name if index is None else f"{name}_{index}"))
        return self.names[bit]


# ============================================================================
# Conversion
# ============================================================================

def convert(verilog_path, kit_path, output_path, top):
    modules = parse_verilog(verilog_path)
    if not modules:
        raise ConversionError(f"{verilog_path}: no module found")
    if top is None:
        if len(modules) != 1:
            raise ConversionError(f"{verilog_path}: several modules found, name one with --top")
        top = next(iter(modules))
    if top not in modules:
        raise ConversionError(f"{verilog_path}: module {top} not found")
    module = modules[top]
    cells = parse_kit(kit_path)

    nodes = NodeNames(module)
    shorts = []
    for target, source in module.assigns:
        pair = nodes.join(target, source)
        if pair:
            shorts.append(pair)

    # Instances
    body = []
    labels = set()
    for instance, cell, pins in module.instances:
        if cell not in cells:
            raise ConversionError(
                f"cell {cell} of instance {instance} not found in {kit_path}")
        kit_pins = cells[cell]["pins"]
        unknown = sorted(set(pins) - set(kit_pins))
        if unknown:
            raise ConversionError(
                f"instance {instance} connects {', '.join(unknown)}, not pins of {cell}")
        label = legal(instance, node=False)
        while label.upper() in labels:
            label += "_"
        labels.add(label.upper())
        connections = []
        for pin in kit_pins:
            if pin in RAILS:
                connections.append(RAILS[pin])
            elif pins.get(pin) is None:
                # Unconnected pins get their own node, so that an unused
                # output (such as LO of a tie cell) never shorts to another.
                connections.append(nodes.fresh(f"nc_{label}_{pin}"))
            else:
                connections.append(nodes.node(pins[pin]))
        body.append(f"X{label} {' '.join(connections)} {cell}")

    # Port aliases
    # Ports joined by an assign get a 0 V source between them, because a
    # subcircuit cannot list the same node under two port names.
    for index, (first, second) in enumerate(shorts):
        body.append(f"Vshort{index} {first} {second} 0")

    # Output
    lines = [
        f"* Generated by {SCRIPT} from {Path(verilog_path).name}, do not edit",
        f"* Cell definitions copied from {Path(kit_path).name}",
        "",
        f".subckt {top} {' '.join(nodes.ports + list(SUPPLIES))}",
        *body,
        f".ends {top}",
    ]
    for name in used_cells(sorted({cell for _, cell, _ in module.instances}), cells):
        lines += ["", *cells[name]["lines"]]

    output = Path(output_path)
    output.parent.mkdir(parents=True, exist_ok=True)
    scratch = output.with_name(output.name + ".tmp")
    scratch.write_text("\n".join(lines) + "\n")
    os.replace(scratch, output)
    return len(module.instances)


def main():
    parser = argparse.ArgumentParser(description="Convert a gate-level netlist to a SPICE subcircuit.")
    parser.add_argument("verilog", help="gate-level Verilog from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="standard cell SPICE netlist (default from PDK_ROOT)")
    parser.add_argument("--top", help="module to convert (default is the only one)")
    arguments = parser.parse_args()

    kit = arguments.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("to_spice.py: error: PDK_ROOT is not set and --kit is not given")
        kit = os.path.join(os.environ["PDK_ROOT"], KIT_RELATIVE)

    try:
        count = convert(arguments.verilog, kit, arguments.output, arguments.top)
    except ConversionError as error:
        sys.exit(f"to_spice.py: error: {error}")
    print(f"to_spice.py: wrote {arguments.output} ({count} instances)")


if __name__ == "__main__":
    main()

# ---------------------------------------------------------------------------
# followers.py  Phase margin of the clamp line followers
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from yelquant.measure import (
    MeasureError, complex_column, phase_margin, print_figures, read_table, run_folder,
)

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "followers.sp"
CELL   = "bias_gen"
OPENED = "bias_gen_open"

# each line and the type of its follower's feedback device
LINES = [("VBL", "nfet"), ("VBH", "pfet")]

ERROR_LINE = re.compile(r"\berror\b|no such vector|not available|failed", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Opened bias cell
# ---------------------------------------------------------------------------

def subcircuit(netlist, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = None
    for index, line in enumerate(joined):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return joined[start:index + 1]
    raise MeasureError(f"the netlist holds no subcircuit {name}")


def open_cell(lines):
    """The bias cell with each follower's feedback gate on a port of its own.

    The feedback device is found by its connections (drain and gate on the
    line), so that a renamed device is still opened, and exactly one must match.
    """
    header = lines[0].split()
    header[1] = OPENED
    opened = [" ".join(header + [f"{line}_GATE" for line, _ in LINES])]
    found = {line: 0 for line, _ in LINES}
    for text in lines[1:]:
        words = text.split()
        for line, kind in LINES:
            if (len(words) > 5 and words[0].upper().startswith("X")
                    and words[1] == line and words[2] == line
                    and kind in words[5]):
                words[2] = f"{line}_GATE"
                found[line] += 1
                text = " ".join(words)
        opened.append(text)
    for line, count in found.items():
        if count != 1:
            raise MeasureError(f"{count} feedback devices found on {line}, not one")
    return "\n".join(opened) + "\n"


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    cells = Path(netlist).read_text()
    (folder / f"{OPENED}.spice").write_text(open_cell(subcircuit(cells, CELL)))

    lines = DECK.read_text().splitlines()
    deck = folder / "followers.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"]
                              + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "followers.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}")
    for text in log.splitlines():
        if ERROR_LINE.search(text):
            raise MeasureError(text.strip())

    figures = []
    for line, _ in LINES:
        name = line.lower()
        table = read_table(folder / f"followers_{name}.dat", ["frequency", f"{name}_loop_gain"])
        margin, crossover = phase_margin(table["frequency"],
                                         complex_column(table, f"{name}_loop_gain"))
        figures += [(f"{name}_phase_margin_deg", margin),
                    (f"{name}_unity_gain_mhz", crossover / 1e6)]
    return figures


def main():
    return print_figures("followers", lambda: run(run_folder()))


if __name__ == "__main__":
    sys.exit(main())

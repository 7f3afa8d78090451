# ---------------------------------------------------------------------------
# test_followers.py  Tests of the follower loop opening
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from yelquant.followers import MeasureError, open_cell, subcircuit

NETLIST = """\
.subckt comparator VDD VSS N VBL VBH D DB
XM1 N VBL VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1
.ends
.subckt bias_gen VDD VSS VBN VCN VCP VCG VBL VBH VBF
XMLO VBL LD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=16
XMLF VBL VBL LT VSS sky130_fd_pr__nfet_01v8 l=2
+ w=16 mult=1
XMHO VBH HD VSS VSS sky130_fd_pr__nfet_01v8_lvt l=4 w=20
XMHF VBH VBH HT VDD sky130_fd_pr__pfet_01v8 l=2 w=16
XCLN VBL VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36
.ends
"""


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def test_subcircuit_joins_continuation_lines():
    lines = subcircuit(NETLIST, "bias_gen")
    assert lines[0].startswith(".subckt bias_gen ")
    assert lines[-1] == ".ends"
    assert "w=16 mult=1" in next(line for line in lines if line.startswith("XMLF"))


def test_subcircuit_missing():
    with pytest.raises(MeasureError):
        subcircuit(NETLIST, "input_mirror")


# ---------------------------------------------------------------------------
# Opening
# ---------------------------------------------------------------------------

def test_open_cell_moves_each_feedback_gate_to_its_port():
    opened = open_cell(subcircuit(NETLIST, "bias_gen")).splitlines()
    assert opened[0].split()[1] == "bias_gen_open"
    assert opened[0].split()[-2:] == ["VBL_GATE", "VBH_GATE"]
    assert next(line for line in opened if line.startswith("XMLF")).split()[1:4] == \
        ["VBL", "VBL_GATE", "LT"]
    assert next(line for line in opened if line.startswith("XMHF")).split()[1:4] == \
        ["VBH", "VBH_GATE", "HT"]
    assert next(line for line in opened if line.startswith("XMLO")).split()[1:3] == ["VBL", "LD"]


def test_open_cell_needs_exactly_one_feedback_device():
    lines = subcircuit(NETLIST, "bias_gen")
    with pytest.raises(MeasureError):
        open_cell([line for line in lines if not line.startswith("XMHF")])
    with pytest.raises(MeasureError):
        open_cell(lines[:-1] + [line for line in lines if line.startswith("XMLF")] + [".ends"])

# Yelquant

Yelquant is a 6-bit current-input converter IP on SKY130 with 1.8 V devices.
It turns a sensed current of 0 to 32 uA (LSB 0.5 uA), drawn out of pin IIN,
into a code at 500 kS/s from a 1.62 to 1.98 V supply over -40 to 125 C. It is
built on the threshold-controlled current comparator (Hang, Ren and Wu,
Design of Current-Mode CMOS Quaternary Circuits Based on Threshold-Controllable
Technique, sections 2 and 3.1). Comparator k compares a copy of the input with
(2^k - 0.5) LSB plus the weights of the higher bits decided as one. Those
weights are steered into its node by the higher comparators' own outputs, so
the code ripples from bit 5 down to bit 0 without a SAR register, and a clocked
register latches it 1.8 us after each input step.

The input current enters through a common-gate NMOS, so the pin stays near
0.4 V against VSS. The input device and the six copies share one gate, which
an NMOS source follower drives from the input node. The input node's
capacitor is tied to VDD and the follower sits in its own p-well, so the gate
follows supply ripple and the copies do not.

Each steered weight group has a cascode of its own above its units and steers
its current either into its comparison node or straight into VDD, so the unit
drains stay put whichever way the group is steered. Every cascode runs at the
same width per unit, so every unit drain sits at the same voltage. Each
comparison node is held by two clamps whose gates come from replicas of the
clamps sitting at a replica of the first inverter's trip point. At the trip
point the two clamps leak the same 62 nA in opposite directions at every
corner, and they hold the node within about 0.3 V of it.

## 1. Block diagram

```
IIN ──[CAL switch]──┬── input_mirror ── copy k (x6) ──► node k ◄── threshold_array:
                    │   follower-driven gate,  │                    fixed + bias + steered weights
                    │   six cascoded copies    │               ◄── trim_dac k (TRIM k)
                    └◄─ injection units        ▼
IREF ─► reference units ─ VBN ─► bias_gen    comparator k (clamps, two inverters, DB buffer) ─► D k, DB k
                                              D k, DB k ─► steering of nodes 0 .. k-1
                                              D[5:0] ─► output register ─► CODE[5:0]
```

Four analog leaves are xschem schematics drawn by hand, with the reason for
every size beside its device. The threshold array is a regular structure, so
its schematic is typed out from its device table (`xschem/threshold_array.devices`)
by `xschem/draw.py`, one vector instance per unit group, and its layout is
drawn from the same table by the Magic script `layout/threshold_array.tcl`.
The levels above the leaves are hand-written SPICE. The output register is
SystemVerilog, synthesised by Yosys onto sky130_fd_sc_hd and simulated with
the PDK's cell netlists.

| Block | Source | Function |
|---|---|---|
| bias_gen | `xschem/bias_gen.sch` | cascode, common-gate, clamp and follower biases from VBN |
| input_mirror | `xschem/input_mirror.sch` | input loop, input isolation, six cascoded PMOS copies |
| threshold_array | `xschem/threshold_array.sch`, `layout/threshold_array.tcl` | 789 half-LSB units, group cascodes, steering pairs, injection groups |
| comparator | `xschem/comparator.sch` | node clamps, two-inverter gain stage, complement buffer |
| trim_dac | `xschem/trim_dac.sch` | 4-bit offset-binary sink at a node's cascode source |
| yelquant_core | `spice/yelquant_core.spice` | analog core with estimated wire loads |
| yelquant | `spice/yelquant.spice` | core with the output register |
| yelquant_register | `rtl/yelquant_register.sv` | output register with reset synchroniser |

## 2. Results

The table below gives the figures of the sign-off run
`signoff run signoff/yelquant.toml` of this revision (report in
`build/signoff/yelquant/report.json`). Every figure comes from the schematic
netlists, since no block is drawn yet. Rows that are not met, and every part
not built yet, are listed in `signoff/pending` with their reasons.

The next table lists every row of the specification with its figure.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| codes_typical | 0 wrong codes | 0 | tt | met |
| codes_all_corners | 0 wrong codes | 0 at tt and ss_hot, 6 at ss_cold, 5 at ff_hot | all | missed |
| supply_power | at most 600 uW | 556.6 uW | tt | met |
| supply_ripple | at most 1 LSB | 0 LSB | tt | met |
| fullscale_gain | within 4% | -0.49% (tt) to -0.92% (ff_hot) | all | met on the schematic, array not drawn |
| loop_phase_margin | at least 45 deg | 49.7 deg (ff_hot, 32 uA) to 83.5 deg | all, 0.5 and 32 uA | met |
| startup | 0 wrong codes | 0 | all | met |
| codes_1msps (stretch) | 0 wrong codes | 0 at tt, 7 at ss_cold, 7 at ss_hot, 12 at ff_hot | all | missed |
| dnl_calibrated, inl_calibrated, dnl_uncalibrated | 0.5, 0.75, 0.5 LSB | not measured | tt, 40 samples | model not built |
| model_agreement | at most 0.2 LSB | not measured | tt | model not built |
| calibration_cycles, logic_failures, reset_unknowns | 128 cycles, 0, 0 | not measured | none | calibration engine not built |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | not measured | none | flow not built |

The convert bench also prints, at the latch edges, the spread of VBN and how
far the copies' gate still moves in the last 0.2 us. At tt these are 0.24 mV
and 0.28 mV. The planted fault (swapped gates of one steering pair) turns
codes_typical from met to missed, as the fault check requires.

## 3. Use

Two commands do all the set-up on a fresh machine. The first runs the
converter at the typical corner and prints its codes, and the second runs the
tests and the sign-off, as CI does.

```
make convert
make check
```

Both need the tools of the machine image: ngspice, xschem, Yosys, the SKY130
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
run whose last line is SIGNOFF PASS is signed off. `make check` installs the
Python packages it needs (scipy and pytest) and prints `signoff/pending` at the
end.

## 4. Operating rules

The following rules apply to the calibration engine, which is not built yet.

| Rule | Value |
|---|---|
| RST_N low after VDD and IREF are valid | at least 60 us, because VBN charges from IREF in about 30 us |
| cycles between clearing CAL and asserting CAL_DONE | 8, so that VBN recovers from the injection units switching off |
| calibration length from reset release | 120 cycles |

## 5. Documents

- `doc/design_review.rst` lists the faults found in the plan and what covers
  each one.
- `doc/failures.rst` records each design failure met, with its cause and fix.

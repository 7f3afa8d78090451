# Yelquant

Yelquant is a self-calibrating 6-bit current-input converter IP on SKY130 with
1.8 V devices. It turns a sensed current of 0 to 32 uA (LSB 0.5 uA), drawn out
of pin IIN, into a code at 500 kS/s from a 1.62 to 1.98 V supply over -40 to
125 C. It is built on the threshold-controlled current comparator (Hang, Ren
and Wu, Design of Current-Mode CMOS Quaternary Circuits Based on
Threshold-Controllable Technique, sections 2 and 3.1). Comparator k compares a
copy of the input with (2^k - 0.5) LSB plus the weights of the higher bits
decided as one. Those weights are steered into its node by the higher
comparators' own outputs, so the code ripples from bit 5 down to bit 0 without
a SAR register, and a clocked register latches it 1.8 us after each input
step. At start-up a calibration engine injects (2^k - 0.5) LSB from spare
array units into the input mirror for each comparator in turn and
binary-searches its 4-bit threshold trim.

The input current enters through a common-gate NMOS, so the pin sits at 0.31
to 0.64 V against VSS over the codes and corners (0.38 to 0.51 V at tt, run
P). The input device and the six copies share one gate, which
an NMOS source follower drives from the input node. The input node's
capacitor is tied to VDD and the follower sits in its own p-well, so the gate
follows supply ripple and the copies do not. Each steered weight group has a
cascode of its own above its units and steers its current either into its
comparison node or straight into VDD, so the unit drains stay put whichever
way the group is steered. Each comparison node is held by two clamps whose
gates come from replicas of the clamps sitting at a replica of the first
inverter's trip point, through unity-gain followers of 2 uA each. Each
comparator steers two small feedback currents into its node or a dump by its
own decision, so the decision regenerates with a hysteresis of 10 to 16 nA
(hysteresis testbench, run U, schematic netlists).
The input cascode has a gate line of its own, apart from the copies'
cascodes.

The datasheet (`doc/datasheet.rst`) gives the pins, the operating rules, the
calibration sequence and every figure with its source.

## 1. Blocks

```
IIN ──[CAL switch]──┬── input_mirror ── copy k (x6) ──► node k ◄── threshold_array:
                    │   follower-driven gate,  │                    fixed + bias + steered weights
                    │   six cascoded copies    │               ◄── trim_dac k (TRIM k)
                    └◄─ injection units        ▼
IREF ─► reference units ─ VBN ─► bias_gen    comparator k (clamps, steered feedback, two inverters) ─► D k, DB k
                                              D k, DB k ─► steering of nodes 0 .. k-1
                                              D[5:0] ─► output register ─► CODE[5:0]
                                              calibration engine ─► TRIM, INJ, CAL, CAL_DONE
```

Four analog leaves are xschem schematics drawn by hand, with the reason for
every size beside its device. The threshold array is a regular structure, so
its schematic is typed out from its device table (`xschem/threshold_array.devices`)
by `xschem/draw.py`, and its layout is drawn from the same table by the Magic
script `layout/threshold_array.tcl`. The levels above the leaves are
hand-written SPICE. The logic is SystemVerilog, synthesised by Yosys onto
sky130_fd_sc_hd, and Yosys also writes its SPICE netlist (`logic/to_spice.tcl`).
The transistor benches run the register's gate netlist in Icarus through
ngspice's `d_cosim`, with the cells' pin loads as capacitors, and the power
bench simulates it with each kit cell extracted from the kit's own layout.

| Block | Source | Function |
|---|---|---|
| bias_gen | `xschem/bias_gen.sch` | cascode, common-gate, clamp and follower biases from VBN, clamp line followers, the input cascode's own line |
| input_mirror | `xschem/input_mirror.sch` | input loop, input isolation, six cascoded PMOS copies |
| threshold_array | `xschem/threshold_array.sch`, `layout/threshold_array.tcl`, `layout/extract.tcl`, `layout/active.py` | 789 half-LSB units, group cascodes, steering pairs, injection groups |
| comparator | `xschem/comparator.sch` | node clamps, steered feedback current, two-inverter gain stage, complement buffers |
| trim_dac | `xschem/trim_dac.sch` | 4-bit offset-binary sink at a node's cascode source |
| yelquant_core | `spice/yelquant_core.spice` | analog core, with estimated loads on the wires outside the array |
| yelquant | `spice/yelquant.spice` | core with the output register, trims held at mid-code |
| yelquant_top | `spice/yelquant_top.spice` | core with the whole logic |
| yelquant_register | `rtl/yelquant_register.sv` | output register with reset synchroniser |
| yelquant_calibration | `rtl/yelquant_calibration.sv` | start-up trim search, trim registers, INJ and CAL |
| yelquant_logic | `rtl/yelquant_logic.sv` | calibration engine with the output register |
| yelquant_model | `model/yelquant_model.sv` | real-number model of the core, parameters from the block benches |

## 2. Results

Each figure below names its run from the next table. Transistor figures
simulate the drawn threshold array from its extracted capacitance, beside the
schematics of the other leaves. From run R on, the array's netlist leaves out
its 676 dummies, whose four terminals all lie on VSS (failure record 28). Rows that are not met, and every part not
built yet, are listed in `signoff/pending` with their reasons.

| Run | Command | Netlist |
|---|---|---|
| S | `bash .ci/run` on a clean clone of 8e40f20 with `../shared` beside it, an empty HOME and CI=true | extracted array less its shorted dummies; register co-simulated; model; routed logic |
| V | `bash .ci/run` on a clean clone of 49530b3 with `../shared` beside it, an empty HOME and CI=true | the same as U |
| U | `signoff sim signoff/yelquant.toml BENCH --corner C` for each testbench and corner that the second cuts touch, five to eight runs at a time on 8 cores, with the circuits and testbenches of the bounded-decisions change as it landed | the same as S, with the regenerating comparators, the clamp line followers and the input cascode's own line |
| T | `signoff sim signoff/yelquant.toml nearK --corner tt --samples 0` for K = 5, 4, 3 and 2 on 6f533ca, each on one core, two at a time | the same as S |
| R | `bash .ci/run` on a clean clone of cae5d0b, the same way | the same, with the trim DAC's halves all 1.2/18 |
| N | `bash .ci/run` on a clean clone of 97cae3b, the same way | extracted array; register as extracted kit cells; model; routed logic |
| L | `signoff sim crossings/calibrate.toml calibrate --corner tt` on a820b7a | extracted array, whole logic co-simulated |
| K | `make calibrate CALIBRATE_CORNERS=tt` on 97cae3b, codes read from its data by the convert script | extracted array, whole logic as kit cells |
| M | the convert decks run by ngspice with each unit group of the array merged into one multiplied device, while the design was tuned | merged schematic |

The next table lists every row of the specification with its figure from
run V, the worst over the corners or samples that the row names.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| codes_typical | 0 wrong codes | 0 | tt | met |
| codes_all_corners | 0 wrong codes | 0 at each corner | all | met |
| supply_power | at most 600 uW | 596.3 uW | tt | met |
| supply_ripple | at most 1 LSB | 0 LSB | tt | met |
| fullscale_gain | within 4 % | -0.107 % (tt) to -0.039 % | all | met |
| loop_phase_margin | at least 45 deg | 56.2 deg (ff_hot, 32 uA) | all, 0.5 and 32 uA | met |
| startup | 0 wrong codes | 0 at each corner | all | met |
| codes_1msps (stretch) | 0 wrong codes | not run in CI; 0 at tt and ss_cold, 1 at ss_hot and ff_hot (M) | all | missed |
| dnl_calibrated | within 0.5 LSB | 0.341 LSB (sample 11) | tt, 40 samples | met |
| inl_calibrated | within 0.75 LSB | 0.334 LSB (sample 11) | tt, 40 samples | met |
| dnl_uncalibrated (stretch) | within 0.5 LSB | 0.418 LSB (sample 37) | tt, 40 samples | met |
| model_agreement | at most 0.2 LSB rms | 0.036 LSB | tt | met |
| calibration_cycles | at most 128 cycles | 120 cycles | none | met |
| logic_failures | 0 failed checks | 0 | none | met |
| reset_unknowns | 0 unknown outputs | 0 | none | met |
| setup_slack | at least 0 ns | 19.98 ns | slow and fast Liberty | met |
| hold_slack | at least 0 ns | 0.119 ns | slow and fast Liberty | met |
| route_violations | 0 | 0 | none | met |

The project adds rows of its own for the settling of each conversion, the
comparison window and the matching budgets of the plan. They are given in the
following table, from the same run. The near counts differ by a few between
runs U and V of the same netlists, because their inputs lie within
nanoamperes of the trips; the table gives run V.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| convert_late_edges | 0 edges | 0 at each corner | all | met |
| convert_midrail_decisions | 0 decisions | 0 at each corner | all | met |
| convert_gate_settling | at most 0.5 mV | 0.230 mV (ss_hot) | all | met |
| convert_vbn_spread | at most 0.5 mV | 0.158 mV (ss_cold) | all | met |
| near5_far_codes to near2_far_codes | 0 codes | 1 for bit 5 at ss_hot (ripple case); run U also read 63 for 31.26 LSB at ss_cold | all | missed |
| near5_late_edges to near2_late_edges | 0 edges | 24 to 45 for bit 5 at every corner, and 3 to 7 for bits 4 to 2 at tt, ss_cold and ss_hot | all | missed |
| near5_midrail_decisions to near2_midrail_decisions | 0 decisions | 3 to 11 for bit 5 at every corner, and 1 to 5 for bits 4 and 3 at tt, ss_cold and ss_hot | all | missed |
| flip_vbl_settled to flip_vg_settled | h/2 less each line's current at node 5, at least 0 nA | -0.05 nA for VBN at ss_cold; 0.48 nA (VG, ss_cold) or more for every other line and corner | all | missed at ss_cold (VBN) |
| flip_ripple_at_trip | h/2 less the trip's shift under 50 mV at 2 MHz, at least 0 nA | -89 nA (tt) to -145 nA or less (ss_cold, ss_hot) | all | missed; waits for the register's correction |
| hysteresis_over_band, hysteresis_under_trim_step, hysteresis_resting | h over the open band, under 1/16 LSB, no decision left between 20 and 80 % | 8.5 to 14.3 nA over the band; 9.8 to 16.2 nA; 0 | all | met |
| hysteresis_over_band_spread, hysteresis_under_trim_step_spread | the same, 40 samples | 8.2 nA least margin (tt); 20.4 nA greatest h (ff_hot) | tt and ff_hot | met |
| lines_vbl_settled, lines_vbh_settled | at most 1 mV 1.8 us after a 0.24 pC kick | 0.55 mV (VBH, ss_hot) | all | met |
| vbl_follower_phase_margin, vbh_follower_phase_margin | at least 45 deg | 84 deg or more | all | met |
| window_low_margin | at least 0 mV | 52.7 mV (ss_hot) | all | met |
| window_high_margin | at least 0 mV | -45.1 mV (ss_hot); up to 74.0 mV at the other corners | all | missed at ss_hot; three attempts in the failure record |
| copy0_gain_spread to copy5_gain_spread | sigma at most 0.1 % | 0.122 % (copy 0); 0.068 to 0.090 % for the others | tt, 40 samples | missed for copy 0 on the new draws (failure record 37) |
| weight5_node0 to node4_unit_spread | sigma at most 0.6 % | 0.648 % (node 1); 0.36 to 0.57 % at the others | tt, 40 samples | missed at node 1 on the new draws (failure record 37) |
| dnl_calibrated_typical | within 0.5 LSB | 0.006 LSB | tt, no mismatch | met |
| trip0_trimmable to trip5_trimmable | -7/16 to +8/16 LSB | -0.216 to +0.150 LSB | tt, 40 samples | met |
| trim0_step to trim5_step | at most 1/16 LSB | 0.069 LSB (trim 0) | tt, 40 samples | missed; one attempt in failure record 34 |

In runs K and L at tt the converter calibrated itself on transistors and then
read every integer input as its code (datasheet, section 7); neither was run at
ss_cold.

In run V the array's own configuration passed DRC, LVS and its span row, and
its planted fault (a drain via shifted in the array layout) made LVS fail.
The converter's three planted faults were caught in run V. Swapped gates of
one steering pair read the mid-scale code 16 LSB off on the ripple row
(limit 1 LSB). A calibration search that keeps a trial bit where D is low
gave 84600 failed checks in the logic bench. A bit 5 weight group at node 0
drawn with 62 units in place of 64 gave a calibrated DNL of 1.03 LSB on the
nominal model (row dnl_calibrated_typical, limit 0.5 LSB). The datasheet gives each figure at every corner.

## 3. Use

Two commands do all the set-up on a fresh machine. The first runs the
converter at the typical corner and prints its codes, and the second runs the
tests and the sign-off, as CI does.

```
make convert
make check
```

Both need the tools of the machine image: ngspice, xschem, Magic, Netgen,
KLayout, Yosys, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME`,
the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. `make check`
installs the Python packages it needs (scipy and pytest) and prints
`signoff/pending` at the end.

`.ci/run` prints its wall time on its last lines, after the run time of
every testbench and planted fault (`doc/ci_times.py`). In run R it took
2397 s (40 minutes) on 8 cores, within the 45 minutes that CI must not pass
but over the 30 that it aims at (listed as ci_wall_time), against 5120 s in
run N: 2226 s for the rows of `signoff/yelquant.toml`, 81 s
for its three planted faults, and the rest for the build, the tests and the
array's own configuration. Failure record 28 gives the three attempts and the
time of every testbench in run R. Run S took 2336 s, with other work on up to
four of the cores for about its first half hour. Run V took 3525 s (59
minutes), over the 45 minutes, because the four near testbenches that find
the real transitions took 10493 s of the rows' work against 3120 s for the
old one (listed as ci_wall_time).

Further targets run outside CI. `make logic-bench` runs the logic bench alone
in about two seconds, and `make flow` runs the stock OpenROAD flow in about
two minutes on one core, with its work area in `build/flow`. `make layout`
draws the array into `build/layout/threshold_array.gds` and extracts it
into `build/extracted/threshold_array.spice`, the netlist that the benches
simulate, and `make layout-plot`
redraws its picture in `doc/`. `make crossings` runs each block's shortest
benches at the crossings of the specification's ranges (several hours), `make
stretch` runs the 1 MS/s stretch bench on the extracted array at the four
corners, and `make calibrate` powers the transistor converter up with
calibration and converts every integer input (`CALIBRATE_CORNERS`, tt and
ss_cold by default). `make plots` redraws the datasheet's curves from a
sign-off run folder (`PLOT_RUN`, build/signoff/yelquant by default) and
installs matplotlib for it.

## 4. Documents

- `doc/datasheet.rst` is the converter's datasheet.
- `doc/design_review.rst` lists the faults found in the plan and what covers
  each one.
- `doc/failures.rst` records each design failure met, with its cause and fix.
- `doc/crossings.rst` gives the runs at the crossings of the supply,
  temperature and process ranges.

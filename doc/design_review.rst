.. ---------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their cover
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings on the plan
-----------------------

The plan was read by reviewers who had only the specification and the plan.
The table gives each failing case they showed, its severity, the fix taken into
the plan and the test or run that covers it. Runs are schematic simulations of
the named bench in ``signoff/yelquant.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Nodes that swing to the rails put threshold units and copies in
       triode. Their charge moves VBN by 24 mV and the copies' gate alike, so
       code 63 after a step from 0 is read as 62.
     - high
     - Clamps keep every node inside its accurate window. The first inverter
       trips between the clamp levels.
     - convert bench, which prints ``vbn_excursion_mv`` and
       ``gate_settling_mv`` at the latch edges
   * - R2
     - The long pfet_01v8 has about 1.2 V of threshold at ss_cold, so a
       standard PMOS cascode does not fit 1.62 V.
     - high
     - LVT PMOS cascodes, copies at about 0.3 V of overdrive, gate at least
       0.15 V above VSS.
     - convert at ss_cold, loop at ss_cold
   * - R3
     - A standard first inverter trips below the node window at ss_cold.
     - high
     - LVT first inverter, window floor lowered, trip point tabulated per
       corner.
     - convert at every corner; trip points in the failures record
   * - R4
     - The unit and copy sizes did not give the matching sigmas of the budget.
     - medium
     - Units of 30 um2 and at least 1 um wide, copies of about 1500 um2.
       The units are now two 1.2/18 halves, 43 um2 (failure record 21).
     - copy and weight spread rows of mc_mirror and mc_array, and the model
       rows, each over 40 mismatch samples
   * - R5
     - The supply budget left out the dump and the loop driver, 0.50 to 0.64
       mW against 0.6 mW.
     - medium
     - Power at exactly 32 LSB, injection off outside calibration, 100 uA for
       the loop driver.
     - power bench
   * - R6
     - 2 MHz is four periods of the 2 us clock, so the ripple bench saw one
       phase.
     - medium
     - Latch edges step through the ripple in sixteenths.
     - ripple bench (clock period 2.03125 us)
   * - R7
     - At 32 LSB a ripple of 0.5 LSB on the copies flips bit 5.
     - medium
     - The copies must move by less than 0.2 LSB at 2 MHz.
     - ripple bench, 0 LSB at tt in the schematic sign-off run, with the gate
       referenced to VDD
   * - R8
     - The start-up row overlapped calibration, and VBN needs about 30 us.
     - medium
     - Start-up runs with calibration off and counts codes from 60 to 80 us.
     - startup bench
   * - R9
     - Trip-point sweeps for 40 samples cost up to 800 CPU minutes.
     - medium
     - Block parameters at forced nodes, ripple delay from one short
       transient. Operating points fall back on gmin stepping on the extracted
       array, so the forced states and the delay steps are segments of one
       transient run (failure record 31).
     - model bench, about 95 CPU seconds a sample at tt
   * - R10
     - The input loop could not settle a 62 LSB step in 0.6 us on the static
       current.
     - medium
     - A driver with about 100 uA for the gate, loop checked at both ends of
       the range.
     - loop bench at 0.5 uA and 32 uA; convert bench
   * - R11
     - A calibration search step takes four cycles, not three, so calibration
       takes 112 cycles.
     - low
     - Count corrected in the plan. The engine takes 120 cycles to CAL_DONE
       with the 8-cycle wait of C2.
     - logic bench, row calibration_cycles

2. Cases from a second reading
------------------------------

Three more cases were found by reading the plan and the specification. The
table gives the part each concerns and its state. An open case stands on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 45 20 30

   * - Ref
     - Failing case
     - Part
     - State
   * - C1
     - An input a few nA from a major transition (31.52 LSB after a step from
       0) lets bit 5 rise at about 1.8 us, while the lower bits still read
       11111, so 63 is latched for 31 or 32. Integer-input rows never see it.
     - output register
     - open; sampling the decisions three times before the latch edge and
       keeping the word two samples share is the fix to try
   * - C2
     - CAL_DONE rises in the same cycle as CAL falls, while the injection
       units leaving saturation still disturb VBN, so the first calibrated
       codes are wrong by up to 1.5 LSB.
     - calibration engine
     - built: CAL_DONE rises 8 cycles after CAL falls, which the logic bench
       checks on every calibration; in the calibrated power-up on transistors
       at tt VBN was back within 0.005 mV of its converting level at CAL_DONE,
       and every code was read afterwards
   * - C3
     - Reset released as soon as VDD is valid lets the first trim decisions
       fall before VBN has charged (about 30 us).
     - calibration engine
     - rule among the operating rules of the calibration (RST_N low for at
       least 60 us), which the logic cannot check

3. Findings on the first cut
----------------------------

The first cut was reviewed by reading its netlists and the waveforms of its
sign-off run. The table gives each finding, its severity, the fix that was
built and what covers it now. The figures are from the runs named in the
design failures record and in the sign-off report of this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A rise of D5 at ss_cold moved VCN by 23 mV, VG by 9 mV and VBN by
       3.8 mV, and the converter relaxed at the major transitions.
     - high
     - Each steered group has a cascode of its own and steers into the node
       or into VDD, with DB from a third inverter. The common gate has its own
       line VCG with 3.2 pF to VSS, and VCN has 1.6 pF. The dump line and its
       cascode are gone.
     - convert bench rows on late edges and VBN spread, and its printed VCN
       and VCP spreads, at every corner
   * - F2
     - The copies read high against the array, -0.49 % to -0.92 % of gain.
     - high
     - Every cascode runs at the same width per unit, so every unit drain
       sits at the same voltage, and the copies' cascodes run in weak
       inversion.
     - fullscale_gain, judged on the extracted array at every corner
   * - F3
     - VCP collapsed at ss_cold and the clamps left the window at ff_hot.
     - high
     - VCP from one LVT diode. The clamp gates come from replicas of the
       clamps at a replica of the first inverter's trip point.
     - window bench rows on both margins at every corner. The high margin at
       ss_hot stays open, see the design failures record.
   * - F4
     - A late decision of a higher bit gave a far-off code.
     - medium
     - The complement buffer removes the half-off steering pairs that made
       decisions relax. The bound on each comparator's decision time and the
       register's correction of a late higher bit are not built: both change
       the architecture and wait for their own review, and the case stands
       on the pending list (register_sparkle_codes).
     - near bench rows at every corner (no far code at inputs 0.02 LSB from
       the bit 5, 4 and 3 transitions); nearer inputs are not simulated
   * - F5
     - The convert row was not reproducible near its margins and its
       monitors gated nothing.
     - high
     - The convert bench counts decision edges in the last 0.3 us, and
       prints VG movement and the VBN, VCN and VCP spreads, each with the
       input at its peak.
     - rows convert_late_edges, convert_gate_settling and convert_vbn_spread
   * - F6
     - The loop bench saw only the follower loop.
     - medium
     - The loop through a comparator at its trip point is shown in transient.
     - near bench late-edge row
   * - F7
     - Switching injection groups off kicked VBN during calibration.
     - medium
     - Unused injection units conduct into VDD through a PMOS switch, steered
       like the weights.
     - calibrated power-up on transistors at tt (``make calibrate``): VBN
       moved 0.04 to 0.07 mV at each change of INJ after the first; not run
       at ss_cold
   * - F8
     - The leaf schematics could not be read.
     - medium
     - bias_gen, input_mirror, comparator and trim_dac are drawn by hand. The
       array stays typed out, its groups placed by node.
     - the schematics in xschem/
   * - F9
     - The gate netlister is hand-written.
     - low
     - The hand-written netlister is gone. Yosys writes the netlist
       (``write_spice``), with each kit cell declared in the port order of its
       own netlist, supplies included (``logic/to_spice.tcl``). The sign-off
       configuration has the kit's layout of each cell extracted, so the
       flops carry their junction and wire capacitance (failure record 25).
     - every transistor bench with the register, convert and near at the
       four corners on 1b3f58a

4. Review of the changed plan
-----------------------------

The changes built for the first-cut findings (group cascodes steering into the
node or into VDD, trip-referenced clamps with a replica of the first inverter,
the complement buffer, the new bias lines and copy sizes) were written up as an
amendment to the plan and given to one more reviewer with only the
specification and the plan. The reviewer worked single devices and small
blocks in ngspice, with ideal sources where the amendment left a part unsized,
after the changes were built. The table gives each finding and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The budget of 300 uA leaves out the injection units now dumped into
       VDD (15.75 uA), the low clamps' deficit currents (14.3 uA) and the
       first inverters' standing current (21.3 uA), about 0.61 mW.
     - high
     - None needed on the circuit: the power bench simulates every one of
       those currents and reads 585.6 uW at tt. The margin is 2.4 %.
       Longer first inverters would save about 16 uA.
     - supply_power
   * - A2
     - The high clamp replica's unit stack has no headroom when cold (VBH
       0.03 to 0.07 V at ss_cold), so the clamp leakages at the trip point
       no longer cancel: -63 to +24 nA over the corners.
     - medium
     - Tying the clamp n-wells to their sources was tried. It cured the cold
       case but raised the offset at ff_hot to 110 nA and cut the high
       margins, so it was not kept. The offset is at most 34 nA (0.07 LSB)
       in the window bench and is removed by calibration.
     - window bench, printed offset_na at every corner
   * - A3
     - A 0.25 um cascode for the one-unit injection group cannot be built.
     - medium
     - Already drawn as 0.42/0.84, the same width per length.
     - array DRC and LVS
   * - A4
     - The window bench looks at 33 uA through a node cascode, which no
       longer occurs, and misses the group cascodes and switches.
     - medium
     - The bench steers every weight into node 0, so 31 of its 33 uA flow
       through the group cascodes and switches, and it prints the group
       cascode's drain-source voltage at the low clamp level.
     - window bench, group_cascode_vds_v
   * - A5
     - Decisions kick VBH and VBL through the clamp gates, 42 and 85 mV with
       0.5 pF, and node 0 crosses its trip point for 12 to 18 ns at ss_cold.
     - low
     - The tracking caps are now 5 pF each.
     - convert and near benches, late-edge rows
   * - A6
     - Mismatch of the first inverter against its replica becomes a clamp
       offset of about 0.08 to 0.10 LSB sigma, which the budget omits.
     - low
     - Not changed. Calibration removes it, and the trim range covers about
       4 sigma of the base offset with it.
     - mc_comparator bench (trip current sigma 0.064 to 0.084 LSB before this
       change)

5. Review of the converter with the drawn array
-----------------------------------------------

The converter with the drawn threshold array was reviewed by reading its
netlists, records and datasheet, and by slow input ramps of the core kept
apart from the benches, on the extracted array with the other leaves as
schematics and trims at mid-code. The figures in the table come from those
ramps, unless a row names another run. A further reviewer then read the repair plan for the
first two findings (H1 to H5). The table gives each finding, its severity and
its state. An open finding names the part of the work that takes it, and
stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 52

   * - Ref
     - Failing case
     - Severity
     - State
   * - G1
     - A decision kicks the shared clamp lines and the trip replica by about
       45 mV, which pushes the comparator above it back for about 3 us.
     - high
     - open; taken by the quiet shared lines (TR, VBL and VBH driven from a
       low impedance) with a bench that flips D5 and prints each shared
       line's excursion as the current that it moves at node 5
   * - G2
     - Without regeneration, 17 of 85 latch edges in slow ramps at tt saw a
       decision between 20 and 80 % of VDD.
     - high
     - open; taken by the regenerating comparator (the bound on decision
       time of F4), after G1
   * - G3
     - The near bench steps to the nominal transitions, which lie 0.05 to
       0.2 LSB above the real ones, so no comparator is near its trip point.
     - high
     - open; taken by the near bench rebuilt to find each transition in the
       same run and to count decisions resting between 20 and 80 % of VDD
   * - G4
     - Calibration and conversion see different thresholds, and the
       agreement row, an rms over 63 transitions, hides a single one far off.
     - medium-high
     - open; taken by the calibration on transistors, with a row on the
       largest single difference between model and core
   * - G5
     - The search decides each trial on one sample of a chattering decision.
     - medium
     - open; taken by the calibration on transistors, after G1 and G2
   * - G6
     - CI took 5120 s of the 7200 s that a landing allows (clean-clone CI
       run of 97cae3b).
     - medium
     - built: the register is co-simulated in the transient testbenches, the
       model takes one deck a sample and its fault judges one nominal run,
       and the benches simulate the array without its 676 shorted dummies;
       CI took 2397 s (40 minutes) in its clean-clone run of cae5d0b, within
       45 minutes but over the 30 that it aims at (failure record 28, attempt
       3; listed as ci_wall_time). A model sample still takes 70 to 109 s
       with the cores busy (listed as model_sample_cost)
   * - G7
     - The datasheet quoted the input pin voltage from a run that did not
       save it.
     - low
     - built: the convert bench writes v(IIN) and prints its lowest and
       highest level over the latch edges with the input at each
       (pin_low_v, pin_high_v); the datasheet quotes the range from the
       clean-clone CI run at each corner
   * - H1
     - Lines of each comparator's own would still be tied to the shared trip
       replica, and each node kicks its own line.
     - high
     - open; taken with G1 (lines driven from a low impedance, with their
       start-up time and current in the budgets)
   * - H2
     - VBN, VG and VCP move nodes by more than the hysteresis holds, and the
       pin's kick reaches every copy through VCP.
     - high
     - open; taken with G1 (every shared line's limit stated in nA at the
       deciding node, and a VCP line of the input cascode's own)
   * - H3
     - Supply ripple near 31.5 LSB can toggle D5 faster than the lower bits
       follow.
     - high
     - open; taken with G2 (ripple response at the trip point under h/2, and
       a ripple case in the near bench)
   * - H4
     - The hysteresis is in neither the calibration budget nor the model.
     - medium
     - open; taken with G2 and the calibration on transistors (h carried
       per comparator in the model, DNL in both sweep directions)
   * - H5
     - The calibration has 8 spare cycles, too few for more samples a trial.
     - medium
     - open; taken with G5 (the two samples of a trial must agree, inside
       128 cycles)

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
     - built in part: VBL and VBH are driven by followers of 2 uA from their
       replicas, so TR loads only the followers' gates, and the ``flip``
       testbench prints each shared line's excursion 0.2 and 1.8 us after a
       D5 flip as the current that it moves at node 5, with a row for each
       line at 1.8 us. Open: 0.2 us after the flip VCN still moves node 5 by
       86 nA against the decision at tt (flip testbench, run U, extracted
       array; section 8, M1)
   * - G2
     - Without regeneration, 17 of 85 latch edges in slow ramps at tt saw a
       decision between 20 and 80 % of VDD.
     - high
     - built in part: each comparator regenerates with two steered currents
       (section 8). Open: the near testbenches read such decisions a few nA
       from the transitions of bits 5, 4 and 3, 2 to 12 of them for bit 5
       at each corner (rows near*_midrail_decisions, run U, extracted
       array; section 8, M1 and M2)
   * - G3
     - The near bench steps to the nominal transitions, which lie 0.05 to
       0.2 LSB above the real ones, so no comparator is near its trip point.
     - high
     - built: the near testbenches (near5 to near2) find the rising and
       falling transitions of bits 5 to 2 in their own runs and step from 0
       and 63 to 2 to 20 nA either side of them, with rows for far codes,
       late edges and decisions between 20 and 80 % of VDD at every corner;
       their misses stand on the pending list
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
     - built: one follower of 2 uA on each of VBL and VBH (section 6 and
       8), which add 3.7 to 4.0 uA; the power testbench reads 596.3 uW at
       tt (run V, extracted array), and the lines settle within 1 mV 36 to
       45 us after power-up, as the reviewer of section 8 measured on the
       schematic netlists
   * - H2
     - VBN, VG and VCP move nodes by more than the hysteresis holds, and the
       pin's kick reaches every copy through VCP.
     - high
     - built: the input cascode's gate has a line of its own (VCPI), and
       rows flip_*_settled hold each shared line's current at node 5 within
       h/2 1.8 us after a flip; VBN misses that row at ss_cold by 0.05 nA
       (run V, extracted array)
   * - H3
     - Supply ripple near 31.5 LSB can toggle D5 faster than the lower bits
       follow.
     - high
     - measured, not met: under 50 mV at 2 MHz D5 rises 94.5 nA under its
       transition at tt and 109 nA at ff_hot, and at least 150 nA under it
       at ss_cold and ss_hot, against h/2 of 2.7 to 7.2 nA (row
       flip_ripple_at_trip, runs U and V, extracted array), and the near5
       ripple case takes D5 across the latch edges at every corner (run V). No hysteresis under 1/16 LSB holds this, so the
       register needs a correction of its own, which waits for its review
   * - H4
     - The hysteresis is in neither the calibration budget nor the model.
     - medium
     - built in part: the model carries each comparator's h as a Schmitt
       trigger, read by its deck from the two feedback currents, and takes
       DNL and INL in both sweep directions. Open: the calibration residual
       is not yet budgeted as 1/16 LSB + h
   * - H5
     - The calibration has 8 spare cycles, too few for more samples a trial.
     - medium
     - open; taken with G5 (the two samples of a trial must agree, inside
       128 cycles)

6. Review of the clamp line followers
-------------------------------------

A first cut of the quiet clamp lines was drawn in the bias generator: the
replicas of VBL and VBH keep their structure, and a five-transistor follower
of 2 uA on each line drives the six comparators' clamp gates, so that TR sees
no comparator. Its block testbench (``lines``) loads the lines with six
comparators and kicks each with 0.24 pC. In that testbench (``signoff sim
signoff/yelquant.toml lines`` at each corner on the first cut, schematic
netlists) the lines kept within 0.1 mV of their level 1.8 us after the kick
at tt, ss_cold and ff_hot and within 0.98 mV at ss_hot, and the followers
added 3.7 to 4.0 uA. The power testbench read 592.7 uW at tt (``signoff sim
signoff/yelquant.toml power --corner tt`` on the first cut, extracted
array). One reviewer who had not worked on the design read it with the
specification and the plan, and ran the block with probes of its own in
short ngspice runs kept out of the project, on the schematic netlists. The first cut is kept out of the converter until the
findings below are mended, so no converter testbench has run it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 52

   * - Ref
     - Failing case
     - Severity
     - State
   * - L1
     - The followers shorten the tail of a kick but not its peak, which the
       4.8 pF on each line still sets. With the charge that five lower nodes
       put on the lines when they swing (about 60 fC on VBL and 23 fC on
       VBH, measured at tt), the net clamp current at a node held at the
       trip point moved by 16 to 27 nA at the peak, 9.6 to 14 nA after
       0.2 us and under 0.12 nA after 1.8 us, against the higher decision.
       A lower bit can flip up to about 1.5 us after the step, so a latch
       edge may come 0.3 us after the last kick, with 5 to 8 nA left.
     - high
     - open; the reviewer suggests clamp replicas at about 6 nA in place of
       62 nA, which cuts the 1.7 to 2 nA that each millivolt moves by about
       ten, or lines of each comparator's own, with the limit stated as the
       peak under h and the level at the latch edge under h/2
   * - L2
     - The tail of the VBH follower (a 2/4 copy of PB) falls out of
       saturation at tt, ss_hot and ff_hot (0.23 V across it against 0.35 V
       at ss_hot), so its current drops to 1.67 uA and the supply reaches
       the follower; VBH at ss_hot is the only line not settled at 1.8 us.
     - medium
     - open; a tail from a master of its own at a lower overdrive, or a
       low-threshold input pair
   * - L3
     - The high clamp's replica sits at 65 mV at ss_cold, where its stack of
       eight halves is in triode and carries 33 nA in place of 62 nA, so the
       two clamps differ by 23 nA at the trip point and drift by about
       35 nA over temperature after calibration. This was in the bias
       generator before the followers.
     - medium
     - open; a sink that works with under 40 mV across it, or a higher
       replica level
   * - L4
     - Above the followers' bandwidth the lines follow their capacitor
       dividers to the rails, and 50 mV at 2 MHz on VDD moved the clamp
       current at the trip point by 2.4 to 3.5 nA, so h must exceed about
       5 to 7 nA from the lines alone.
     - medium
     - open; the line capacitors returned to a node that follows TR, or
       followers faster than 2 MHz
   * - L5
     - The specification asks that every feedback amplifier's stability be
       shown; the followers' phase margin (84 to 91 degrees) came from an AC
       run kept out of the project.
     - medium
     - open; a loop testbench of each follower with its real load at every
       corner, with a row, before the followers go into the converter
   * - L6
     - The testbench's kick is about 4 times the real charge on VBL and 10
       times on VBH, equal on both lines, and timed from the kick rather
       than from the last lower flip to the latch edge.
     - low
     - open; the measured charge of a swinging node, with the peak and the
       level at the latch edge printed
   * - L7
     - The lines reach their final level 40 to 50 us after the supply starts
       to rise (ss_cold the latest), since the 62 nA replica currents slew
       their 1.25 pF; the start-up testbench counts from 60 us.
     - low
     - open; the margin to be checked in the start-up testbench
   * - L8
     - Follower offsets of -5.1 and +5.7 mV at ss_cold, common to all six
       comparators, about 3.6 nA at the trip point; noise of about 0.3 to
       0.4 nA rms at a node at tt.
     - low
     - accepted; calibration removes a common offset

7. Review of the regenerating comparator
----------------------------------------

A first cut of the regenerating comparator was drawn: a source branch
(nfet 3.6/1 on VBL) and a sink branch (pfet_lvt 7.2/1 on VBH), each 0.3 of
its clamp's width, switched onto the node by D through a small switch of
each type. Its block testbench (``hysteresis``) ramps one comparator's node
current up and down at 1 nA/us beside a copy of the plain comparator, on the
bias generator without followers. There (``signoff sim
signoff/yelquant.toml hysteresis`` at each corner on the first cut,
schematic netlists) it read h of 27.3, 21.5, 25.3 and
18.8 nA at tt, ss_cold, ss_hot and ff_hot against linear bands of 5.8, 3.1,
3.9 and 16.7 nA without the feedback. One reviewer who had not worked on the
design read it with the specification and the plan, and ran the comparator
alone, 40 mismatch samples of it, and six of them on the bias generator with
the followers of section 6, in short ngspice runs on one core kept out of
the project, on the schematic netlists. The first cut is kept
out of the converter, and no converter testbench has run it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 52

   * - Ref
     - Failing case
     - Severity
     - State
   * - K1
     - On the clamp lines without followers the regeneration oscillates: with
       node 5 ramped through its trip and the lower nodes driven from D5, D5
       made 74 edges at tt and 84 at ss_cold where the plain comparator made
       2. On the followers of section 6 it made 2 at every corner.
     - high
     - open; the comparator goes in only after the quiet lines, and its
       figures are to be taken again on them
   * - K2
     - The switched branches now make most of the line kick: one flip of D5
       moves VBL by 5.0 to 7.3 mV at its peak and 3.3 mV after 0.2 us at tt
       (measured on the followers), against 0.6 to 0.75 mV for the plain
       comparator, about 14 nA and 8 nA against comparator 5's own decision
       (estimate), roughly h/2.
     - high
     - open; branches kept conducting and their current steered by D and DB
       into the node or a dump, or switched on the drain side, with the
       lines testbench loaded by six regenerating comparators
   * - K3
     - A decision can rest between the rails: the sink switch conducts only
       while D is below N by a threshold and the source switch only while D
       is above N by one, so both are off for D from about 0.35 to 1.3 V at
       tt. At ff_hot every one of 40 samples had 2.5 to 5 nA of input where D
       rests at 20 to 38 % of VDD, and a slow ramp crossed 20 to 80 % over
       0.7 nA; the snap also depends on the node's capacitance.
     - high
     - open; one current steered by D and DB with no dead zone, each fold
       large enough on its own, and rows for the static fold and for time
       spent between 20 and 80 % at every corner with the real node load
   * - K4
     - h over mismatch leaves too little room between the band and one trim
       step: 28.6 +- 2.1 nA at tt with 5 of 40 samples over 31.25 nA, 16.4 +-
       2.2 nA at ss_cold, and at ff_hot a band of 15.3 to 21.6 nA against a
       dynamic h of about 17 to 24 nA (estimate from the static 0.74 ratio).
     - high
     - open; a narrower band at ff_hot (more first-stage gain, or less clamp
       current at the trip point), then a ratio of about 0.2, with h rows on
       40 mismatch samples
   * - K5
     - With VBH at its floor at ss_cold the sink branch moves the trip by
       4.1 nA and the source branch by 17.4 nA, which is the 6.6 nA shift of
       the centre.
     - medium
     - open; the same mend as L3 (headroom for the high clamp's replica)
   * - K6
     - With 50 mV at 2 MHz on VDD one comparator on the follower lines
       toggles within 7 nA of its rising trip at tt and ff_hot and within
       3 nA at ss_cold, before the copies and the array add their own share.
     - medium
     - open; a core ripple case near 31.5 LSB and in the near testbench, as
       H3 asks
   * - K7
     - Neither the model nor the calibration carries h: the model's deck
       holds each node where D is at half the supply, where both switches
       are off, so it reads the plain comparator. A model of the search put
       the spread of the trimmed threshold at 52.7 to 64.7 nA for h of 21.5
       to 33.5 nA, against 31.2 nA without hysteresis.
     - medium
     - open; rising and falling trips per comparator in the model, and DNL in
       both sweep directions, as H4 asks
   * - K8
     - The comparator's own node capacitance is 42.9 to 47.6 fF, against 37.3
       to 41.7 fF before, over the 40 fF that the plan allows a node with the
       array.
     - medium
     - open; the budget was already exceeded before this change and is to be
       restated or met
   * - K9
     - The testbench drives an ideal current into a 30 fF stand-in on the old
       bias generator and reads a dynamic trip on a ramp.
     - low
     - open; the real node load and lines, a static fold check and mismatch
   * - K10
     - The first inverter draws 4.1 uA at tt and 20.5 uA at ff_hot while the
       node sits at its trip, about 25 uA for six at tt against the 10 uA
       that the plan gives the comparators, trims and logic.
     - low
     - open; not caused by this change. The plan limits the crowbar current
       to 5 uA a comparator while its node hovers at the trip, which 4.1 uA
       meets; the current with the nodes on their clamps is not yet set
       against the 10 uA budget

8. Review of the second cuts
----------------------------

The second cuts of the clamp line followers (VBH tail from a master of its
own, a loop testbench) and of the regenerating comparator (both feedback
currents always flowing, steered by D and a local complement into the node
or a dump) were read by one reviewer who had not worked on them, with the
specification and the plan. The reviewer ran the ``hysteresis``, ``lines``
and ``followers`` testbenches at tt, ss_cold, ss_hot and ff_hot, 8 mismatch
samples of ``hysteresis_mc`` at ss_cold and ff_hot, and short decks of its own
on one core, kept out of the project, on the schematic netlists: six
comparators on one bias generator, node 5 driven by an ideal current and D5
steering 4 uA at each lower node in place of the array. The reviewer did not
run the converter testbenches. Both cuts then went into the converter with
the input cascode's own gate line (VCPI), and the ``flip`` testbench was
added, which the table names where it covers a finding.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 52

   * - Ref
     - Failing case
     - Severity
     - State
   * - M1
     - The shared clamp lines feed each decision back against itself. When
       bit 5 decides, the lower nodes swing between their clamps and pull VBL
       and VBH about 25 nA against it at the peak and 8 nA after 0.3 us at
       tt, over h of 12.85 nA. With the input held 0.24 nA past the rising
       trip, D5 made 49 edges, the last 1.85 us after the step; at ss_cold 15
       edges, the last at 2.01 us, and D5 at 0.89 V at 1.8 us.
     - high
     - open. On the converter (``flip`` at tt, run U, extracted array) D5 makes one
       edge on a 20 nA/us ramp, and 1.8 us after the flip every line moves
       node 5 by 2.8 nA or less, within h/2. At 0.2 us, though, VCN moves it
       by 86 nA and VG by 38 nA against the decision, far over h, so the
       kick from the array's own lines is larger than the reviewer's. A
       Schmitt second inverter, tried on the reviewer's deck at tt (schematic
       netlists, short runs kept out of the project), ended the chatter only
       with h of 25 nA or more, which leaves no room for mismatch
       under 1/16 LSB, and is not taken (failure record 36). The near
       testbenches read late edges and decisions resting between the rails a
       few nA from the transitions of bits 5 to 2 at every corner, and one
       code 31.7 LSB off at ss_cold (run U, extracted array; rows near*, on
       the pending list)
   * - M2
     - A decision can rest between the rails with no disturbance. The sink
       is released only when DH falls, and DH trips at 50 to 61 % of VDD, so
       the static fold has a stable state in 0.16 to 1.2 nA of input just
       under the rising trip; at ff_hot such inputs left D at 0.25 to 0.94 V
       for 24 us. ``hysteresis_resting`` steps 2 nA past each trip and cannot
       reach that window.
     - high
     - open. The steering must change the feedback over the whole range of D
       from 20 to 80 % of VDD, or the output stage must snap on its own; the
       Schmitt stage of M1 removes the rest but overshoots the hysteresis
       budget. No row holds the static rest yet
   * - M3
     - With 50 mV at 2 MHz on VDD the comparator toggles at the ripple rate:
       about 7.4 nA at tt against h/2 of 6.4 nA, 4.5 against 4.9 nA at
       ss_cold. The line capacitors share the ripple as the trip replica does
       at tt only.
     - high
     - open, and a stop for review. On the converter (``flip`` at tt, run U,
       extracted array) D5 rises
       94.5 nA under its transition under the same ripple, against h/2 of
       5.5 nA, so regeneration cannot hold it with h under 1/16 LSB. The plan
       then asks for a correction in the register, which changes the
       architecture and waits for its own review. Row flip_ripple_at_trip
   * - M4
     - The lines rows hold a 0.24 pC stress kick in mV 1.8 us after it, with
       its charge taken from tt, not the kick of the real nodes in nA.
     - medium
     - built in part: ``flip`` kicks the lines with the real nodes at each
       corner and prints every line's excursion at 0.2 and 1.8 us after the
       flip in mV and as current at node 5, from sensitivities taken in the
       same run; rows flip_*_settled hold each line at 1.8 us. Nothing holds
       the kick at the next ripple stage
   * - M5
     - The VBH follower's tail MHT leaves saturation at ff, 1.62 V, 125 C
       (0.097 V across it against 0.136 V), and at ss_cold the followers sit
       5.1 and 5.7 mV off their references.
     - medium
     - open; the note beside MHT now names that corner, and the pair is not
       yet changed
   * - M6
     - ``hysteresis`` holds the other comparators with fixed currents, the
       mismatch rows skip ss_cold where h is smallest, and no row holds the
       followers' unity-gain frequency.
     - medium
     - open; ``flip`` runs the regenerating comparators in the converter at
       every corner
   * - M7
     - h lies above the band and under 31.25 nA at every corner, 8.5 to
       22.9 nA over 8 samples at ss_cold and ff_hot; the followers have 84 to
       91 degrees of phase margin; the lines settle within 1 mV 36 to 45 us
       after power-up.
     - note
     - holds
   * - M8
     - Three size notes did not hold at every corner: the sink current
       (2 nA at ss_cold), the VBH tail, and the line capacitors' share of
       the ripple.
     - low
     - built: the notes now name the corners where they fail

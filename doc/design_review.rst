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
     - model rows with 40 mismatch samples (not built yet, pending)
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
     - Block parameters from forced DC operating points, ripple delay from one
       transient a corner.
     - model bench (not built yet, pending)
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
     - Count corrected in the plan.
     - logic bench (not built yet, pending)

2. Cases from a second reading
------------------------------

Three more cases were found by reading the plan and the specification. None
has been simulated yet, so each stands on the pending list with the part it
concerns.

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
     - not built; rule taken into its description
   * - C3
     - Reset released as soon as VDD is valid lets the first trim decisions
       fall before VBN has charged (about 30 us).
     - calibration engine
     - not built; rule taken into its description and the datasheet

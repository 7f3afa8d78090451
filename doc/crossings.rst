.. ---------------------------------------------------------------------------
.. crossings.rst  Block figures at the corner crossings
.. ---------------------------------------------------------------------------

Corner crossings
================

1. Crossings
------------

The four sign-off corners pair slow silicon with the low supply and fast
silicon with the high supply. Each block's shortest testbench was also run at
the crossings of the process, supply, temperature and passive ranges that
those corners leave out. Every figure below comes from the schematic netlists
of the leaves (no block is simulated from its layout), from the run
``make crossings`` started on 2026-12-24 at 06:41 UTC on revision b78faaa,
with four tracked files of the work tree modified at the time. The limits are
the specification's rows in ``signoff/yelquant.limits.toml``, which
``signoff sim`` judged at each crossing.

The crossings are listed in the next table. The ff crossings keep the low
resistors and capacitors of ff_hot, and sf and fs use the typical ones.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 14 28

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Res, cap
     - Range it covers
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - slow and cold (also a sign-off corner)
   * - ff_hot_low
     - ff
     - 1.62
     - 125
     - low
     - fast and hot at the low supply
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - low
     - fast and cold at the high supply
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
     - skewed NMOS and PMOS, cold, low supply
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical
     - skewed NMOS and PMOS, cold, low supply
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
     - passives against slow transistors
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 125
     - high
     - passives against fast transistors

2. Input loop
-------------

The loop bench opens the regulated-cascode input loop at the follower gate,
with input_mirror and bias_gen at their own operating points, at 0.5 uA and
32 uA of input. The table gives the phase margin and the crossover at full
scale, from the schematic run ``make crossings`` of 2026-12-24. The row is
loop_phase_margin (at least 45 degrees at both inputs).

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Crossing
     - Margin at 0.5 uA (deg)
     - Margin at 32 uA (deg)
     - Crossover at 32 uA (MHz)
     - loop_phase_margin
   * - ss_cold
     - 77.5
     - 65.2
     - 5.97
     - met
   * - ff_hot_low
     - 71.5
     - 54.6
     - 3.57
     - met
   * - ff_cold_high
     - 67.0
     - 56.6
     - 5.48
     - met
   * - sf_cold
     - 71.6
     - 60.9
     - 5.06
     - met
   * - fs_cold
     - 73.2
     - 62.6
     - 5.88
     - met
   * - ss_cold_rc_low
     - 66.6
     - 55.1
     - 5.21
     - met
   * - ff_hot_rc_high
     - 79.9
     - 68.7
     - 3.91
     - met

The loop holds its margin at every crossing. The lowest margin is 54.6 degrees,
at ff_hot_low and full scale.

3. Trim DAC
-----------

The mc_trim bench steps the six trim DACs through their 16 codes, with bias_gen
and the array's reference units in place and no mismatch, so the six DACs give
the same figures. The table gives the mean step, the current at mid-code
(1000b) and the step from code 7 to code 8, in LSB of the reference, from the
schematic run ``make crossings`` of 2026-12-24. No row of the specification
applies. The design values are a step of 1/16 LSB (0.0625 LSB) and one
half-LSB unit (0.5 LSB) at mid-code, which completes each node's fixed
threshold.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Crossing
     - Mean step (LSB)
     - Mid-code (LSB)
     - Step 7 to 8 (LSB)
   * - ss_cold
     - 0.0623
     - 0.5057
     - 0.0773
   * - ff_hot_low
     - 0.0610
     - 0.5020
     - 0.0885
   * - ff_cold_high
     - 0.0622
     - 0.5054
     - 0.0772
   * - sf_cold
     - 0.0624
     - 0.5064
     - 0.0775
   * - fs_cold
     - 0.0622
     - 0.5054
     - 0.0771
   * - ss_cold_rc_low
     - 0.0623
     - 0.5057
     - 0.0773
   * - ff_hot_rc_high
     - 0.0610
     - 0.5019
     - 0.0884

The step stays within 2.5% of 1/16 LSB. The step from code 7 to code 8 is
1.24 to 1.45 times the mean step, largest at the hot crossings. The start-up
search then leaves up to 0.044 LSB next to mid-code, against the 1/32 LSB
residual that the accuracy budget assumes. The passives do not move the DAC,
since ss_cold and ss_cold_rc_low agree to every printed digit.

4. Comparator
-------------

The mc_comparator bench sweeps one current into all six comparison nodes, with
the clamps biased from bias_gen and no mismatch, so the six comparators trip
together. The table gives the current at which the decision rises, from the
schematic run ``make crossings`` of 2026-12-24. No row of the specification
applies. The start-up calibration can remove a trip current that lies within
the trim range of -0.5 LSB to +0.44 LSB.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Crossing
     - Trip (nA)
     - Trip (LSB)
     - Within trim range
   * - ss_cold
     - -33.8
     - -0.068
     - yes
   * - ff_hot_low
     - 15.1
     - 0.030
     - yes
   * - ff_cold_high
     - 7.5
     - 0.015
     - yes
   * - sf_cold
     - -66.6
     - -0.133
     - yes
   * - fs_cold
     - 12.4
     - 0.025
     - yes
   * - ss_cold_rc_low
     - -33.8
     - -0.068
     - yes
   * - ff_hot_rc_high
     - 17.2
     - 0.034
     - yes

The largest offset is at sf_cold and takes about a quarter of the negative trim
range. The passives do not move the trip current (ss_cold and ss_cold_rc_low
agree).

5. Whole converter
------------------

CONVERT

6. Full-scale gain
------------------

GAIN

7. Failures and open items
--------------------------

OPEN

8. Running the crossings
------------------------

RUNNING

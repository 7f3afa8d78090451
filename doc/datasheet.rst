.. ---------------------------------------------------------------------------
.. datasheet.rst  Yelquant 6-bit current-input converter
.. ---------------------------------------------------------------------------

Yelquant 6-bit current-input converter
======================================

1. Description
--------------

Yelquant converts a sensed current of 0 to 32 uA, drawn out of pin IIN, into a
6-bit code at 500 kS/s with an LSB of 0.5 uA. It is built on SKY130 with 1.8 V
devices and runs from 1.62 to 1.98 V over -40 to 125 C. Conversion uses no
capacitor DAC and no successive-approximation register. A regulated-cascode
input mirror makes six cascoded PMOS copies of the input, and copy k meets a
threshold of (2^k - 0.5) LSB plus the weights of the higher bits decided as
one. Each higher comparator's own outputs steer its weight into the lower
nodes, so the code ripples from bit 5 down to bit 0 and a clocked register
latches it 1.8 us after each input step. The comparators follow the threshold
comparison and current transmission operations of the threshold-controllable
technique (Hang, Ren and Wu, Design of Current-Mode CMOS Quaternary Circuits
Based on Threshold-Controllable Technique, sections 2 and 3.1), extended from
two bits to six. Each comparator regenerates through two small feedback
currents that its own decision steers, with a hysteresis of 10 to 16 nA
(hysteresis testbench, run U, schematic netlists), and
its clamp lines are driven by unity-gain followers.

At start-up a calibration engine isolates IIN, injects (2^k - 0.5) LSB from
spare array units into the input mirror for each comparator k in turn, and
binary-searches that comparator's 4-bit threshold trim until its decision
flips. The trims step in 1/16 LSB from -8 to +7 steps, zero at mid-code.

.. code-block:: text

   IIN ──[CAL switch]──┬── input mirror ── copy k (x6) ──► node k ◄── threshold array:
                       │   follower-driven gate,  │                    fixed + bias + steered weights
                       │   six cascoded copies    │               ◄── trim DAC k (TRIM k)
                       └◄─ injection units        ▼
   IREF ─► reference units ─ VBN ─► bias_gen    comparator k (clamps, steered feedback, two inverters) ─► D k, DB k
                                                 D k, DB k ─► steering of nodes 0 .. k-1
                                                 D[5:0] ─► output register ─► CODE[5:0]
                                                 calibration engine ─► TRIM, INJ, CAL, CAL_DONE

The blocks are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Block
     - Source
     - Function
   * - bias_gen
     - ``xschem/bias_gen.sch``
     - cascode, common-gate and follower biases from VBN, a PMOS cascode
       line of its own for the input cascode, and clamp lines driven by
       unity-gain followers from their replicas
   * - input_mirror
     - ``xschem/input_mirror.sch``
     - input loop, input isolation, six cascoded PMOS copies
   * - threshold_array
     - ``xschem/threshold_array.sch``, ``layout/threshold_array.tcl``
     - 789 half-LSB units with dummies in one common-centroid array, group
       cascodes, steering pairs, injection groups
   * - comparator
     - ``xschem/comparator.sch``
     - node clamps, steered feedback current, two-inverter gain stage, complement buffers
   * - trim_dac
     - ``xschem/trim_dac.sch``
     - 4-bit offset-binary sink at a node's cascode source
   * - yelquant_core
     - ``spice/yelquant_core.spice``
     - analog core
   * - yelquant_calibration
     - ``rtl/yelquant_calibration.sv``
     - start-up trim search and trim registers
   * - yelquant_register
     - ``rtl/yelquant_register.sv``
     - output register with reset synchroniser
   * - yelquant_top
     - ``spice/yelquant_top.spice``, ``rtl/yelquant_logic.sv``
     - analog core with the synthesised logic

2. Pins
-------

The pins of the converter (yelquant_top) are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - IIN
     - analog input
     - input current, 0 to 32 uA drawn out of the pin, which sat at 0.38 V
       (code 63) to 0.51 V (code 0) at tt, 0.31 to 0.43 V at ss_cold, 0.48
       to 0.64 V at ss_hot and 0.46 to 0.62 V at ff_hot over the latch edges
       (run S, convert testbench, extracted array)
   * - IREF
     - analog input
     - reference current of 10 uA into the pin, which sat at 0.82 V at tt
       (run N, convert testbench, extracted array before the units were
       resized)
   * - CLK
     - input
     - conversion clock, 500 kHz; CODE is latched on the rising edge
   * - RST_N
     - input
     - active-low reset of the logic
   * - CAL_EN
     - input
     - high to calibrate after reset release
   * - CODE[5:0]
     - output
     - converted code, held from one rising edge of CLK to the next
   * - CAL_DONE
     - output
     - high once calibration has ended

3. Operating conditions
-----------------------

The converter is specified over the conditions in the next table. The
testbenches drive IIN and IREF through the source impedances given there, and
CLK with real edges through its source resistance.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Testbench source
   * - supply
     - 1.62 to 1.98 V
     - through 1 Ohm
   * - temperature
     - -40 to 125 C
     -
   * - input current
     - 0 to 32 uA
     - 50 MOhm and 2 pF to VSS, 20 ns edges
   * - reference current
     - 10 uA
     - 50 MOhm and 1 pF to VSS
   * - clock
     - 500 kHz
     - 100 Ohm, 1 ns edges
   * - code load
     - one sky130_fd_sc_hd input on each CODE pin
     - 2 fF

4. Operation
------------

4.1 Conversion
~~~~~~~~~~~~~~

The timing budget gives the input mirror 0.6 us to settle after a
full-scale step and the six comparators 0.9 us to ripple, and the register
latches the code on the rising edge of CLK 1.8 us after the step. The
convert testbench shows no decision edge in the last 0.3 us before a latch
at any corner (section 5). CODE then holds that
conversion until the next rising edge. At every integer-LSB input each
comparator sees 0.5 LSB of overdrive. Each comparison node is clamped inside
its accurate window, so the copies, cascodes and units stay saturated whichever
way the node decides.

4.2 Calibration
~~~~~~~~~~~~~~~

The calibration engine runs once after RST_N is released with CAL_EN high. It
asserts CAL, which isolates IIN, and then, for comparators 5 down to 0, sets
INJ to 2^(k+1) - 1 half-LSB units and searches trim k from its MSB. A higher
trim code sinks more current at the node's cascode source and so raises the
threshold, so a trial bit is kept where the synchronised D_k is high. Unused
injection units conduct into VDD, steered like the weights. Every trim resets
to mid-code (1000b), and with CAL_EN low the engine stays idle with the trims
at mid-code and INJ, CAL and CAL_DONE low.

The sequence is given in the next table, in rising clock edges after reset
release.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Edges
   * - release synchroniser
     - 1 and 2
   * - CAL asserted, analog core settles
     - 3 to 10
   * - comparator k: INJ set (set-up cycle)
     - 10, 27, 44, 61, 78 and 95 for k = 5 to 0
   * - comparator k: trial bit written at edge m, D_k read through two
       flops, next bit at m + 4
     - four steps after each set-up cycle
   * - INJ and CAL cleared
     - 112
   * - CAL_DONE asserted
     - 120

4.3 Operating rules
~~~~~~~~~~~~~~~~~~~

The following rules must be kept at the pins.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Rule
     - Value
   * - RST_N low after VDD and IREF are valid
     - at least 60 us, because VBN charges from IREF in about 30 us
   * - CAL_EN
     - static from reset release, because it is read once, at the third edge
       after release
   * - IIN during calibration
     - any value, since CAL isolates the pin
   * - first valid code
     - at the first rising edge 1.8 us after an input step that follows
       CAL_DONE, or after the start-up time below without calibration

4.4 Comparator
~~~~~~~~~~~~~~

Each comparison node is held between two subthreshold clamps whose gates are
the shared lines VBL and VBH, and it drives two inverters in series. The
second inverter has 0.5 um devices, which narrow the linear band of the
decision to 0.7 nA at tt and 2.0 nA at ff_hot but move the trip up by 5 to
8 nA against the comparator with 0.15 um devices (hysteresis testbench, run
U, schematic netlists).

Hysteresis comes from two feedback currents of about 7 nA each at tt (run U), taken
from VBL and VBH by small copies of the two clamps. A pair of switches steers
the source current into the node while D is high, and another steers the
sink current out of the node while D is low. Each current goes to a dump
node otherwise, which a small clamp pair holds near the trip point, so both
feedback devices always conduct and their sources barely move when the
currents are steered. The dump switches are driven by DH, a local
complement of D whose inverter switches well above the node voltage, so
that one switch of each pair always conducts and the feedback has no dead
zone. A trip voltage offset from mismatch raises one current and lowers the
other, so their sum, the hysteresis, changes little with it.

The next table gives the figures of the hysteresis testbench
(``benches/hysteresis.sp``) at each corner in run U, on the schematic
netlists of the comparator and the bias generator. It ramps the node current at
1 nA/us with six comparators on one bias generator with its line followers,
and every node carries 30 fF for the array and its wire. The band is that of
the same comparator without its feedback currents, and the shift of the
trip centre is against the comparator without feedback and with the short
second inverter. The
static hysteresis is read from the held node, as the difference between the
two turning points of the input current against the node voltage.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - hysteresis h on the ramp (nA)
     - 12.8
     - 9.8
     - 12.4
     - 16.2
   * - static hysteresis (nA)
     - 13.2
     - 8.0
     - 12.3
     - 16.1
   * - linear band without feedback (nA)
     - 0.70
     - 1.23
     - 0.67
     - 1.93
   * - trip centre shift (nA)
     - +7.4
     - +3.4
     - +7.2
     - +9.1
   * - D at the rising and falling turning points (% of VDD)
     - 60 and 90
     - 50 and 97
     - 58 and 91
     - 55 and 81
   * - decisions left between 20 and 80 % of VDD after 2 nA
     - 0
     - 0
     - 0
     - 0
   * - decision time at 2 nA, rising and falling (ns)
     - 135 and 115
     - 274 and 236
     - 176 and 149
     - 111 and 128
   * - VBL kick of one 0.5 LSB flip, peak and after 0.2 us (mV)
     - 0.46 and 0.23
     - 0.46 and 0.23
     - 0.47 and 0.31
     - 0.53 and 0.30
   * - VBH kick of one 0.5 LSB flip, peak and after 0.2 us (mV)
     - 0.05 and 0.03
     - 0.03 and 0.02
     - 0.09 and 0.07
     - 0.11 and 0.08
   * - node capacitance of the comparator alone, D low and D high (fF)
     - 50.9 and 49.9
     - 52.7 and 45.4
     - 52.7 and 52.9
     - 49.1 and 49.4

With the comparator without feedback in the same place, one 0.5 LSB flip
moved VBL by 0.45 mV and VBH by 0.05 mV at tt in the same run, so the feedback currents add
almost nothing to the line kick.

Over 40 mismatch samples (``benches/hysteresis_mc.sp``, the ramp alone on
the comparator and its open copy), the figures in the next table were read
in run U.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ff_hot
   * - hysteresis h, sigma (nA)
     - 1.89
     - 1.95
   * - hysteresis h, least and greatest (nA)
     - 8.9 to 16.9
     - 12.1 to 20.4
   * - linear band without feedback, greatest (nA)
     - 1.02
     - 2.29
   * - h less the band, least (nA)
     - 8.2
     - 10.1

4.5 Decisions at the transitions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The near testbenches (``benches/near.sp``, run by ``yelquant/near.py``) find
the transitions of bits 5 to 2, each with every higher bit 0, on the
converter as it is simulated for sign-off, and then bring the input to
them. A 20 nA/us ramp up places a 2 nA/us ramp up and back down, and the
rising and falling transitions are read where D_k crosses half the supply.
A falling decision lags a ramp far more than a rising one, so the falling
transition read at 2 nA/us lies some nA under the one that a held input
reaches. The input is then stepped from 0
to 2, 5, 10 and 20 nA either side of the rising transition and from 63 to
as much either side of the falling one, and the code is latched 1.8 us after
each step. Bits 5 and 4 add a 2 nA/us ramp up through the rising transition
and down through the falling one at 500 kS/s, crossing each midway between
two latch edges. Bit 5 adds a case 0.1 LSB under its rising transition with
50 mV at 2 MHz on the supply, latched at four phases of the ripple.

The next table gives the figures of run U at each corner, on the extracted
array. At tt the four
testbenches took 737, 606, 561 and 464 s on one core beside one other run
(run T, ``signoff sim`` on 6f533ca), nearly all of it in the stepped run.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - rising transition (LSB), bit 5
     - 31.447
     - 31.358
     - 31.448
     - 31.467
   * - rising transition (LSB), bit 4
     - 15.461
     - 15.365
     - 15.454
     - 15.480
   * - rising transition (LSB), bit 3
     - 7.470
     - 7.373
     - 7.451
     - 7.481
   * - rising transition (LSB), bit 2
     - 3.478
     - 3.386
     - 3.451
     - 3.482
   * - falling transition (LSB), bit 5
     - 31.392
     - 31.298
     - 31.391
     - 31.416
   * - falling transition (LSB), bit 4
     - 15.423
     - 15.331
     - 15.423
     - 15.444
   * - falling transition (LSB), bit 3
     - 7.439
     - 7.347
     - 7.422
     - 7.446
   * - falling transition (LSB), bit 2
     - 3.449
     - 3.363
     - 3.423
     - 3.448
   * - codes more than 1 LSB from the input, bit 5
     - 0
     - 1
     - 1
     - 0
   * - codes more than 1 LSB from the input, bit 4
     - 0
     - 0
     - 0
     - 0
   * - codes more than 1 LSB from the input, bit 3
     - 0
     - 0
     - 0
     - 0
   * - codes more than 1 LSB from the input, bit 2
     - 0
     - 0
     - 0
     - 0
   * - decision edges in the last 0.3 us before a latch, bit 5
     - 25
     - 59
     - 45
     - 34
   * - decision edges in the last 0.3 us before a latch, bit 4
     - 0
     - 10
     - 4
     - 0
   * - decision edges in the last 0.3 us before a latch, bit 3
     - 0
     - 4
     - 0
     - 0
   * - decision edges in the last 0.3 us before a latch, bit 2
     - 0
     - 3
     - 3
     - 0
   * - decisions between 20 and 80 % of VDD at a latch, bit 5
     - 8
     - 12
     - 8
     - 2
   * - decisions between 20 and 80 % of VDD at a latch, bit 4
     - 3
     - 4
     - 1
     - 0
   * - decisions between 20 and 80 % of VDD at a latch, bit 3
     - 1
     - 2
     - 1
     - 0
   * - decisions between 20 and 80 % of VDD at a latch, bit 2
     - 0
     - 0
     - 0
     - 0

The difference between the two transitions includes the lag of the falling
decision on the 2 nA/us ramp, so it is wider than the comparator's own
hysteresis. Every bit misses a row at some corner. For bit 5 at tt and
ss_hot most late edges lie in the ripple case, where the ripple takes D5
and every lower decision across the latch edges, and D5 rests between the
rails at the latch edge after most steps from 63 to a few nA either side of
its falling transition. At ss_cold in run U the step from 63 to 20 nA under
the falling bit 5 transition read a code 31.7 LSB off, the sparkle code of case
C1. These stand as open findings (design review, section 8) and on the
pending list.

4.6 Shared lines after a decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When bit 5 decides, the lower nodes swing from one clamp to the other and
the array steers the bit 5 weights, so every shared line moves. The flip
testbench (``benches/flip.sp``) ramps the converter at 20 nA/us from 31.1 LSB
through the bit 5 transition, which it finds where D5 crosses half the
supply, and reads each line's departure from the trend that it followed
before the flip. A second run holds node 5 at its voltage at the flip,
riding on the trip replica, with the input at the flip current, and steps a
small current into each line in turn (VG through a 20 nA input step, since
the input loop holds VG against a current). The change in the holding
source's current per millivolt of the line gives the current that the line
moves at the deciding node. Comparator 5's own feedback current, the sum of
its two steered branches each read while it flows into the node, stands for
h; it is the static part of the hysteresis, so the rows that hold each line
within h/2 1.8 us after the flip err on the safe side. A third run ramps at
10 nA/us from 150 nA under the transition with 50 mV at 2 MHz on VDD until D5
first rises.

The next table gives the figures of run U (``signoff sim
signoff/yelquant.toml flip --corner C --samples 0``, extracted array). TR
moves by 0.03 to 0.04 mV 0.2 us after the flip at every corner and reaches
node 5 only through VBL and VBH.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - bit 5 transition found (LSB)
     - 31.462
     - 31.381
     - 31.463
     - 31.477
   * - feedback current h of comparator 5 (nA)
     - 11.0
     - 5.3
     - 10.8
     - 14.5
   * - edges of D5 on the ramp
     - 1
     - 1
     - 1
     - 1
   * - VBL at node 5, 0.2 and 1.8 us after the flip (nA)
     - 3.8 and 0.00
     - 3.5 and 0.01
     - 4.7 and 0.00
     - 4.5 and 0.02
   * - VBH at node 5, 0.2 and 1.8 us after the flip (nA)
     - 0.9 and 0.04
     - 0.1 and 0.00
     - 0.9 and 0.00
     - 2.3 and 0.05
   * - VBN at node 5, 0.2 and 1.8 us after the flip (nA)
     - 43.2 and 2.31
     - 57.1 and 2.73
     - 34.5 and 0.78
     - 37.9 and 1.50
   * - VCN at node 5, 0.2 and 1.8 us after the flip (nA)
     - 86.2 and 1.11
     - 92.6 and 1.90
     - 44.9 and 1.07
     - 64.5 and 2.01
   * - VCP at node 5, 0.2 and 1.8 us after the flip (nA)
     - 1.5 and 0.35
     - 8.1 and 0.79
     - 16.3 and 0.07
     - 10.3 and 0.15
   * - VCPI at node 5, 0.2 and 1.8 us after the flip (nA)
     - 3.1 and 0.08
     - 4.4 and 0.16
     - 1.7 and 0.03
     - 2.3 and 0.04
   * - VCG at node 5, 0.2 and 1.8 us after the flip (nA)
     - 0.5 and 0.08
     - 0.4 and 0.02
     - 0.2 and 0.21
     - 0.4 and 0.26
   * - VBF at node 5, 0.2 and 1.8 us after the flip (nA)
     - 2.8 and 0.14
     - 2.9 and 0.17
     - 1.9 and 0.04
     - 2.0 and 0.07
   * - VG at node 5, 0.2 and 1.8 us after the flip (nA)
     - 37.9 and 2.77
     - 35.5 and 2.19
     - 30.6 and 2.59
     - 46.5 and 5.96
   * - D5 rise under the transition with 50 mV at 2 MHz (nA)
     - 94.5
     - 150 or more
     - 150 or more
     - 109.4

In run U every line lies within h/2 at 1.8 us except VBN at ss_cold, 2.73 nA
against 2.67 nA (2.72 nA in run V). At 0.2 us, when the lower bits are still deciding, VCN and VG each
move node 5 by tens of nA against the decision and VBN by as much in its
favour, several times h. Under supply ripple D5 rises 95 to over 150 nA
under its transition, against h/2 of 2.7 to 7.2 nA, so the hysteresis cannot
hold a near input under ripple. Both stand as open findings (design review,
section 8, M1 and M3) and on the pending list.

5. Characteristics
------------------

Every row of the specification and every row of the project's own is judged
by ``signoff run signoff/yelquant.toml`` in CI. The next table gives each
row's limit and its worst figure over the corners that the row names, from
the clean-clone CI run V (section 12). Transistor figures simulate the drawn
threshold array from its extracted capacitance, less its shorted dummies, with the other analog leaves
as schematics with junction areas and estimated wire loads. The register runs
in Icarus from its gate netlist through ngspice's ``d_cosim``, with its pin
loads as capacitors, except in the power testbench, which simulates its kit
cells extracted from the kit's layouts. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C),
with the kit's high passives at the slow corners and its low ones at ff_hot.

Figures are in the row's unit, and empty cells are corners that the row
does not name.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 11 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - codes_typical
     - 0 wrong codes
     - 0
     - 
     - 
     - 
     - extracted array
   * - codes_all_corners
     - 0 wrong codes
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - supply_power
     - at most 600 uW
     - 596.3
     -
     -
     -
     - extracted array
   * - supply_ripple
     - at most 1 LSB
     - 0
     - 
     - 
     - 
     - extracted array
   * - fullscale_gain
     - within 4 %
     - -0.107
     - -0.060
     - -0.039
     - -0.089
     - extracted array
   * - loop_phase_margin, 0.5 uA
     - at least 45 deg
     - 74.2
     - 77.7
     - 79.7
     - 71.9
     - schematic, array extracted
   * - loop_phase_margin, 32 uA
     - at least 45 deg
     - 63.3
     - 65.8
     - 69.0
     - 56.2
     - schematic, array extracted
   * - startup
     - 0 wrong codes
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - codes_1msps (stretch)
     - 0 wrong codes
     - 0 (M)
     - 0 (M)
     - 1 (M)
     - 1 (M)
     - merged schematic, not run in CI
   * - dnl_calibrated
     - within 0.5 LSB
     - 0.341
     -
     -
     -
     - model, 40 samples
   * - inl_calibrated
     - within 0.75 LSB
     - 0.334
     -
     -
     -
     - model, 40 samples
   * - dnl_uncalibrated (stretch)
     - within 0.5 LSB
     - 0.418
     -
     -
     -
     - model, 40 samples
   * - model_agreement
     - at most 0.2 LSB rms
     - 0.036
     -
     -
     -
     - model against extracted array
   * - calibration_cycles
     - at most 128
     - 120
     - 
     - 
     - 
     - RTL and netlist with the model
   * - logic_failures
     - 0 checks
     - 0
     - 
     - 
     - 
     - RTL and netlist with the model
   * - reset_unknowns
     - 0 outputs
     - 0
     - 
     - 
     - 
     - RTL and netlist
   * - setup_slack
     - at least 0 ns
     - 19.98
     - 
     - 
     - 
     - routed logic, slow and fast Liberty
   * - hold_slack
     - at least 0 ns
     - 0.119
     - 
     - 
     - 
     - routed logic, slow and fast Liberty
   * - route_violations
     - 0
     - 0
     - 
     - 
     - 
     - routed logic

The project's own rows cover the settling of each conversion, the comparison
window, the matching budgets and the reach and step of the trims. They are
given in the next table, from the same run. A trimmable row holds a node's
threshold error at mid-code inside what its trim can remove, and a step row
holds every step of a trim between neighbouring codes under 1/16 LSB, so that
the residual after the search stays within its budget of 1/32 LSB.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 11 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - convert_late_edges
     - 0 edges
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - convert_midrail_decisions
     - 0 decisions
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - convert_gate_settling
     - at most 0.5 mV
     - 0.011
     - 0.024
     - 0.230
     - 0.016
     - extracted array
   * - convert_vbn_spread
     - at most 0.5 mV
     - 0.148
     - 0.158
     - 0.131
     - 0.153
     - extracted array
   * - near5 to near2_far_codes
     - 0 codes
     - 0
     - 0
     - 1 (bit 5, missed)
     - 0
     - extracted array
   * - near5 to near2_late_edges
     - 0 edges
     - 29 and 5 (bits 5 and 4, missed)
     - 38, 7 and 3 (bits 5, 3 and 2, missed)
     - 45 and 3 (bits 5 and 2, missed)
     - 24 (bit 5, missed)
     - extracted array
   * - near5 to near2_midrail_decisions
     - 0 decisions
     - 9, 2 and 1 (bits 5 to 3, missed)
     - 11, 5 and 2 (bits 5 to 3, missed)
     - 8, 1 and 1 (bits 5 to 3, missed)
     - 3 (bit 5, missed)
     - extracted array
   * - window_low_margin
     - at least 0 mV
     - 231.8
     - 147.9
     - 52.7
     - 256.8
     - extracted array
   * - window_high_margin
     - at least 0 mV
     - 74.0
     - 43.4
     - -45.1 (missed)
     - 55.0
     - extracted array
   * - copy0 to copy5_gain_spread
     - sigma at most 0.1 %
     - 0.068 to 0.122 (copy 0 missed)
     -
     -
     -
     - schematic, 40 samples
   * - weight5_node1 to node4_unit_spread
     - sigma at most 0.6 %
     - 0.36 to 0.65 (node 1 missed)
     -
     -
     -
     - extracted array, 40 samples
   * - weight5_node0_unit_spread
     - sigma at most 0.6 %
     - 0.46
     -
     -
     -
     - extracted array, 40 samples
   * - dnl_calibrated_typical
     - within 0.5 LSB
     - 0.006
     - 
     - 
     - 
     - model, no mismatch
   * - trip0 to trip5_trimmable
     - -7/16 to +8/16 LSB
     - -0.216 to +0.150
     -
     -
     -
     - model, 40 samples
   * - trim0 to trim5_step
     - at most 1/16 LSB
     - 0.069 (missed)
     -
     -
     -
     - model, 40 samples

6. Linearity
------------

DNL and INL come from the real-number model (``model/yelquant_model.sv``),
whose parameters each mismatch sample takes from its own block testbench at
tt on the extracted array. ``benches/model_blocks.sp`` holds every block
once, so that all parameters of a sample see one mismatch draw. A short ramp
of the held comparison nodes finds each comparator's trip voltage. The nodes
are then held there while the core steps through its states in one transient
run, which gives the copy gains, every steered weight, each injection group
and each comparator's trip current at mid-code and at trim codes 0, 1, 3
and 7. The trips at all 16 codes are the trip at code 0 plus one step for each
bit set. The hold switches then open and a current step on each node gives
the comparator's decision delay at 0.5 LSB of overdrive. The model then
runs in Icarus with the calibration logic, once with the trims at mid-code
and once calibrated, and reads its 63 transitions from a sweep in steps of
1/1000 LSB. INL is taken after endpoint offset and gain correction.

The model deck holds every decision low while the nodes are held, so each
trip that it reads is the rising one, and the model places its trip half the
comparator's hysteresis lower, with the hysteresis read from the two feedback
currents on the deck's ramp. Each comparator in the model is a Schmitt
trigger, and the sweep runs up and then down, so every figure below is the
worse of the two directions.

The next table gives the worst figures of the 40 fixed-seed samples of run V.

.. list-table::
   :header-rows: 1
   :widths: 26 16 20 14 24

   * - Figure
     - Limit
     - Worst of 40
     - Best of 40
     - Row
   * - DNL after calibration
     - within 0.5 LSB
     - 0.341 (sample 11)
     - 0.063
     - dnl_calibrated, met
   * - INL after calibration
     - within 0.75 LSB
     - 0.334 (sample 11)
     - 0.047
     - inl_calibrated, met
   * - DNL before calibration
     - within 0.5 LSB
     - 0.418 (sample 37)
     - 0.073
     - dnl_uncalibrated (stretch), met
   * - INL before calibration
     - none
     - 0.407
     - 0.069
     - printed only

In run S, before the comparators regenerated, the same rows read 0.269, 0.259
and 0.326 LSB, so the hysteresis in the search and in the sweep adds about
0.07 LSB. In run N, with the units of 1/15 halves and the two block decks of
before, they read 0.283, 0.286 and 0.471 LSB. In the clean-clone CI run of
05d405d, with the array's dummies still in its netlist and so with other
mismatch draws, they read 0.359, 0.342 and 0.615 LSB, the last over its
stretch limit at sample 20, which was not traced (failure record 33).

The model's rising transitions agree with those of the transistor core at tt
within 0.036 LSB rms (row model_agreement, run V). The core's transitions are
read from slow input ramps around each of the model's transitions, on the
extracted array. The largest single difference is 0.250 LSB at transition 32
in run V, and in run S the core's major transitions at 15.5 and 31.5 LSB
came 0.011 and 0.179 LSB earlier than the model's, an effect that the
model's static parameters do not capture (finding G4 of the design review).

7. Calibration on transistors
-----------------------------

The ``calibrate`` target powers the transistor converter up with CAL_EN high
and RST_N held low for 60 us after the supply and the reference are up,
lets the engine calibrate, and then converts every integer input once, in
the order of the convert testbench, from 310 us (``benches/calibrate.sp``,
through ``crossings/calibrate.toml``). The whole logic runs in Icarus from its
Yosys netlist on the kit's functional cell models, through ngspice's
``d_cosim``, beside the extracted array. Its inputs carry the pin loads of
the kit's typical Liberty, and its trim, injection and isolation outputs
drive the analog switches through 6.8 kOhm for the flops' drive. It prints
the time at which CAL_DONE rose, each trim bit and the codes read.

In run L at tt CAL_DONE rose at 299.8 us, every trim ended at mid-code
(1000b), and every integer input read its own code after calibration, with
no decision edge in the last 0.3 us before a latch, gate settling of 0.011 mV
and a VBN spread of 0.18 mV over the 64 latch edges. Without mismatch each
comparator's threshold at mid-code lies less than one trim step below its
injected current, so mid-code is the expected result. Run K, with the whole
logic as extracted kit cells, gave the same trims and codes. In run K each
comparator's decision toggled three to nine times during its own search, and
VBN moved by 0.79 mV when INJ was first set and by 0.04 to 0.07 mV at each
later change of INJ, with unused injection units steered into VDD (review
finding F7). It sat 0.2 mV low during calibration and was back within
0.005 mV of its converting level at CAL_DONE, 8 cycles after CAL fell (case
C2). Run L took 30 minutes and 2.1 GB, against 105 minutes and 3.7 GB for
run K. No run was made at ss_cold or with mismatch.

8. Crossings
------------

Each block's shortest testbench was run outside CI at the crossings of the
supply, temperature, process and passive ranges that the sign-off corners
leave out: ff at 1.62 V and 125 C, ff at 1.98 V and -40 C, sf and fs at
1.62 V and -40 C, and the passives of the other extreme at ss_cold and
ff_hot. No row is missed in the latest run at any crossing. On the
schematic, in runs A to D of the corner crossings record, the lowest loop
margin is 54.6 degrees (ff at 1.62 V, 125 C, full scale), the mean trim step
stays within 2.5 % of 1/16 LSB, every comparator trip lies inside the trim
range, and the full-scale gain error stays within -0.09 to -0.22 %. In run E
of that record the convert testbench at ff 1.98 V and -40 C read every code
on the extracted array. The runs and their tables are given in the corner
crossings record (Corner crossings, sections 1 to 7).

9. Logic
--------

The calibration engine and the output register are synthesisable
SystemVerilog (``rtl/``), mapped by Yosys onto sky130_fd_sc_hd in 2546 um2
(232 cells, 58 of them flops, in the synthesis of run S). The stock
OpenROAD flow places and routes them in a
100 um square and times the routed design with its extracted parasitics at
the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, with 5 % derate on
cells and nets. The kit has no Liberty above 100 C, so the slow corner stops
there. The comparator decisions are constrained to arrive 0.3 us before the
latch edge, and RST_N is bounded to 20 ns into the release synchroniser.

The logic testbench runs the engine and the output register around the
real-number model, once from the RTL and once from the Yosys netlist on the
kit's functional cell models, on three parameter sets whose offsets put the
trims on codes from 0 to 15 and give decisions of up to the two cycles that
a search step allows. It checks every output after every edge against the
sequence of section 4.2, the trims against the codes computed from each set,
the codes of the 64 integer inputs afterwards, a reset during the search and
before CAL_DONE, and an idle run with CAL_EN low. The reset test reads all 38
outputs at 29 points from reset, without a clock, to after CAL_DONE.

10. Layout
----------

The threshold array with its reference mirror is drawn in Magic Tcl
(``layout/threshold_array.tcl``) as one common-centroid unit array with
dummies. Each unit is two 1.2/18 halves in series, drawn as a cell of 2.2 x
37.15 um whose size the device table sets for the schematic and the layout
alike. The array measures 383.1 x 356.7 um (136322 um2), as
``make layout`` drew it in run S. Its own sign-off
configuration (``signoff/threshold_array.toml``) passed DRC and LVS in run S,
and simulates its extracted netlist. Every inner net is labelled on its
track, so that ``layout/extract.tcl`` names it as the schematic does, and the
converter's benches simulate that extraction less the 676 dummies, whose four
terminals all lie on VSS (``layout/active.py``, failure record 28). The layout, drawn by ``make layout-plot``
from the same script, is shown below.

.. image:: threshold_array_layout.png
   :width: 60%

11. Curves
----------

The curves below are drawn by ``doc/plots.py`` (``make plots``) from the
folder of run S.

The loop gain of the regulated-cascode input loop, opened at the follower
gate, at 0.5 uA and 32 uA and the four corners, is shown below. Schematic
input mirror and bias generator, extracted array.

.. image:: loop_gain_phase.png
   :width: 70%

The codes read by the convert testbench at the four corners, against the
input, are shown below (extracted array).

.. image:: convert_codes.png
   :width: 70%

The DNL and INL of the 40 model samples before and after calibration are
shown below.

.. image:: model_linearity.png
   :width: 80%

The transfer of the model and of the transistor core at tt, with the
difference of their transitions, is shown below.

.. image:: model_transfer.png
   :width: 70%

12. Runs
--------

Every figure in this datasheet names one of the runs in the next table. Run R
took 2397 s (40 minutes) on 8 cores, within the 45 minutes that CI must never
pass but over the 30 that it aims at: 2226 s for the rows and 81 s for the
three planted faults, each of which was caught. Failure record 28 gives each
testbench's run time in it. Run S, on the trim DAC of failure record 34, took
2336 s with other work on up to four of the cores for about its first half
hour, and caught the same three faults. Run V took 3525 s (59 minutes), over
the 45 minutes: 3362 s for the rows and 90 s for the three planted faults,
each caught. Its four near testbenches took 10493 s of the rows' work, 698 to
1005 s a run for bit 5, against 3120 s for the old near testbench in run R.
The near counts of runs U and V differ by a few on the same netlists,
because those inputs lie within nanoamperes of the trips.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Netlist
   * - S
     - ``bash .ci/run`` on a clean clone of 8e40f20 with ``../shared``
       beside it, an empty HOME and CI=true
     - extracted array less its shorted dummies, schematic leaves, register
       co-simulated (extracted kit cells in the power testbench); model;
       routed logic
   * - V
     - ``bash .ci/run`` on a clean clone of 49530b3 with ``../shared``
       beside it, an empty HOME and CI=true
     - the same as U
   * - U
     - ``signoff sim signoff/yelquant.toml BENCH --corner C`` for each
       testbench and corner that the second cuts touch, five to eight runs
       at a time on 8 cores, with the circuits and testbenches of the
       bounded-decisions change as it landed
     - the same as S, with the regenerating comparators, the clamp line
       followers and the input cascode's own line
   * - T
     - ``signoff sim signoff/yelquant.toml nearK --corner tt --samples 0``
       for K = 5, 4, 3 and 2 on 6f533ca, each on one core, two at a time
     - the same as S
   * - R
     - ``bash .ci/run`` on a clean clone of cae5d0b, the same way
     - the same, with every half of the trim DACs at 1.2/18
   * - N
     - ``bash .ci/run`` on a clean clone of 97cae3b, the same way
     - extracted array of 1/15 unit halves, schematic leaves, extracted
       register cells; model of two block decks; routed logic
   * - L
     - ``signoff sim crossings/calibrate.toml calibrate --corner tt`` on
       a820b7a
     - extracted array, schematic leaves, the whole logic co-simulated in
       Icarus
   * - K
     - ``make calibrate CALIBRATE_CORNERS=tt`` on 97cae3b, codes read from its
       data by ``python3 -m yelquant.post convert --period 2u --latch 1.8u
       --offset 310u --vdd 1.8``
     - extracted array, schematic leaves, the whole logic as extracted kit
       cells
   * - M
     - the convert decks run by ngspice with each unit group of the array
       merged into one multiplied device, before the array was drawn
     - merged schematic

13. Open items
--------------

The items below are not met or not built. Each stands in ``signoff/pending``
with its reason, and CI prints that list.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - window_high_margin
     - -45.8 mV at ss_hot against 0 mV. The high clamp sits above the copy cascode's edge at 1.62 V and 125 C. Three attempts are in the design failures record, and every code is still read at ss_hot.
   * - trim0_step to trim5_step
     - the largest step is 0.065 to 0.069 LSB against 1/16 LSB over the 40 samples of run U, after the lower bits were widened for the body effect of their stacks (0.074 to 0.089 LSB before). The limit equals the specification's nominal step, so the spread between the bits puts some step over it (failure record 34).
   * - ci_wall_time
     - CI took 59 minutes in run V, over the 45 that it must not pass and the 30 that it aims at, because of the four near testbenches (section 12 and failure record 28).
   * - review findings G1 to G5, H3 to H5 and M1 to M6
     - the quiet lines and the regenerating comparator are built, but a decision still chatters after a flip, can rest between the rails, and follows supply ripple near its transition; the calibration that sees the conversion thresholds is not built (design review, sections 5 and 8).
   * - near rows (far codes, late edges, decisions between the rails)
     - every bit misses a near row at some corner, and bit 5 at every corner: supply ripple takes D5 across the latch edges, and decisions rest between the rails a few nA from the transitions (section 4.5).
   * - flip_vbn_settled and flip_ripple_at_trip
     - VBN moves node 5 by 0.06 nA more than h/2 1.8 us after a flip at ss_cold, and under 50 mV at 2 MHz D5 rises 95 to over 150 nA under its transition, which waits for the register's correction (section 4.6).
   * - register_sparkle_codes
     - an input a few nA from a major transition can latch 63 for 31 or 32, as at ss_cold 20 nA under the falling bit 5 transition. The register's correction is not built.
   * - codes_1msps (stretch)
     - not run in CI; 1 wrong code at ss_hot and at ff_hot on the merged schematic.
   * - crossing_ff_hot_low_convert
     - the convert testbench at ff 1.62 V 125 C ran only with an earlier testbench and bias generator.
   * - register_output_spikes
     - with its kit cells simulated, a code flop's output could change between clock edges; the next edge latched the right code. Only the power testbench still simulates the cells.
   * - calibration_power_up_run
     - calibrated power-up run at tt only, not at ss_cold or with mismatch (section 7).
   * - logic_timing_125c
     - the logic is timed at the kit's 100 C Liberty, the hottest it has.

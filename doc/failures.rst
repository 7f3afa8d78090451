.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry names the run that showed the failure. Entries 1 to 8 are schematic
runs of ``signoff sim signoff/yelquant.toml BENCH --corner CORNER``. From entry
9 on, the runs were the same bench decks on the schematic leaves with each unit
group of the array merged into one multiplied device, run by ngspice at the
named corner while the design was tuned, unless the entry names another run.
That netlist is the schematic's, apart from mismatch, which those runs did not
draw.

1. Unit length out of the model range
-------------------------------------

The first half-LSB unit was one nfet_01v8 of W = 1 um and L = 30 um. ngspice
stopped with "could not find a valid modelname", because the kit's bins end at
L = 20 um. Each unit is now two devices of W = 1 um and L = 15 um in series,
which keeps the 30 um2 of gate area and the 0.25 uA at about 0.25 V of
overdrive.

2. LVT PMOS switch below its minimum length
-------------------------------------------

The input and dump switches were drawn as pfet_01v8_lvt with L = 0.15 um, which
has no model. The kit's LVT PMOS starts at L = 0.35 um, so both switches use
that length.

3. Input loop phase margin at full scale
----------------------------------------

The loop bench gave 39.4 degrees at 32 uA and tt with a 5 pF input capacitor
and a 40 um follower, and 35.7 degrees at ff_hot after the follower was
widened. The gate pole (follower conductance into about 60 pF) sat too close to
the crossover at full scale, where the input device's gm is largest. The
follower was doubled to 80 um in weak inversion, the input capacitor raised to
6 pF, and a 6.5 kOhm poly resistor in series with it puts a zero near 4 MHz.
The lowest margin over the corners is now 51.5 degrees (ff_hot, 32 uA).

4. Comparator trip point outside the clamp window at ss_cold
------------------------------------------------------------

The convert bench at ss_cold gave 62 wrong codes, nearly all one LSB high. At
-40 C and 1.62 V the first inverter (0.42/2 NMOS, 0.42/1 PMOS) tripped near
0.71 V, inside the low clamp level of 0.66 V plus its overdrive, so a node held
low read as one. The LVT diode that sets the high clamp level dropped 0.73 V
when cold, which left a window of only 0.66 V to 0.89 V. The inverter is now
0.42/3 and 0.6/1 (trip point 0.77 V at ss_cold, 0.93 V at tt, 1.12 V at
ff_hot, from a DC sweep of the inverter alone in a scratch deck that is not
kept in the project), the high clamp diode is 20 um
wide and the low clamp diode 8 um wide. The same bench then gave 4 wrong codes
at ss_cold, 3 at ss_hot and none at tt and ff_hot. The remaining errors are
open.

5. Supply ripple moves the copies by 15 LSB
-------------------------------------------

The ripple bench at tt read codes from 19 to 47 at 32 LSB with 50 mV at 2 MHz
on VDD (24 LSB in the first whole sign-off run). The copies' common gate was
driven by an NMOS follower whose input node was held against VSS by its
capacitor and by the 2 pF of the pin, while the copies' sources move with VDD,
so the ripple appeared in full as source-gate voltage. The loop gain at 2 MHz
is near one and removed little of it. Three changes reference the gate to VDD.
The input capacitor now goes to VDD. The pin current enters through a
common-gate NMOS, so the pin and its capacitance sit at a fixed voltage against
VSS and no longer load the input node. The follower sits in its own p-well,
body tied to its source, so it passes the node's ripple without the body
effect loss. The ripple bench then read 32 at all sixteen phases. The loop
zero resistor went from 6.5 kOhm to 4.2 kOhm and the capacitor from 6 pF to
8 pF to keep the phase margin above 45 degrees at every corner.

6. Full-scale gain bench missed its transition
----------------------------------------------

The first gain bench swept 31.05 uA to 31.45 uA for the 62 to 63 transition,
which lies near 31.05 uA at tt because the copies give about 1% more current
than the input at low input voltage. The post script stopped with "d0 never
rises". The sweep windows are now 0.64 uA and 1.2 uA wide.

7. Convert bench run time
-------------------------

With a 5 ns print step the convert bench took 250 CPU seconds at tt, because
ngspice also caps its internal step at the print step. A 20 ns step gives the
same codes in 136 seconds.

8. Residual code errors at ss_cold and ff_hot
---------------------------------------------

After the changes of entry 5 the convert bench gave no wrong code at tt and
ss_hot, 6 at ss_cold and 5 at ff_hot. At ff_hot the errors are inputs near
full scale read one LSB off. At ss_cold comparator 2 sits at zero overdrive for
input 59 and toggles with the lower bits for the whole conversion, which points
to a gain error of about +0.8% on the copies near full scale, and a few codes
far from their input (28 read as 0, 32 read as 48) follow such toggling. The
causes were found later and are entries 9 to 12.

9. PMOS cascode line collapsed, clamps off the window
-----------------------------------------------------

An operating-point deck of the core showed VCP at 0.05 to 0.14 V at ss_cold,
because two stacked LVT diodes left no room for the unit sink of their branch,
so the input and copy cascodes ran in triode. VCP now comes from one LVT diode
from VDD, whose overdrive sets the copies' drain-source voltage, with a MOS cap
to VDD. A first try at 1/4 put VCP at 0.79 V at tt.

10. Both clamps conducting at the trip point when hot
-----------------------------------------------------

With clamp gates set by diodes referenced to VCN and VCP, the convert bench at
ss_hot read 33 codes one LSB low. A DC sweep of one comparator showed both
clamps carrying 300 to 500 nA at the trip point (0.88 V), so the node needed
more than 0.5 LSB to cross it. At 125 C a clamp needs about 0.3 V to go from
16 uA to 20 nA, and the window between the cascode edges is only about 0.5 V at
1.62 V. The clamp gates now come from replicas of the clamps whose sources sit
at a replica of the first inverter's trip point, each carrying 62 nA. The two
clamps then leak equal and opposite currents at the trip point at every corner
(offset 6 to 34 nA in the window bench), and wide clamps (12/1 and 24/1) reach
16 uA within about 0.3 V.

11. Steering switches both off while a node hovers
--------------------------------------------------

The convert bench at ss_cold read input 31 (after 33) as 39, with 102 decision
edges in the last 0.3 us and VCN moving 14 mV and VBN 3.6 mV at the latch
edges. DB was the first inverter's output, which lingers near mid-rail while the
node hovers at the trip point, so both switches of a steered pair were half off,
the group cascode and its units fell out of saturation, and their charge moved
VCN and VBN. This is the loop of review finding F1. A third inverter now drives
DB from D, so a pair is never off for more than an edge, and VCN has 1.6 pF.
The same bench then gave no late edge and VBN and VCN spreads of 0.02 to
0.03 mV and 0.06 to 0.15 mV at all four corners.

12. Group cascode starved by its switch at 1.62 V and 125 C
-----------------------------------------------------------

An operating point at ss_hot with node 0 at mid-window and every weight steered
in showed the 64-unit group cascode with 43 mV across it: the 1/0.5 nfet_01v8
switch, acting as a follower from VDD, held the cascode drain at 0.55 V. The
switches are now nfet_01v8_lvt, 1, 2 or 4 um wide by group size, which leaves
the group cascode 0.16 V at the low clamp level at ss_hot (window bench).

13. Supply power over the limit after the injection units moved to VDD
----------------------------------------------------------------------

Steering the unused injection units into VDD (review finding F7) adds 15.75 uA,
and the power bench read 612.9 uW at tt against 600 uW. The follower sink went
from 100 uA to 80 uA, which gave 581.8 uW. The loop bench still gives at least
54.7 degrees (ff_hot, 32 uA).

14. Supply ripple reading one LSB high
--------------------------------------

The ripple bench at tt read 33 at two of sixteen phases. A transient of the
mirror and array with the nodes held showed node 0's net current swinging by
0.29 LSB, from the copies' gate moving 1.5 mV against VDD, the PMOS mirror gate
PB rippling 2.4 mV, which moved every bias current, and VCG rippling 1.6 mV,
which drives current through the 2 pF on the pin. PB now has 0.8 pF to VDD and
VCG 3.2 pF to VSS, and the clamp lines have MIM caps to the trip replica. With
the final sizes of entries 15 to 17 the ripple bench reads 32 at all sixteen
phases.

15. Copy gain spread over its budget
------------------------------------

The 40-sample mismatch bench gave a sigma of 0.104 % for copy 3 and 0.100 % for
copy 2 against the mean copy, with 13.7/11 copies. The copies and the input
device are now 15/12 (1800 um2 in ten fingers), which keeps the overdrive and
scales the spread by about 0.91.

16. High clamp above the copy cascode edge at 1.62 V and 125 C
--------------------------------------------------------------

The window bench puts the high clamp's 16 uA level above the point where copy 5's
current at full-scale input starts to move. Three attempts were recorded, with
their high margins at tt, ss_cold, ss_hot and ff_hot:

- VCP diode 1/2.5 with 40/0.5 cascodes: -50, -34, -99 and -74 mV, because the
  copies themselves then leave saturation.
- VCP diode 1/3 with 80/0.5 cascodes: 43, 40, -77 and -1 mV.
- The same with the first inverter's NMOS at L = 1.5 um, which lowers the trip
  point by about 40 mV: 74, 50, -45 and 49 mV.

At 1.62 V and 125 C the copies and their cascodes together leave about 0.5 V
under VDD, and the clamps need about 0.6 V around the trip point, so the row
stays open at ss_hot with its best figure. The copy is still saturated there,
and the convert bench shows no late edge and VCP moving 0.16 mV at ss_hot.

17. Register synchroniser flipped in a quiet period
---------------------------------------------------

The convert bench at tt, and once at ff_hot, read two successive codes as 0.
Saving the register nodes showed both synchroniser flops falling from VDD to 0
within one 20 ns time step, 0.6 us after a clock edge, with RST_N, VDD and the
clock steady, while the code flops' outputs rang in sign from one step to the
next. The same deck with Gear integration read every code but took twice as
long. Damping the trapezoidal method (``xmu=0.45``) alone did not cure the tt
case. Holding the time step to 10 ns cured it at tt, but the convert bench at
ff 1.98 V and -40 C (``signoff sim crossings/crossings.toml convert --corner
ff_cold_high --schematic``) still read input 35 as 0: the synchroniser flop
fell from 1.98 V to 0.2 V in one 0.16 ns step with its clock high. Its
internal nodes carry of the order of 2 fC (about a femtofarad at 1.98 V),
below ngspice's default charge tolerance of 10 fC, so the step control is
likely to have passed over them. The same run with ``chgtol=1e-16`` read
every code and took 18 % longer, so every transient bench of the converter now
sets it. The code flops' outputs still show one-point spikes while D changes,
also with Gear integration, and the register alone driven by the recorded D
and clock waveforms shows none. Their cause is not found, so they are listed
as open. They fall 0.2 to 0.7 us after a clock edge, away from the point where
codes are read.

18. Gate settling monitor caught the clock edge
-----------------------------------------------

The convert bench at ff_hot gave 0.59 mV of VG movement in the last 0.2 us
before a latch, where VG had settled to 10 uV by 0.5 us into the conversion.
The clock edge, which starts 0.5 ns before the latch time, kicks the supply and
VG after the decisions are held. The window now ends 2 ns before the latch
time, which gives 0.03 mV at ff_hot.

19. Sign-off runs timed out on the extracted array
--------------------------------------------------

The sign-off run of ``signoff/yelquant.toml`` on the drawn array stopped
convert at ss_cold, all four convert_fast runs, startup and near at tt, three
window runs and gain at ss_cold at the 30-minute limit of a run. The extracted
array has every unit as its own pair of devices, so one transient run takes 20
to 35 minutes against about 2.5 minutes with the groups merged. The long
benches now get 60 minutes each, the window bench steps at 2 and 4 mV and the
gain bench at 10 and 20 nA, with the crossings read between points. The
window bench at ss_hot (``signoff sim signoff/yelquant.toml window --corner
ss_hot``) still took 24 minutes. A clean-clone CI run with these settings had
the four convert runs take 30 to 38 minutes and the 1 MS/s runs still going
after 20 minutes, which put its projected end past the two hours that CI
allows. The 1 MS/s bench, whose row gates nothing, now runs outside CI by
``make stretch``. CI stays over its 30-minute target, which is listed as open.

20. Gate settling refused as a unit slip
----------------------------------------

``signoff sim signoff/yelquant.toml convert --corner tt`` reported
convert_gate_settling as not measured, because 0.012 mV against a 0.5 mV row
looked like a missing unit prefix. VG does settle to tens of microvolts at tt,
so the convert bench lists gate_settling_mv and vbn_excursion_mv as printed.

21. Bit 5 weight at node 0 over its matching budget
---------------------------------------------------

``signoff sim signoff/yelquant.toml mc_array --corner tt`` gave a sigma of
0.70 % for the unit error of the bit 5 weight at node 0 over 40 samples,
against 0.6 %. The four other bit 5 weights, drawn the same, give 0.51 to
0.55 %, so all five estimate one spread of about 0.58 %, at the budget. The
spread falls with the square root of the unit's area, so a larger unit is the
fix.

Attempt 1 made each unit half W = 1.2 um and L = 18 um, the same W/L at 1.44
times the area (43 um2 a unit), with the bias generator's replicas left at
1/15. The array grew from 350.9 x 314.7 um to 383.1 x 356.7 um, and its
configuration (``signoff run signoff/threshold_array.toml``) passed DRC, LVS,
its span row and its fault. With ``signoff sim signoff/yelquant.toml BENCH
--corner CORNER`` on the resized array, extracted, with the other leaves as
schematics, mc_array gave 0.38 to 0.59 % for the
five bit 5 weights (0.44 % at node 0, 0.59 % at node 3), power 578.4 uW,
gain -0.105 % at tt, loop 55.4 degrees at ff_hot, ripple 0 LSB, startup 0 at
ss_cold, near 0 far codes and 0 late edges at tt, and convert 0 wrong codes
at ss_cold and ff_hot. Convert at tt read inputs 12 and 51 as 0: saving the
register's nodes showed the reset synchroniser's first flop fall to 0 in one
5.6 ns step 0.39 us after a clock edge, with its clock, reset and D steady,
after its internal nodes at 0 V had alternated in sign from step to step, the
ringing of the trapezoidal rule (entry 17). The decisions were right. The same
run without KLU read every code but took 52 minutes against 32; with
``xmu=0.2`` it read every code but took 42 minutes and showed 6 late edges and
1.95 mV of gate movement at input 31, which the default damping does not show;
with Gear it did not finish within 60 minutes. None of these fits the time of
a CI run, so the resized unit is not kept, and the row stays listed until the
register's simulation is made robust (register_output_spikes).

Attempt 2 re-landed units of two 1.2/18 halves once the transient benches
co-simulated the register (record 29). The size now comes from one ``half``
row of ``xschem/threshold_array.devices``, which both the schematic script and
the layout script read, and the layout's unit cell is drawn from it (2.2 x
37.15 um against 2.0 x 31.15 um). With the half row set back to 1/15 the new
script gave the committed layout exactly (no layer differed in an XOR in
KLayout). The array's configuration passed DRC, LVS and its planted fault,
at 383.1 x 356.7 um. ``signoff sim signoff/yelquant.toml mc_array --corner tt
--samples 40`` gave 0.44 % at node 0 and 0.38 to 0.59 % for the five bit 5
weights, so the row is met. With the array's units alone resized, the bias
lines drifted (record 30).

22. Window bench out of time on the extracted array
---------------------------------------------------

The clean-clone CI run of d3b08da stopped the window bench at tt, ss_cold and
ff_hot after its 60 minutes, while ss_hot finished in 25 minutes. Each point of
its three DC sweeps solves the whole converter with the extracted array, and
at those three corners ngspice fell back on gmin stepping for most points: at
tt the copy sweep, at ss_cold the comparator sweep, at ff_hot the copy sweep
had not finished. The sweeps now end where their figures are read (the node
0.2 V under VDD, the copy 0.3 V over the high clamp level), which gives the
same figures at ss_hot in 20 minutes (``signoff sim signoff/yelquant.toml
window --corner ss_hot``, extracted array: 48.6 and -45.7 mV). At tt, ss_cold and ff_hot that
change, and the same with ``itl2=500``, were still in the comparator sweep
after 33 minutes, and those runs were stopped. The bench was then given 40
minutes, and the two window rows were listed as not measured at those
corners. Record 23 mends this by reading ramps instead of sweeps, in place of
splitting the bench.

23. DC sweeps slow on the extracted array
-----------------------------------------

The gain bench's two DC sweeps took 10 to 15 minutes a corner on the extracted
array, and the window bench's three did not finish within 40 (record 22). In
the simulator's HSPICE-compatible mode each point of a DC sweep searched for
its operating point afresh and fell back on gmin stepping. Both benches now
read their figures from slow ramps in transient runs, where each point starts
from the last. The gain bench ramps the input at 0.5 nA/us; at tt it read
-0.149 % in 1 minute 48 s (``signoff sim signoff/yelquant.toml gain --corner
tt``, extracted array), against -0.125 % from the DC sweeps in the clean-clone
CI run of d3b08da, a difference inside the 20 nA step of the sweep at full
scale. The window bench ramps the
comparator's node, node 0 and copy 5 one after the other in one run; node 0's
ramp is slow (1.1 V in 6.6 ms) because its charging current moves the edge
(2.2 mV at 1.1 ms, 0.5 mV at 4.4 ms, at ss_hot). At ss_hot it read 48.95 and
-45.74 mV against 48.6 and -45.7 mV from the sweeps of record 22. Each bench
now takes 1 to 2 minutes a corner (``signoff sim signoff/yelquant.toml gain``
and ``window`` at the four corners, extracted array; 107 to 141 s each with every
core busy in the clean-clone CI run of 6708b24), and both get 20 minutes. The window DC sweeps were
never finished at tt, ss_cold and ff_hot on the extracted array, so the ramps
are compared with them at ss_hot only.

24. Forced-node operating points slow on the extracted array
------------------------------------------------------------

The model's block bench first took every parameter from operating points with
the comparison nodes held by sources, the comparators' trip voltages found by
a bisection of 13 operating points. On the extracted array each operating
point fell back on gmin stepping and took about 4 s, and a first deck of about 40
of them ran for 152 s at tt without mismatch. The bench now holds the nodes in
one transient run and steps the core through its states, 12 us each and 30
us for the trim codes, with a ramp of the nodes before them to find the trip
voltages. Under the trapezoidal rule the current of each holding source rang
from point to point by up to 1.3 uA, so the deck integrates with Gear. Trim
codes that switch all six DACs at once kick VBN, and node 5 still moved by 31
nA in the last 2 us of a 12 us state; in Gray order with 30 us states every
node settles within 0.3 nA. The deck takes 68 s at tt alone (ngspice with
the sign-off header, extracted array, no mismatch).

25. Register cells simulated without their capacitance
------------------------------------------------------

The kit's cell netlists give no junction areas and no wire capacitance, so the
flops' inner nodes carried only overlap capacitance, and the register rang
and flipped in the transient benches (records 17 and 21). The register's
SPICE netlist is now written by Yosys (``write_spice``), and the sign-off
configuration has the kit's own layout of each cell extracted, with
capacitance only, so every inner node carries its junction and wire
capacitance. The transient benches went back to the default charge
tolerance.

On the extracted array, a 20 us excerpt of the convert deck at tt took 134 s
of analysis for 3070 time points (344 rejected) with the extracted cells,
against 200 s for 5120 (1041 rejected) with the kit's netlists and
``chgtol=1e-16``. The whole convert bench at tt (``signoff sim
signoff/yelquant.toml convert --corner tt``) read every code with no late
edge, gate settling 0.012 mV and VBN spread 0.183 mV, in 19029 time points
against 30747 in the clean-clone CI run of 6708b24. The same bench with
50 ns steps took 10092 points but read nine codes wrong (inputs 18, 19, 36,
37, 42, 43 and 48 as 0, 47 as 9 and 24 as 8), so the 10 ns limit stays.

With the extracted cells and the default charge tolerance, ``signoff sim
signoff/yelquant.toml convert near startup --corner ss_cold,ss_hot,ff_hot,tt``
on 1b3f58a (extracted array) read every code at the four corners, with no far
code and no late edge, gate settling 0.012 to 0.227 mV and VBN spread 0.183
to 0.208 mV in convert. Power read 585.9 uW and ripple 0 LSB at tt on
becf1b1. Each convert run took 21 to 25 minutes with eight runs sharing the
machine, against 41 to 53 in the clean-clone CI run of 6708b24.

A code flop's output still rose 0.34 us after a clock edge at 36.14 us and
0.28 us after one at 40.08 us in the tt run, with its clock and D steady, and
held until the next edge, which latched the right code. So the upsets are
rarer but not gone, and register_output_spikes stays listed.

26. Calibrated power-up bench slow on the whole logic
-----------------------------------------------------

The first calibrated power-up deck ramped the supply from 0 V with the whole
logic as kit cells (232 cells, more transistors than the rest of the
converter). A 3 us excerpt at tt took 583 s of analysis for 1069 time points,
21 Newton iterations a point, while the logic sat at a fraction of its
supply. Its trim read-out also used vector indexing that the simulator
refused, and a first run beside eight other simulations was stopped by the
kernel for want of memory (3.7 GB for this deck, 2.2 GB for each convert
run). The deck now starts with the supply and the reference up, since the
startup bench covers the ramp, and reads each trim bit with a measure. The
same 3 us excerpt took 22 s for 330 points. The runs of the first deck at tt
and ss_cold were stopped, and the new deck ran at tt only, beside the
clean-clone CI run, which needs the memory of eight such runs. That run took
105 minutes and read every code after calibration, but its measure of the
CAL_DONE time used a derived vector, which the simulator refused, so the run
was voided and its codes were read from its data by hand. The measure now
reads CAL_DONE itself.

27. Model parameter file refused by Icarus
------------------------------------------

A first draft of the model read names such as ``trip_3_12`` with
``$sscanf("%d_%d")``, which Icarus 13 reads as one number, so every parameter
file failed with "bad name trip_0_0" in the logic bench. The model now splits
each name itself. Icarus also takes a string parameter only as a literal, so
the benches hand the parameter file over by a macro and by the run folder's
default name.

28. Continuous integration over its time
----------------------------------------

The clean-clone CI run of 97cae3b took 5120 s on 8 cores: 3048 s for the rows
and 2025 s for the planted faults. With every core busy each convert run took
22 to 27 minutes, each near run 16 to 18, startup 6 to 11 at three corners and
34 at tt, the agreement bench 11 minutes and each model sample about 2, and the
model's planted fault reran its 40 samples in about 35 minutes.

The register's kit cells held every transient bench to 10 ns steps (record
25), and the model's block decks simulated the whole core with the extracted
array in states of 12 to 30 us for every sample. Reading the netlist is not
the cost: a 0.2 us excerpt of the convert deck with the sign-off command's own
ngspice settings spent 10 s in subcircuit and parameter expansion and 4 s in
parsing.

Attempt 1 co-simulated the register in the convert, near, startup and ripple
benches (record 29), took the model's parameters from one lean deck a sample
(record 31) and left the trim DAC and comparator mismatch benches, which
gated no row, out of CI. In the clean-clone CI run of 77036a4 the rows took
3104 s. Each convert run took 25 to 31 minutes and each near run about 18
with every core busy, startup 3 to 18, and each model sample about 2. The
near runs start only after the model's 40 samples, so they ran last, with
most cores idle. The fault runs get two workers, and the model's planted
fault reran its 40 samples two at a time, 16 of them in 690 s, before it was
stopped by a kill command aimed at another run, so that run gives no total
for its faults, and its verdict is void.

Attempt 2 aims the model's planted fault at a nominal row of the project's
own (dnl_calibrated_typical, the same limit on the model with no mismatch
drawn at tt), which one model run judges, so the fault no longer reruns 40
samples. The nominal model reads 0.006 LSB, and 1.03 LSB with the fault.
In the clean-clone CI run of 05d405d the whole of CI took 3391 s (57
minutes): 3190 s for the rows and 111 s for the three planted faults, the
model's among them in 110 s. The rows stay the long pole. The near runs,
which start after the model's samples, ended 53 minutes in, and each model
sample still took 101 to 148 s with the cores busy. A model deck of about
30 s a sample (the trip voltages read in the states run, smooth control
edges) was the plan for the next attempt.

Attempt 3 looked first at what a step of the transient benches costs.
Of the 2353 devices that Magic extracts from the drawn array, 676 are dummies
with drain, gate, source and body all on VSS. They carry no current and no
charge, but ngspice evaluates every one of them at every iteration. A 12 us
excerpt of the convert deck at tt (the deck and extracted netlists of the
clean-clone CI run of 05d405d, run by ngspice alone on one core), with and
without them, took
58.5 s and 39.7 s of analysis, with the same 876 time points and 4933
iterations in both runs. The array's layout now labels every inner net on its
track, ``layout/extract.tcl`` extracts the flat array with Magic with its
capacitance and no wire resistance, and ``layout/active.py`` writes it without
those 676 devices and 172 zero capacitors. The sign-off configuration
simulates that netlist (its ``extracted`` key), after the sign-off command has
matched it against the schematic; its capacitance is Magic's, 11866 fF.
With ``signoff sim`` at tt, the window figures were the same to the printed
digit (233.273 and 74.15 mV). ngspice draws each device's mismatch in netlist
order, so the array's draws are new: the unit spreads of bit 5 went from
0.38 to 0.59 % to 0.43 to 0.57 %, and the copy gain spreads stayed the same
to the printed digit, as the mirror comes before the array. The near rows
now stand before the window rows, so that the near runs start before the
window runs.

Two more cuts were tried and left out. State edges of 0.5 us in place of
20 ns in the model's states run took 3273 iterations against 3179, so the
edges are not what costs. Two later trials on the nominal deck (``signoff
sim signoff/yelquant.toml model --corner tt --samples 0``) ruled out two more
causes: with the nodes held 30 mV above each trip point, where no comparator
sits at its balance, the states run took 3357 iterations against 3184, and
under the trapezoidal rule it took 2470 but the held currents rang, so node 5
still moved by 151 nA at the end of the input state and the deck failed its
drift check. Where the deck's iterations go is not known yet. The startup run at tt spends
1132 of its 3967 time points in the first 0.25 us, while the supply is under
45 mV and the input source already draws current out of IIN (clean-clone CI
run of 05d405d); the bench is left as it is, since that early load is part of
what it tests. Eight runs at once also slow each other: the nominal model
deck took 45 s of analysis with one other run on the machine and 75 s with
eight.

In the clean-clone CI run of cae5d0b the whole of CI took 2397 s (40
minutes), within the 45 that it must never pass but over the 30 that it aims
at: 2226 s for the rows and 81 s for the three planted faults. The near runs started 1334 to 1354 s into the rows and ended 2053
to 2208 s in, last of all. Every
row met before was met again, and the open rows are the same:
window_high_margin at ss_hot and trim0_step to trim5_step. The model's rows
moved with the new draws (dnl_calibrated 0.269 LSB, and the stretch row
dnl_uncalibrated 0.326 LSB; record 33).

The next tables were printed by ``doc/ci_times.py`` at the end of the run of
cae5d0b. Wall time runs from the first file that a run folder holds to the
last, and the analysis time is ngspice's own CPU figure, which the transient
benches print. Eight runs share the eight cores for most of the rows.

.. list-table:: Bench runs
   :header-rows: 1
   :widths: 25 10 20 20 25

   * - Bench
     - Runs
     - Wall s a run
     - Wall s in all
     - Analysis CPU s a run
   * - agreement
     - 1
     - 492
     - 492
     - not logged
   * - convert
     - 4
     - 991 to 1402
     - 4624
     - 978 to 1390
   * - flow
     - 1
     - 281
     - 281
     - not logged
   * - gain
     - 4
     - 109 to 131
     - 489
     - not logged
   * - logic
     - 1
     - 4
     - 4
     - not logged
   * - loop
     - 8
     - 40 to 52
     - 387
     - not logged
   * - mc_array
     - 40
     - 11 to 21
     - 616
     - not logged
   * - mc_mirror
     - 40
     - 8 to 20
     - 494
     - not logged
   * - model
     - 41
     - 70 to 109
     - 3646
     - not logged
   * - near
     - 4
     - 703 to 866
     - 3120
     - 690 to 857
   * - power
     - 1
     - 127
     - 127
     - not logged
   * - ripple
     - 1
     - 83
     - 83
     - 71
   * - startup
     - 4
     - 140 to 791
     - 1474
     - 126 to 780
   * - window
     - 4
     - 102 to 134
     - 465
     - not logged

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 60 40

   * - Fault
     - Wall s
   * - inverted_search
     - 7
   * - short_bit5_weight
     - 79
   * - swapped_steering
     - 80

The near testbenches that find the real transitions (design review, G3)
took CI over the 45 minutes again: the clean-clone run V took 3525 s, 3362 s
of it for the rows, and the four near testbenches took 10493 s of the rows'
work, 698 to 1005 s a run for bit 5, against 3120 s for the old near
testbench in run R. Nearly all of a near run is its stepped run, at about
7 s of analysis per simulated microsecond. Nothing has been cut for it yet.

29. Co-simulated register read undefined codes
----------------------------------------------

The first convert run with the register in Icarus through ``d_cosim``
(``signoff sim`` of the convert deck at tt, extracted array) read CODE5 at
half the supply at every latch edge, and D5 stood at 3.28 V. The
digital nodes inside the subcircuit were named ``d5`` and ``code5``, and
ngspice folds case, so each was the same node as the analog pin ``D5`` or
``CODE5``: the output bridge drove the decisions. A register alone in a small
deck, built the same way, turned every logic 1 into the undefined level. The
digital nodes now have names of their own (``bit5``, ``word5``), and the small
deck latched every code.

The next runs took as long as the transistor register. ngspice lowers the
truncation tolerance from 7 to 1 for the whole circuit once any XSPICE device
is present, so the analog core took far more time points. The decks now set
``xtrtol=7``, which keeps the default that every bench was signed off with.
With that, ``signoff sim`` of the convert deck at tt (extracted array) read
every code with no late edge, 0.011 mV of gate settling and 0.18 mV of VBN spread, both with
50 ns and 100 ns as the largest step, the same figures as the transistor
register. A 12 us excerpt of the same deck, run by ngspice alone, took 915
time points against about 1840 with the 10 ns limit (record 25's excerpt), but the whole run still took 24.5 minutes with eleven
simulations sharing the eight cores, since the core's own steps and
decisions set most of the time points. Near and convert at tt took 17 and 23
minutes beside three other runs, as before, startup 15 minutes against 34,
and ripple 99 s against 4.6 minutes alone (``signoff sim`` at tt, extracted
array, after attempt 2 of record 21).

The calibrated power-up was moved to the whole logic in Icarus the same way,
with the input loads of the kit's typical Liberty and 6.8 kOhm in series
with each trim, injection and isolation line for the flops' drive. With the
tolerance cut to 1 it took 76 minutes for 45303 time points at tt, and with
``xtrtol=7`` 30 minutes for 19599 points and 2.1 GB, against 105 minutes and
3.7 GB for the logic as kit cells (``signoff sim crossings/calibrate.toml
calibrate --corner tt``). Both read the same CAL_DONE time, trims and codes.

30. Bias lines drifted with the array's units alone resized
------------------------------------------------------------

With the array's unit halves at 1.2/18 and the bias generator's and trim DAC's
unit replicas left at 1/15, power read 578.5 against 585.9 uW at tt, and
window_high_margin read 55.2 against 74.4 mV at tt and -51.0 against -45.7 mV
at ss_hot (``signoff sim signoff/yelquant.toml window --corner CORNER``,
extracted array). The replicas set the currents that follow VBN, and they no
longer matched the units. They are now 1.2/18 as well, which gave 585.8 uW,
74.15 mV at tt and -45.8 mV at ss_hot, with the copy gain spreads at 0.091 to
0.098 % and fullscale_gain at -0.127 % at tt and -0.089 % at ss_hot.

31. Model parameter decks slow under the simulator's HSPICE mode
----------------------------------------------------------------

Each sample of the model bench took about 207 s of CPU at tt (``signoff sim
signoff/yelquant.toml model --corner tt``, extracted array, two samples side
by side): 141 s for the block deck and 56 s for the delay deck. On the whole
core with its nodes held, a DC sweep took 45.7 s for six points, since every
point fell back on gmin stepping, and each operating point after a logic
change took about 5 s (325 iterations). In the transient states each edge of a
control restarted the time step at about 2 ns, so a state needed 20 to 30
points of about five Newton iterations each. The sign-off command's start-up
file selects the HSPICE-compatible mode, in which every operating point runs
the full search. Without that mode the same sweep converged from point to
point, but reading the netlist took 155 s in place of 13 s.

The block and delay decks are now one transient deck a sample, so every
parameter sees one mismatch draw. Each state is sized to its measured
settling (18 states and 173 us against 30 states and 648 us), the trims at
all 16 codes are rebuilt from mid-code and codes 0, 1, 3 and 7 (one bit
turned on at a time), and the decision delays come from the same run after
the hold switches open. Rebuilt codes stayed within 1 nA of the full set on
one draw at tt. The deck took 104 s at tt, and 40 samples cost about 95 CPU s
each, which is short of the few tens of seconds aimed at. The 40 samples gave
a calibrated DNL of 0.265 LSB and INL of 0.268 LSB, the agreement bench 0.024
LSB rms, and the planted fault a nominal DNL of 1.03 LSB (all on the array of
1/15 halves, before attempt 2 of record 21).

The mismatch benches of the trim DACs and the comparators ran in no row and
are no longer run in CI, since the model bench now prints each node's trim
steps and its threshold error at mid-code for every sample. Rows of the
project's own hold each threshold error inside the trim's reach and each trim
step under 1/16 LSB. The largest step, from code 7 to code 8, reads 0.078 to
0.086 LSB at tt against a mean step of about 0.061 LSB, so the step rows are
listed as missed, with no attempt made yet. A 1 mV error in the held trip
voltage moves a threshold by about 4 nA (0.008 LSB), which accounts for the 3
to 10 nA by which mid-code thresholds moved from the old deck.

32. Full-scale gain read on a flicker of D0
-------------------------------------------

The clean-clone CI run of 77036a4 gave fullscale_gain of -1.68 % at ff_hot
against -0.096 % in the run of 97cae3b, within its 4 % limit (gain bench,
extracted array, in both runs). Its data showed
T63 read at 30.70 uA, where the code steps from 61 to 62: while D1 rose, D0
fell and rose again four times within 3 nA, and the measure took the first
rise of D0 with D5 to D1 high as T63. The code reached 63 only at 31.20 uA.
The measure now takes the last such rise, after which the code stays at 63,
and a test case with one flick of D0 checks it. Read again from the same
run's data, the row gives -0.117, -0.126, -0.089 and -0.070 % at tt,
ss_cold, ss_hot and ff_hot, the same figures as the clean-clone CI run of
05d405d, which has the mended measure. The flicker itself is the unbounded decision of
finding G2 in the design review.

33. DNL before calibration over its stretch limit
-------------------------------------------------

The clean-clone CI run of 05d405d gave dnl_uncalibrated, a stretch row, of
0.615 LSB at sample 20 against 0.5 (model bench, 40 samples at tt, extracted
array), where the run of 97cae3b gave 0.471 LSB, also at sample 20. The same
sample gives the worst calibrated DNL, 0.359 LSB, and its DNL alternates in
sign from code to code and grows with the code, which points at node 0
against the higher weights. Two things changed between the runs: the unit
halves of 1.2/18 (record 21), which also change every mismatch draw, and the
one-deck model parameters (record 31). Which of them moved the sample is not
looked into yet, so no fix is made, and the row stands on the pending list.


The clean-clone CI run of cae5d0b simulates the array without its dummies
(record 28), which draws every device's mismatch anew, with the same deck.
It gave 0.326 LSB at sample 6, within the 0.5 of the stretch row, and a worst
calibrated DNL of 0.269 LSB at sample 20. Over two draws of 40 samples the
worst uncalibrated DNL was thus 0.615 and 0.326 LSB, which points at the
spread of the draw more than at the deck, but the sample of the run of
05d405d was still not traced. The row is met and off the pending list.

34. Trim steps over 1/16 LSB from the body effect of long stacks
-----------------------------------------------------------------

The model bench read the largest step of every trim DAC, from code 7 to code
8, at 0.074 to 0.089 LSB over 40 samples at tt, against the 1/16 LSB of the
step rows (model bench on the extracted array, clean-clone CI run of
cae5d0b). The nominal model of the same run gave each bit's
current against its ideal share of bit 3's unit: 0.934, 0.942, 0.959 and
0.991 for bits 0 to 3 at node 0, the same at every node. Bits 0, 1 and 2 are
stacks of 16, 8 and 4 unit halves under one gate, and the upper halves of a
long stack sit on a raised source, so their threshold rises with the body
effect and the stack carries less than its share. The lower bits together
fell about 10 nA short, and that shortfall lands on the step where bit 3 takes
over from bits 0 to 2.

Attempt 1 widens the halves of the longer stacks: 1.235/18 in bit 2 and
1.255/18 in bits 1 and 0, the widest that stays in the unit's model bin
(1.26 um begins the next one). The nominal model then gave bit ratios of
0.977 to 0.986, 0.993 to 1.002, 0.992 to 0.995 and 0.991 to 0.993, and steps
of 0.061 to 0.064 LSB at every node (``signoff sim signoff/yelquant.toml model
--corner tt --samples 0``). Over the 40 samples the largest step is now 0.062
to 0.071 LSB, and trims 0 to 5 still miss their rows in 30 to 40 of the
samples (``signoff sim signoff/yelquant.toml model --corner tt``, and the
same figures in the clean-clone CI run of 8e40f20). The other model rows
held: calibrated DNL 0.269 LSB and INL 0.259 LSB, the thresholds at mid-code
unchanged, as code 8 turns on bit 3 alone.

The rows stay listed. Their limit equals the nominal step that the
specification sets (1/16 LSB from -8 to +7), so any mismatch between the bits
puts some step of the 15 above it. A design that meets the rows must make
every nominal step smaller than 1/16 LSB by the spread of the bits, which the
specification's step does not allow, or cut that spread by a larger area for
the lower bits. Neither is tried yet.

35. First cuts of the quiet lines and the regenerating comparator
-----------------------------------------------------------------

Both first cuts failed their reviews (design review, sections 6 and 7), and
neither went into the converter. The figures below are block testbenches on
schematic netlists (``signoff sim signoff/yelquant.toml lines`` and
``hysteresis`` at each corner) and the reviewers' own short runs.

The followers on VBL and VBH shortened the tail of a line kick but not its
peak, which the 4.8 pF on each line still sets, so a flip of the lower nodes
moved a held node's clamp current by 16 to 27 nA at the peak. The VBH
follower's tail, a 2/4 copy of PB, also fell out of saturation at tt, ss_hot
and ff_hot, which left VBH 0.98 mV off its level 1.8 us after a kick at
ss_hot. A second cut feeds that tail from a master of its own at a lower
overdrive, which left VBH within 0.54 mV there, and adds a loop testbench
(phase margin 84 to 91 degrees); the peak of the kick is not mended yet.

The regenerating comparator switched its feedback branches onto the node by
D alone. On the clamp lines without followers its delayed feedback made D5
toggle 74 times at tt where the plain comparator made 2 edges. Its two
switches also left a dead zone in which neither conducts, so at ff_hot every
one of 40 samples had an input range where D rested at 20 to 38 % of VDD,
and each switching branch kicked VBL by up to 7.3 mV. A second cut keeps
both currents flowing and steers them by D and its local complement, on the
followers' lines: h of 9.8 to 16.2 nA over the corners above a band of 0.7
to 1.9 nA, 9.5 to 22.6 nA over 40 samples at tt and ff_hot, and 0.46 mV of
kick on VBL. Its trip centre moved up by 3 to 9 nA. Its review is section 8 of the
design review, and record 36 follows from it.

36. Second cuts: chatter, a resting decision and supply ripple
--------------------------------------------------------------

The review of the second cuts (design review, section 8) found three ways in
which a decision is still not bounded. The lower nodes' swing after a bit 5
decision kicks the clamp lines against it by more than h, so in a deck of
six comparators with ideal steering D5 chattered for up to 2 us with its
input 0.24 nA past the trip. The sink is released only when DH falls, at 50
to 61 % of VDD, so for a fraction of a nanoampere under the rising trip D
can rest between the rails. Supply ripple moves the comparator's trip by
more than h/2.

In the converter the flip testbench (``signoff sim signoff/yelquant.toml flip
--corner tt``, extracted array) reads one clean edge of D5 on a 20 nA/us ramp
and every shared line within h/2 at node 5 1.8 us after the flip, but 0.2 us
after it VCN alone moves node 5 by 86 nA against the decision. Under 50 mV at
2 MHz on VDD, D5 rose 94.5 nA below its transition. That response is the
copies' and the array's, not the comparator's, and no hysteresis under 1/16
LSB can hold it, so the plan's correction in the register is needed. It
changes the architecture and waits for its own review.

A Schmitt second inverter was tried on the reviewer's deck at tt (schematic
netlists, a short run kept out of the project). With its feedback devices at
0.5 um it held every decision to one edge but raised h from 13 to 52 nA; at
2, 4 and 8 um the figures were 31, 25 and 20 nA, and at 8 um D5 chattered
again (7 edges at 0.2 nA past the trip). No size both stops the chatter and
leaves room for mismatch under 31.25 nA, so it is not taken.

The model's deck held each node at its trip voltage, where the regenerating
comparator's D sits part way and its steered feedback follows microvolts, so
bit 5 appeared to move node 5 by 3.1 nA and the model bench stopped at tt
(``signoff sim signoff/yelquant.toml model --corner tt --samples 0``). The
deck now holds every decision low through a switch while the nodes are held,
so each level is the rising trip, and the model takes its trip as the middle
of the comparator's hysteresis, which the deck reads from the feedback
currents on its ramp. At ff_hot the deck still stops on its drift check, with node 5
moving 5.65 nA at the end of one trim state (``--corner ff_hot``); the model
rows are judged at tt only.

37. Matching rows over their limits on a new set of draws
---------------------------------------------------------

The input cascode's own line added four devices to the bias generator, which
comes first in the mismatch testbenches, so every later device took another
mismatch draw and the 40 samples at tt became a new set. On it the copy 0
gain spread read 0.122 % against 0.1 % (``signoff sim signoff/yelquant.toml
mc_mirror --corner tt``, schematic netlists) and the bit 5 unit spread at
node 1 read 0.648 % against 0.6 % (``mc_array``, extracted array), where run
S had read at most 0.098 % and 0.57 %, and run V read the same as these runs.
The same mirror testbench with another seed (``--seed 2``) read 0.079 % for
copy 0 and at most 0.098 % for any copy, so the rows sit within the spread
of a sigma taken from 40 samples, about 11 %, of their limits. No device was
changed for them. Holding them on every draw needs more area in the copies
and the bit 5 units.

38. Near searches that found no transition
------------------------------------------

The first near testbenches started their search runs at the ramp's first
level, 0.45 LSB under the transition, and at ss_cold ngspice found no
operating point there by any method (``signoff sim signoff/yelquant.toml
near5 --corner ss_cold``, extracted array). The runs then started from no
input and rose to that level in 0.2 us, and at tt and ss_hot the rise
overshot the bit 5 trip, so D5 stayed high for 1.8 us and the search failed
on a decision high before its slow ramp. The rise now takes 1 us, and the
decision is judged only from 3 us, after the core has settled. At ss_hot
the search had also stopped on ngspice's warning that dynamic gmin stepping
failed, though true gmin stepping went on to find the point; a failed
stepping method is no longer taken as an error, while any error line that
ngspice prints when every method fails still is.

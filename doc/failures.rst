.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry names the run that showed the failure. All are schematic runs of
``signoff sim signoff/yelquant.toml BENCH --corner CORNER`` unless noted.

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
cause is not found yet and the row stays open.

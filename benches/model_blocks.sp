* Yelquant model parameter bench
* ---------------------------------------------------------------------------
* model_blocks.sp  Model parameters of one sample, nodes held then released
* ---------------------------------------------------------------------------
* The core is wired as in yelquant_core, except that every comparison node is
* held by a source through a switch and the steering is driven from sources.
* A first run ramps the held nodes to find each comparator's trip voltage. A
* second holds each node there and steps the core through its states
* (benches/model_states.inc), so the current that a node pushes into its
* source is the current that it would integrate at the trip point. The
* switches then open and a current step on each node gives the comparators'
* decision delays. The ramp also gives each comparator's hysteresis, the
* sum of its two feedback currents as each is steered onto the node. One
* deck serves every parameter, so that all of them see one mismatch draw.
* Both runs are transient. On the extracted array every operating point and
* every DC sweep point falls back on gmin stepping (failure records 23 and
* 24), while a transient starts each point from the last. Gear integration,
* because under the trapezoidal rule the current of a source that holds a
* capacitive node rings from point to point.
.options num_threads=1 klu method=gear

.param vlow=0.55 vhigh={vdd - 0.45} ramp=40u

vsupply  VSUP 0 {vdd}
rsupply  VSUP VDD 1
vss_tie  VSS 0 0

* reference through its source impedance, pin current measured
iref     VSUP IREF dc 10u
rref     IREF VSS 50meg
cref     IREF VSS 1p
vref_pin IREF VBN 0

* input drawn out of IIN through its source impedance, pin current measured
rin      INPUT VSS 50meg
cin      INPUT VSS 2p
vin_pin  IIN INPUT 0

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
xbias    VDD VSS VBN VCN VCP VCG VBL VBH VBF VCPI bias_gen
xmirror  VDD VSS IIN ND ND VG N5 N4 N3 N2 N1 N0 VCP VBF VCG IP CAL VCPI input_mirror
xarray   VDD VSS VBN VCN ND IP N5 N4 N3 N2 N1 N0 S5 S4 S3 S2 S1 S0
+ D5 D4 D3 D2 D1 DB5 DB4 DB3 DB2 DB1 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 threshold_array

xcomp5   VDD VSS N5 VBL VBH C5 CB5 comparator
xcomp4   VDD VSS N4 VBL VBH C4 CB4 comparator
xcomp3   VDD VSS N3 VBL VBH C3 CB3 comparator
xcomp2   VDD VSS N2 VBL VBH C2 CB2 comparator
xcomp1   VDD VSS N1 VBL VBH C1 CB1 comparator
xcomp0   VDD VSS N0 VBL VBH C0 CB0 comparator

* one trim code for all six DACs, each bit through the trim register's
* resistance
xtrim5   VSS VBN S5 T3 T2 T1 T0 trim_dac
xtrim4   VSS VBN S4 T3 T2 T1 T0 trim_dac
xtrim3   VSS VBN S3 T3 T2 T1 T0 trim_dac
xtrim2   VSS VBN S2 T3 T2 T1 T0 trim_dac
xtrim1   VSS VBN S1 T3 T2 T1 T0 trim_dac
xtrim0   VSS VBN S0 T3 T2 T1 T0 trim_dac
rbit3    TS3 T3 100
rbit2    TS2 T2 100
rbit1    TS1 T1 100
rbit0    TS0 T0 100

* estimated wire loads, as in the core, and the steering gates that each
* decision drives there (a pair per lower node, 4 um LVT at most)
cwire_vg  VG  VSS 2p
cwire_vcp VCP VSS 0.3p
cwire_vbl VBL VSS 0.1p
cwire_vbh VBH VSS 0.1p
cload5    C5  VSS 60f
cload4    C4  VSS 40f
cload3    C3  VSS 25f
cload2    C2  VSS 15f
cload1    C1  VSS 8f
cload0    C0  VSS 20f

* ---------------------------------------------------------------------------
* Held nodes and states
* ---------------------------------------------------------------------------
* The ramp runs once through the comparators' window, at 20 mV/us at 1.8 V.
.model hold sw vt={vdd / 2} vh=0 ron=1 roff=1e15
shold5   N5 F5 HOLD 0 hold
shold4   N4 F4 HOLD 0 hold
shold3   N3 F3 HOLD 0 hold
shold2   N2 F2 HOLD 0 hold
shold1   N1 F1 HOLD 0 hold
shold0   N0 F0 HOLD 0 hold
vforce5  F5 0 pwl(0 {vlow} 2u {vlow} {2u + ramp} {vhigh})
vforce4  F4 0 pwl(0 {vlow} 2u {vlow} {2u + ramp} {vhigh})
vforce3  F3 0 pwl(0 {vlow} 2u {vlow} {2u + ramp} {vhigh})
vforce2  F2 0 pwl(0 {vlow} 2u {vlow} {2u + ramp} {vhigh})
vforce1  F1 0 pwl(0 {vlow} 2u {vlow} {2u + ramp} {vhigh})
vforce0  F0 0 pwl(0 {vlow} 2u {vlow} {2u + ramp} {vhigh})

.include model_states.inc

* Each decision is held low through a switch while its node is held, so that
* its feedback is steered one way at the trip voltage, the sink onto the node.
* Each node's current is then the one that brings its comparator up.
vdlow    DLOW 0 pwl(0 0 1 0)
sdlow5   C5 0 DLOW 0 hold
sdlow4   C4 0 DLOW 0 hold
sdlow3   C3 0 DLOW 0 hold
sdlow2   C2 0 DLOW 0 hold
sdlow1   C1 0 DLOW 0 hold
sdlow0   C0 0 DLOW 0 hold

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Trip voltage and hysteresis of each comparator
* ---------------------------------------------------------------------------
* The feedback devices are saved on top of every node and branch, because a
* bare save list would drop the vectors that both runs read.
save all
+ @m.xcomp5.xmfl.msky130_fd_pr__nfet_01v8[id] @m.xcomp5.xmfh.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcomp4.xmfl.msky130_fd_pr__nfet_01v8[id] @m.xcomp4.xmfh.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcomp3.xmfl.msky130_fd_pr__nfet_01v8[id] @m.xcomp3.xmfh.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcomp2.xmfl.msky130_fd_pr__nfet_01v8[id] @m.xcomp2.xmfh.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcomp1.xmfl.msky130_fd_pr__nfet_01v8[id] @m.xcomp1.xmfh.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcomp0.xmfl.msky130_fd_pr__nfet_01v8[id] @m.xcomp0.xmfh.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2u 42u 0 1u
let half = vecmax(v(vsup)) / 2
meas tran trip5 find v(n5) when v(c5) = $&half rise=1
meas tran trip4 find v(n4) when v(c4) = $&half rise=1
meas tran trip3 find v(n3) when v(c3) = $&half rise=1
meas tran trip2 find v(n2) when v(c2) = $&half rise=1
meas tran trip1 find v(n1) when v(c1) = $&half rise=1
meas tran trip0 find v(n0) when v(c0) = $&half rise=1
echo "trip_voltage_5 = $&trip5"
echo "trip_voltage_4 = $&trip4"
echo "trip_voltage_3 = $&trip3"
echo "trip_voltage_2 = $&trip2"
echo "trip_voltage_1 = $&trip1"
echo "trip_voltage_0 = $&trip0"

* Hysteresis, read on the ramp within about 1 mV of the trip: the sink
* current while D is still under 10 % of the supply, the source current once
* D is over 90 %, so that each is switched onto the node. Read at a single
* time with the node held, one of them would sit on the dump node instead.
let low = vecmax(v(vsup)) / 10
let high = vecmax(v(vsup)) * 0.9
meas tran low5 when v(c5) = $&low rise=1
meas tran low4 when v(c4) = $&low rise=1
meas tran low3 when v(c3) = $&low rise=1
meas tran low2 when v(c2) = $&low rise=1
meas tran low1 when v(c1) = $&low rise=1
meas tran low0 when v(c0) = $&low rise=1
meas tran high5 when v(c5) = $&high rise=1
meas tran high4 when v(c4) = $&high rise=1
meas tran high3 when v(c3) = $&high rise=1
meas tran high2 when v(c2) = $&high rise=1
meas tran high1 when v(c1) = $&high rise=1
meas tran high0 when v(c0) = $&high rise=1
meas tran sink5 find @m.xcomp5.xmfh.msky130_fd_pr__pfet_01v8_lvt[id] at=$&low5
meas tran source5 find @m.xcomp5.xmfl.msky130_fd_pr__nfet_01v8[id] at=$&high5
meas tran sink4 find @m.xcomp4.xmfh.msky130_fd_pr__pfet_01v8_lvt[id] at=$&low4
meas tran source4 find @m.xcomp4.xmfl.msky130_fd_pr__nfet_01v8[id] at=$&high4
meas tran sink3 find @m.xcomp3.xmfh.msky130_fd_pr__pfet_01v8_lvt[id] at=$&low3
meas tran source3 find @m.xcomp3.xmfl.msky130_fd_pr__nfet_01v8[id] at=$&high3
meas tran sink2 find @m.xcomp2.xmfh.msky130_fd_pr__pfet_01v8_lvt[id] at=$&low2
meas tran source2 find @m.xcomp2.xmfl.msky130_fd_pr__nfet_01v8[id] at=$&high2
meas tran sink1 find @m.xcomp1.xmfh.msky130_fd_pr__pfet_01v8_lvt[id] at=$&low1
meas tran source1 find @m.xcomp1.xmfl.msky130_fd_pr__nfet_01v8[id] at=$&high1
meas tran sink0 find @m.xcomp0.xmfh.msky130_fd_pr__pfet_01v8_lvt[id] at=$&low0
meas tran source0 find @m.xcomp0.xmfl.msky130_fd_pr__nfet_01v8[id] at=$&high0
let hysteresis5 = abs(sink5) + abs(source5)
let hysteresis4 = abs(sink4) + abs(source4)
let hysteresis3 = abs(sink3) + abs(source3)
let hysteresis2 = abs(sink2) + abs(source2)
let hysteresis1 = abs(sink1) + abs(source1)
let hysteresis0 = abs(sink0) + abs(source0)
echo "hysteresis_5 = $&hysteresis5"
echo "hysteresis_4 = $&hysteresis4"
echo "hysteresis_3 = $&hysteresis3"
echo "hysteresis_2 = $&hysteresis2"
echo "hysteresis_1 = $&hysteresis1"
echo "hysteresis_0 = $&hysteresis0"
rusage totiter traniter trantime
alter @vforce5[pwl] = [ 0 $&trip5 1 $&trip5 ]
alter @vforce4[pwl] = [ 0 $&trip4 1 $&trip4 ]
alter @vforce3[pwl] = [ 0 $&trip3 1 $&trip3 ]
alter @vforce2[pwl] = [ 0 $&trip2 1 $&trip2 ]
alter @vforce1[pwl] = [ 0 $&trip1 1 $&trip1 ]
alter @vforce0[pwl] = [ 0 $&trip0 1 $&trip0 ]
let supply = vecmax(v(vsup))
let opened = release + 20n
alter @vdlow[pwl] = [ 0 $&supply $&release $&supply $&opened 0 ]

* ---------------------------------------------------------------------------
* States and delays
* ---------------------------------------------------------------------------
* Each node's current into its source, and the pin currents, over the
* states, then the decisions after the release.
tran 0.5u $&stop 0 2u
let reference = i(vref_pin)
let input = i(vin_pin)
let node5 = i(vforce5)
let node4 = i(vforce4)
let node3 = i(vforce3)
let node2 = i(vforce2)
let node1 = i(vforce1)
let node0 = i(vforce0)
wrdata model_states.dat reference input node5 node4 node3 node2 node1 node0
let half = vecmax(v(vsup)) / 2
meas tran rise5 when v(c5) = $&half rise=1 from=$&step_up
meas tran rise4 when v(c4) = $&half rise=1 from=$&step_up
meas tran rise3 when v(c3) = $&half rise=1 from=$&step_up
meas tran rise2 when v(c2) = $&half rise=1 from=$&step_up
meas tran rise1 when v(c1) = $&half rise=1 from=$&step_up
meas tran rise0 when v(c0) = $&half rise=1 from=$&step_up
meas tran fall5 when v(c5) = $&half fall=1 from=$&step_down
meas tran fall4 when v(c4) = $&half fall=1 from=$&step_down
meas tran fall3 when v(c3) = $&half fall=1 from=$&step_down
meas tran fall2 when v(c2) = $&half fall=1 from=$&step_down
meas tran fall1 when v(c1) = $&half fall=1 from=$&step_down
meas tran fall0 when v(c0) = $&half fall=1 from=$&step_down
meas tran before5 max v(c5) from=$&quiet to=$&step_up
meas tran before0 max v(c0) from=$&quiet to=$&step_up
let rise_5 = rise5 - step_up
let rise_4 = rise4 - step_up
let rise_3 = rise3 - step_up
let rise_2 = rise2 - step_up
let rise_1 = rise1 - step_up
let rise_0 = rise0 - step_up
let fall_5 = fall5 - step_down
let fall_4 = fall4 - step_down
let fall_3 = fall3 - step_down
let fall_2 = fall2 - step_down
let fall_1 = fall1 - step_down
let fall_0 = fall0 - step_down
echo "rise_5 = $&rise_5"
echo "rise_4 = $&rise_4"
echo "rise_3 = $&rise_3"
echo "rise_2 = $&rise_2"
echo "rise_1 = $&rise_1"
echo "rise_0 = $&rise_0"
echo "fall_5 = $&fall_5"
echo "fall_4 = $&fall_4"
echo "fall_3 = $&fall_3"
echo "fall_2 = $&fall_2"
echo "fall_1 = $&fall_1"
echo "fall_0 = $&fall_0"
let supply = vecmax(v(vsup))
echo "supply = $&supply"
echo "low_before_5 = $&before5"
echo "low_before_0 = $&before0"
rusage totiter traniter trantime
.endc
.end

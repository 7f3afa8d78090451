* Yelquant comparison window bench
* ---------------------------------------------------------------------------
* window.sp  Cascode edges, clamp levels and trip point of a node
* ---------------------------------------------------------------------------
* Every figure is read from a slow ramp in one transient run, not from DC
* sweeps. In the simulator's HSPICE-compatible mode a DC sweep searched for
* each point's operating point afresh, with gmin stepping on the extracted
* array, and ran out of time (failure records 22, 23); a ramp starts each point
* from the last. Node 0's ramp is slow, 1.1 V in 6.6 ms, because its
* charging current moves the edge: at ss_hot a ramp of 1.1 V in 1.1 ms read
* the low margin 2.2 mV above the DC sweep, and one in 4.4 ms 0.5 mV above.
* With the comparator's and the copy's ramps at 0.5 V/ms and 0.4 V/ms, the
* margins at ss_hot are 48.95 and -45.74 mV against 48.6 and -45.7 mV from
* the DC sweeps (signoff sim window, extracted array); the sweeps did not
* finish at the other corners.
.options num_threads=1 klu

vsupply  VDD 0 {vdd}
vss_tie  VSS 0 0
iref     VDD IREF dc 10u
rref     IREF VSS 50meg
cref     IREF VSS 1p

xbias    VDD VSS IREF VCN VCP VCG VBL VBH VBF VCPI bias_gen

* ---------------------------------------------------------------------------
* Node 0 with every weight steered in, 33 uA through its cascodes
* ---------------------------------------------------------------------------
xarray   VDD VSS IREF VCN ND IP N5 N4 N3 N2 N1 N0 S5 S4 S3 S2 S1 S0
+ VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS threshold_array
xtrim0   VSS IREF S0 VDD VSS VSS VSS trim_dac
xtrim5   VSS IREF S5 VDD VSS VSS VSS trim_dac
vnd      ND 0 {vdd / 2}
vip      IP 0 0.45
vn5      N5 0 {vdd / 2}
vn4      N4 0 {vdd / 2}
vn3      N3 0 {vdd / 2}
vn2      N2 0 {vdd / 2}
vn1      N1 0 {vdd / 2}

* ---------------------------------------------------------------------------
* Copy 5 at full-scale input
* ---------------------------------------------------------------------------
iin      IIN VSS dc 32u
ibias    MIP VSS dc 2u
xmirror  VDD VSS IIN MD MD VG OUT5 OUT4 OUT3 OUT2 OUT1 OUT0 VCP VBF VCG MIP VSS VCPI input_mirror
vo4      OUT4 0 {vdd / 2}
vo3      OUT3 0 {vdd / 2}
vo2      OUT2 0 {vdd / 2}
vo1      OUT1 0 {vdd / 2}
vo0      OUT0 0 {vdd / 2}

* ---------------------------------------------------------------------------
* One comparator
* ---------------------------------------------------------------------------
xcomp    VDD VSS N VBL VBH D DB comparator

* ---------------------------------------------------------------------------
* Ramps, one after the other
* ---------------------------------------------------------------------------
* ta: the comparator's node from 0.2 V to 0.2 V under VDD, past both clamp
*     levels, while node 0 and copy 5 wait at the foot of their ramps
* tb: node 0 from 0.1 V to 1.2 V, through its cascode edge
* tc: copy 5 from 0.7 V to 0.1 V under VDD, through its cascode edge
.param ta=2.8m tb=9.4m tc=11.8m
vnode    N    0 pwl(0 0.2 {ta} {vdd - 0.2})
vlow     N0   0 pwl(0 0.1 {ta} 0.1 {tb} 1.2)
vhigh    OUT5 0 pwl(0 0.7 {tb} 0.7 {tc} {vdd - 0.1})
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}

.control
* 4 us steps: 2 mV a step on the comparator's ramp, under 2 mV on the others
tran 4u $&tc 0 4u

* clamp levels and trip point of the comparator alone
let iclamp = -i(vnode)
let half = v(vdd) / 2
meas tran trip_v find v(n) when v(d)=half rise=1 to=$&ta
meas tran low_clamp_v find v(n) when iclamp=-16u rise=1 to=$&ta
meas tran high_clamp_v find v(n) when iclamp=16u rise=1 to=$&ta
meas tran offset_a find iclamp when v(d)=half rise=1 to=$&ta
let offset_na = offset_a * 1e9
print offset_na
set low_level = "$&low_clamp_v"
set high_level = "$&high_clamp_v"

* Edges are where a node's current has moved 0.1 % from its value in the
* middle of the window (1.0 V for the node, 0.8 V for the copy), since that is
* where a threshold starts to move.
let inode = i(vlow)
meas tran inode_middle find inode when v(n0)=1.0 rise=1 from=$&ta to=$&tb
let ratio = inode / inode_middle
let vds_node = v(n0) - v(s0)
let vds_group = v(xarray.wk50) - v(xarray.ww50)
meas tran node_cascode_edge_v find v(n0) when ratio=0.999 rise=1 from=$&ta to=$&tb
set low_edge = "$&node_cascode_edge_v"
meas tran node_cascode_vds_v find vds_node when v(n0)=$low_level rise=1 from=$&ta to=$&tb
meas tran group_cascode_vds_v find vds_group when v(n0)=$low_level rise=1 from=$&ta to=$&tb

let icopy = -i(vhigh)
meas tran icopy_middle find icopy when v(out5)=0.8 rise=1 from=$&tb
let ratio = icopy / icopy_middle
let vsd_copy_cascode = v(xmirror.na5) - v(out5)
meas tran copy_cascode_edge_v find v(out5) when ratio=0.999 fall=1 from=$&tb
meas tran copy_cascode_vsd_v find vsd_copy_cascode when v(out5)=$high_level rise=1 from=$&tb

let low_margin_mv = ($low_level - $low_edge) * 1e3
let high_margin_mv = (copy_cascode_edge_v - $high_level) * 1e3
print low_margin_mv high_margin_mv
.endc
.end

* Yelquant comparison window bench
* ---------------------------------------------------------------------------
* window.sp  Cascode edges, clamp levels and trip point of a node
* ---------------------------------------------------------------------------
.options num_threads=1 klu

vsupply  VDD 0 {vdd}
vss_tie  VSS 0 0
iref     VDD IREF dc 10u
rref     IREF VSS 50meg
cref     IREF VSS 1p

xbias    VDD VSS IREF VCN VCP VCG VBL VBH VBF bias_gen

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
vlow     N0 0 {vdd / 2}

* ---------------------------------------------------------------------------
* Copy 5 at full-scale input
* ---------------------------------------------------------------------------
iin      IIN VSS dc 32u
ibias    MIP VSS dc 2u
xmirror  VDD VSS IIN MD MD VG OUT5 OUT4 OUT3 OUT2 OUT1 OUT0 VCP VBF VCG MIP VSS input_mirror
vo4      OUT4 0 {vdd / 2}
vo3      OUT3 0 {vdd / 2}
vo2      OUT2 0 {vdd / 2}
vo1      OUT1 0 {vdd / 2}
vo0      OUT0 0 {vdd / 2}
vhigh    OUT5 0 {vdd / 2}

* ---------------------------------------------------------------------------
* One comparator, its node swept
* ---------------------------------------------------------------------------
vnode    N 0 {vdd / 2}
xcomp    VDD VSS N VBL VBH D DB comparator

* The sweeps end where their figures are read: the node 0.2 V under VDD, past
* both clamp levels, and the copy 0.3 V over the high clamp level, past its
* cascode edge. Every point re-solves the extracted array, so points that
* the figures do not need cost run time.
.csparam node_top = {vdd - 0.2}

.control
* clamp levels and trip point of the comparator alone
dc vnode 0.2 $&node_top 2m
let iclamp = -i(vnode)
let half = v(vdd) / 2
meas dc trip_v when v(d)=half rise=1
meas dc low_clamp_v when iclamp=-16u rise=1
meas dc high_clamp_v when iclamp=16u rise=1
meas dc offset_a find iclamp at=$&trip_v
let offset_na = offset_a * 1e9
print offset_na
set low_level = "$&low_clamp_v"
set high_level = "$&high_clamp_v"
let copy_top = high_clamp_v + 0.3
set copy_top = "$&copy_top"

* Edges are where a node's current has moved 0.1 % from its value in the
* middle of the window (1.0 V for the node, 0.8 V for the copy), since that is
* where a threshold starts to move. 4 mV steps, read between points, keep
* each sweep under 300 points on the extracted array.
dc vlow 0.1 1.2 4m
let inode = i(vlow)
let middle = inode[225]
let ratio = inode / middle
let vds_node = v(n0) - v(s0)
let vds_group = v(xarray.wk50) - v(xarray.ww50)
meas dc node_cascode_edge_v when ratio=0.999 rise=1
set low_edge = "$&node_cascode_edge_v"
meas dc node_cascode_vds_v find vds_node at=$low_level
meas dc group_cascode_vds_v find vds_group at=$low_level

dc vhigh 0.7 $copy_top 4m
let icopy = -i(vhigh)
let middle = icopy[25]
let ratio = icopy / middle
let vsd_copy_cascode = v(xmirror.na5) - v(out5)
meas dc copy_cascode_edge_v when ratio=0.999 fall=1
meas dc copy_cascode_vsd_v find vsd_copy_cascode at=$high_level

let low_margin_mv = ($low_level - $low_edge) * 1e3
let high_margin_mv = (copy_cascode_edge_v - $high_level) * 1e3
print low_margin_mv high_margin_mv
.endc
.end

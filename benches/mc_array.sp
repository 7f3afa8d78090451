* Yelquant threshold array mismatch bench
* ---------------------------------------------------------------------------
* mc_array.sp  Currents of every unit group against the reference
* ---------------------------------------------------------------------------
* KLU because the sparse solver spends most of each operating point on
* reordering the array's matrix.
.options num_threads=1 klu

.param vnode={(vdd + 0.1) / 2} vinput={vdd - 0.7} vpin=0.42

vsupply  VSUP 0 {vdd}
rsupply  VSUP VDD 1
vss_tie  VSS 0 0

* reference through its source impedance, pin current measured
iref     VSUP IREF dc 10u
rref     IREF VSS 50meg
cref     IREF VSS 1p
vref_pin IREF VBN 0

* bias lines
xbias    VDD VSS VBN VCN VCP VCG VBL VBH VBF VCPI bias_gen

* array with its comparison nodes, input node and bias pin held
xarray   VDD VSS VBN VCN ND IP N5 N4 N3 N2 N1 N0 S5 S4 S3 S2 S1 S0
+ D5 D4 D3 D2 D1 DB5 DB4 DB3 DB2 DB1 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 threshold_array
vnode5   N5 0 {vnode}
vnode4   N4 0 {vnode}
vnode3   N3 0 {vnode}
vnode2   N2 0 {vnode}
vnode1   N1 0 {vnode}
vnode0   N0 0 {vnode}
vinput   ND 0 {vinput}
vpin     IP 0 {vpin}

* decisions and injection, every weight dumped and group 0 injected
vd5      D5   0 0
vd4      D4   0 0
vd3      D3   0 0
vd2      D2   0 0
vd1      D1   0 0
vdb5     DB5  0 {vdd}
vdb4     DB4  0 {vdd}
vdb3     DB3  0 {vdd}
vdb2     DB2  0 {vdd}
vdb1     DB1  0 {vdd}
vinj5    INJ5 0 0
vinj4    INJ4 0 0
vinj3    INJ3 0 0
vinj2    INJ2 0 0
vinj1    INJ1 0 0
vinj0    INJ0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* base state
op
let supply = v(vsup)
set high = $&supply
let reference = i(vref_pin)
let node5 = -i(vnode5)
let node4 = -i(vnode4)
let node3 = -i(vnode3)
let node2 = -i(vnode2)
let node1 = -i(vnode1)
let node0 = -i(vnode0)
let input = -i(vinput)
let bias = -i(vpin)
wrdata mc_array_base.dat reference node5 node4 node3 node2 node1 node0 input bias

* bit j steered into its nodes and injection group j added, one at a time
foreach bit 1 2 3 4 5
  alter vd$bit dc = $high
  alter vdb$bit dc = 0
  alter vinj$bit dc = $high
  op
  let reference = i(vref_pin)
  let node5 = -i(vnode5)
  let node4 = -i(vnode4)
  let node3 = -i(vnode3)
  let node2 = -i(vnode2)
  let node1 = -i(vnode1)
  let node0 = -i(vnode0)
  let input = -i(vinput)
  let bias = -i(vpin)
  wrdata mc_array_bit{$bit}.dat reference node5 node4 node3 node2 node1 node0 input bias
  alter vd$bit dc = 0
  alter vdb$bit dc = $high
  alter vinj$bit dc = 0
end
.endc
.end

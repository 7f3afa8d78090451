* Yelquant comparator mismatch bench
* ---------------------------------------------------------------------------
* mc_comparator.sp  Trip current of the six comparators, clamps biased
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

* bias lines, and the array for its reference units
xbias    VDD VSS VBN VCN VCP VCG VBL VBH VBF VCPI bias_gen
xarray   VDD VSS VBN VCN ND IP NODE NODE NODE NODE NODE NODE S5 S4 S3 S2 S1 S0
+ VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS threshold_array
vnode    NODE 0 {vnode}
vinput   ND   0 {vinput}
vpin     IP   0 {vpin}

* one swept current, in nA, into every comparison node
vsweep   SWEEP 0 0
gnode5   VSS N5 SWEEP 0 1n
gnode4   VSS N4 SWEEP 0 1n
gnode3   VSS N3 SWEEP 0 1n
gnode2   VSS N2 SWEEP 0 1n
gnode1   VSS N1 SWEEP 0 1n
gnode0   VSS N0 SWEEP 0 1n

xcomp5   VDD VSS N5 VBL VBH D5 DB5 comparator
xcomp4   VDD VSS N4 VBL VBH D4 DB4 comparator
xcomp3   VDD VSS N3 VBL VBH D3 DB3 comparator
xcomp2   VDD VSS N2 VBL VBH D2 DB2 comparator
xcomp1   VDD VSS N1 VBL VBH D1 DB1 comparator
xcomp0   VDD VSS N0 VBL VBH D0 DB0 comparator

.control
set wr_singlescale
set wr_vecnames
dc vsweep -200 200 5
let supply = v(vsup)
let reference = i(vref_pin)
let d5 = v(d5)
let d4 = v(d4)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
wrdata mc_comparator.dat supply reference d5 d4 d3 d2 d1 d0
.endc
.end

* Yelquant trim DAC mismatch bench
* ---------------------------------------------------------------------------
* mc_trim.sp  Step and mid-code current of the six trim DACs
* ---------------------------------------------------------------------------
* KLU because the sparse solver spends most of each operating point on
* reordering the array's matrix.
.options num_threads=1 klu

.param vnode={(vdd + 0.1) / 2} vinput={vdd - 0.7} vpin=0.42 vsource=0.44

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

* six DACs, each source held at the node cascode's source level
xtrim5   VSS VBN ST5 T3 T2 T1 T0 trim_dac
xtrim4   VSS VBN ST4 T3 T2 T1 T0 trim_dac
xtrim3   VSS VBN ST3 T3 T2 T1 T0 trim_dac
xtrim2   VSS VBN ST2 T3 T2 T1 T0 trim_dac
xtrim1   VSS VBN ST1 T3 T2 T1 T0 trim_dac
xtrim0   VSS VBN ST0 T3 T2 T1 T0 trim_dac
vtrim5   ST5 0 {vsource}
vtrim4   ST4 0 {vsource}
vtrim3   ST3 0 {vsource}
vtrim2   ST2 0 {vsource}
vtrim1   ST1 0 {vsource}
vtrim0   ST0 0 {vsource}

* every code in turn, each bit through the trim register's resistance
vcode    CODE 0 0
bbit3    TS3 0 v = {vdd} * floor((v(code) + 0.5) / 8)
bbit2    TS2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit1    TS1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit0    TS0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
rbit3    TS3 T3 100
rbit2    TS2 T2 100
rbit1    TS1 T1 100
rbit0    TS0 T0 100

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 15 1
let reference = i(vref_pin)
let trim5 = -i(vtrim5)
let trim4 = -i(vtrim4)
let trim3 = -i(vtrim3)
let trim2 = -i(vtrim2)
let trim1 = -i(vtrim1)
let trim0 = -i(vtrim0)
wrdata mc_trim.dat reference trim5 trim4 trim3 trim2 trim1 trim0
.endc
.end

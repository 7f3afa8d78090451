* Yelquant input mirror mismatch bench
* ---------------------------------------------------------------------------
* mc_mirror.sp  Gain of the six copies against the input device
* ---------------------------------------------------------------------------
* KLU because the sparse solver spends most of each operating point on
* reordering the array's matrix.
.options num_threads=1 klu

.param vnode={(vdd + 0.1) / 2}

vsupply  VSUP 0 {vdd}
rsupply  VSUP VDD 1
vss_tie  VSS 0 0

* reference through its source impedance, pin current measured
iref     VSUP IREF dc 10u
rref     IREF VSS 50meg
cref     IREF VSS 1p
vref_pin IREF VBN 0

* input drawn out of IIN through its source impedance, pin current measured
iin_dc   INPUT VSS dc 16u
rin      INPUT VSS 50meg
cin      INPUT VSS 2p
vin_pin  IIN INPUT 0

* bias lines
xbias    VDD VSS VBN VCN VCP VCG VBL VBH VBF VCPI bias_gen

* input loop closed at the follower gate, calibration off
xmirror  VDD VSS IIN ND ND VG OUT5 OUT4 OUT3 OUT2 OUT1 OUT0 VCP VBF VCG IP VSS VCPI input_mirror

* The array sinks the standing bias of the input branch, measured at IP. Its
* own comparison nodes are held apart from the copies.
xarray   VDD VSS VBN VCN ND IPA NODE NODE NODE NODE NODE NODE S5 S4 S3 S2 S1 S0
+ VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS threshold_array
vbias    IP IPA 0
vnode    NODE 0 {vnode}

* copies into held comparison nodes
vcopy5   OUT5 0 {vnode}
vcopy4   OUT4 0 {vnode}
vcopy3   OUT3 0 {vnode}
vcopy2   OUT2 0 {vnode}
vcopy1   OUT1 0 {vnode}
vcopy0   OUT0 0 {vnode}

.control
set wr_singlescale
set wr_vecnames

* half and full scale
foreach level 16 32
  let amps = $level * 1e-6
  alter iin_dc dc = $&amps
  op
  let applied = amps
  let reference = i(vref_pin)
  let input = i(vin_pin) + i(vbias)
  let copy5 = i(vcopy5)
  let copy4 = i(vcopy4)
  let copy3 = i(vcopy3)
  let copy2 = i(vcopy2)
  let copy1 = i(vcopy1)
  let copy0 = i(vcopy0)
  wrdata mc_mirror_{$level}u.dat applied reference input copy5 copy4 copy3 copy2 copy1 copy0
end
.endc
.end

* Yelquant line flip bench
* ---------------------------------------------------------------------------
* flip.sp  Shared line excursions after a bit 5 flip
* ---------------------------------------------------------------------------
* The first run ramps the input through the bit 5 transition and finds it
* where D5 crosses half the supply. Each line's excursion is its departure
* from the trend that it followed before the flip. The second run holds node 5
* at its voltage at the flip, with the input at the flip current, and steps a
* small current into each line in turn, so the change in the holding source's
* current per millivolt of the line is the current that the line moves at the
* deciding node. TR acts on node 5 through VBL and VBH only.
.options num_threads=1 klu method=gear
.include spice/yelquant_core.spice

* 50 mV at 2 MHz in the third run only
.param ripple=0
vsupply  VSUP 0 sin({vdd} {ripple} 2meg)
rsupply  VSUP VDD 1
vss_tie  VSS 0 0

* reference and input through their source impedances
iref     VSUP IREF dc 10u
rref     IREF VSS 50meg
cref     IREF VSS 1p
iin      IIN VSS pwl(0 15.55u 1 15.55u)
rin      IIN VSS 50meg
cin      IIN VSS 2p

* trims at mid-code, injection and calibration off
rtrim_hi TRIM_HI VDD 100
rtrim_lo TRIM_LO VSS 100

xcore VDD VSS IIN IREF D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0
+ TRIM_HI TRIM_LO TRIM_LO TRIM_LO TRIM_HI TRIM_LO TRIM_LO TRIM_LO
+ TRIM_HI TRIM_LO TRIM_LO TRIM_LO TRIM_HI TRIM_LO TRIM_LO TRIM_LO
+ TRIM_HI TRIM_LO TRIM_LO TRIM_LO TRIM_HI TRIM_LO TRIM_LO TRIM_LO
+ TRIM_LO TRIM_LO TRIM_LO TRIM_LO TRIM_LO TRIM_LO TRIM_LO yelquant_core

* register inputs on the decisions
cd5      D5 VSS 2f
cd4      D4 VSS 2f
cd3      D3 VSS 2f
cd2      D2 VSS 2f
cd1      D1 VSS 2f
cd0      D0 VSS 2f

* ---------------------------------------------------------------------------
* Held node and line probes
* ---------------------------------------------------------------------------
* Open in the first run. In the second the probes step a small current into
* one line at a time, every 1.5 us from 4 us, sized for about 1 mV. VBN is
* stiff, so it takes more. The input loop holds VG against a current, so VG
* is probed through a 20 nA input step, which it carries to the copies.
.model hold sw vt={vdd / 2} vh=0 ron=1 roff=1e15
vhold    HOLD 0 dc 0
shold5   xcore.n5 F5 HOLD 0 hold

* The held node rides on the trip replica, as the comparator's own trip
* voltage does, so that supply ripple cannot toggle D5 at the held node.
.param offset=0
bforce5  FORCE 0 v = v(xcore.xbias.tr) + offset
vforce5  FORCE F5 dc 0

.param probe=0 step=1.5u first=4u
.param pvbl={probe}
.param pvbh={probe}
.param pvbn={10 * probe}
.param pvcn={probe}
.param pvcp={probe}
.param pvcpi={probe}
.param pvcg={probe}
.param pvbf={probe}
.param pvg={probe}
iprobe_vbl  0 xcore.vbl pwl(0 0 {first} 0 {first + 1n} {pvbl} {first + 1 * step} {pvbl} {first + 1 * step + 1n} 0)
iprobe_vbh  0 xcore.vbh pwl(0 0 {first + 1 * step} 0 {first + 1 * step + 1n} {pvbh} {first + 2 * step} {pvbh} {first + 2 * step + 1n} 0)
iprobe_vbn  0 IREF pwl(0 0 {first + 2 * step} 0 {first + 2 * step + 1n} {pvbn} {first + 3 * step} {pvbn} {first + 3 * step + 1n} 0)
iprobe_vcn  0 xcore.vcn pwl(0 0 {first + 3 * step} 0 {first + 3 * step + 1n} {pvcn} {first + 4 * step} {pvcn} {first + 4 * step + 1n} 0)
iprobe_vcp  0 xcore.vcp pwl(0 0 {first + 4 * step} 0 {first + 4 * step + 1n} {pvcp} {first + 5 * step} {pvcp} {first + 5 * step + 1n} 0)
iprobe_vcpi 0 xcore.vcpi pwl(0 0 {first + 5 * step} 0 {first + 5 * step + 1n} {pvcpi} {first + 6 * step} {pvcpi} {first + 6 * step + 1n} 0)
iprobe_vcg  0 xcore.vcg pwl(0 0 {first + 6 * step} 0 {first + 6 * step + 1n} {pvcg} {first + 7 * step} {pvcg} {first + 7 * step + 1n} 0)
iprobe_vbf  0 xcore.vbf pwl(0 0 {first + 7 * step} 0 {first + 7 * step + 1n} {pvbf} {first + 8 * step} {pvbf} {first + 8 * step + 1n} 0)
iprobe_vg   IIN 0 pwl(0 0 {first + 8 * step} 0 {first + 8 * step + 1n} {pvg} {first + 9 * step} {pvg} {first + 9 * step + 1n} 0)

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Ramp through the bit 5 transition
* ---------------------------------------------------------------------------
* 20 nA/us from 31.1 to 31.6 LSB after 6 us at the start
let from = 15.55u
let to = 15.8u
let rate = 20n
let hold = 6u
let ramp = hold + (to - from) / rate * 1u
let stop = ramp + 2.5u
alter @iin[pwl] = [ 0 $&from $&hold $&from $&ramp $&to ]
save v(d5) v(d4) v(xcore.n5) v(iref) v(xcore.vbl) v(xcore.vbh) v(xcore.xbias.tr)
+ v(xcore.vcn) v(xcore.vcp) v(xcore.vcpi) v(xcore.vcg) v(xcore.vbf) v(xcore.vg) v(vsup) i(vsupply)
+ @m.xcore.xcomp5.xmfl.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xcomp5.xmfh.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n $&stop 0 50n
rusage totiter traniter trantime
let supply = vecmax(v(vsup))
let half = supply / 2
meas tran flip when v(d5) = $&half rise=1
let flip_input_a = $&from + ($&flip - $&hold) * $&rate / 1u
let flip_input_lsb = flip_input_a / 0.5u
meas tran node_v find v(xcore.n5) at=$&flip
meas tran replica_v find v(xcore.xbias.tr) at=$&flip
let offset_v = node_v - replica_v
let before = flip - 0.5u
let trend = flip - 2.5u
let early = flip + 0.2u
let late = flip + 1.8u

* h is the feedback current that the decision moves from dump to node, each
* branch read while it is steered onto the node, because its current depends
* on where it flows
meas tran source_a find @m.xcore.xcomp5.xmfl.msky130_fd_pr__nfet_01v8[id] at=$&late
meas tran sink_a find @m.xcore.xcomp5.xmfh.msky130_fd_pr__pfet_01v8_lvt[id] at=$&before
let h_na = (abs(source_a) + abs(sink_a)) * 1e9
echo "flip_us = $&flip"
echo "transition_lsb = $&flip_input_lsb"
echo "node_trip_v = $&node_v"
echo "hysteresis_na = $&h_na"

* edges of D5 on the ramp, one if the flip is clean
let above = v(d5) gt $&half
let last = length(above) - 1
let before_last = last - 1
let later = above[1, $&last]
let earlier = above[0, $&before_last]
let flip_edges = mean(abs(later - earlier)) * length(later)
echo "flip_edges = $&flip_edges"

* excursion from the trend before the flip, kept by index for the second run
let early_mv = vector(10)
let late_mv = vector(10)
let index = 0
let vbl = v(xcore.vbl)
let vbh = v(xcore.vbh)
let vbn = v(iref)
let vcn = v(xcore.vcn)
let vcp = v(xcore.vcp)
let vcpi = v(xcore.vcpi)
let vcg = v(xcore.vcg)
let vbf = v(xcore.vbf)
let vg = v(xcore.vg)
let tr = v(xcore.xbias.tr)
foreach line vbl vbh vbn vcn vcp vcpi vcg vbf vg tr
  let wave = $line
  meas tran at_trend find wave at=$&trend
  meas tran at_before find wave at=$&before
  meas tran at_early find wave at=$&early
  meas tran at_late find wave at=$&late
  let slope = (at_before - at_trend) / 2u
  let early_mv[index] = (at_early - at_before - slope * 0.7u) * 1e3
  let late_mv[index] = (at_late - at_before - slope * 2.3u) * 1e3
  let early_line = early_mv[index]
  let late_line = late_mv[index]
  echo "early_mv_$line = $&early_line"
  echo "late_mv_$line = $&late_line"
  let index = index + 1
end

* ---------------------------------------------------------------------------
* Current that each line moves at node 5
* ---------------------------------------------------------------------------
* vectors of the first run are read from its plot below
alterparam probe = 20n
alterparam offset = $&offset_v
reset
alter @iin[pwl] = [ 0 $&flip_input_a 1 $&flip_input_a ]
alter @vhold[dc] = $&supply
let stop = 4u + 9 * 1.5u
save v(iref) v(xcore.vbl) v(xcore.vbh) v(xcore.vcn) v(xcore.vcp) v(xcore.vcpi)
+ v(xcore.vcg) v(xcore.vbf) v(xcore.vg) v(vsup) v(xcore.n4) v(d5) i(vforce5)
tran 20n $&stop 0 50n
rusage totiter traniter trantime
let worst_na = 0
let index = 0
let vbl = v(xcore.vbl)
let vbh = v(xcore.vbh)
let vbn = v(iref)
let vcn = v(xcore.vcn)
let vcp = v(xcore.vcp)
let vcpi = v(xcore.vcpi)
let vcg = v(xcore.vcg)
let vbf = v(xcore.vbf)
let vg = v(xcore.vg)
foreach line vbl vbh vbn vcn vcp vcpi vcg vbf vg
  let wave = $line
  let base = 4u + index * 1.5u - 0.05u
  let probed = base + 1.5u
  meas tran line_base find wave at=$&base
  meas tran line_probed find wave at=$&probed
  meas tran node_base find i(vforce5) at=$&base
  meas tran node_probed find i(vforce5) at=$&probed
  let probe_mv = (line_probed - line_base) * 1e3
  let na_per_mv = (node_probed - node_base) * 1e9 / probe_mv
  let early_na = abs(na_per_mv * tran1.early_mv[index])
  let late_na = abs(na_per_mv * tran1.late_mv[index])
  let margin_na = tran1.h_na / 2 - late_na
  if late_na > worst_na
    let worst_na = late_na
  end
  echo "probe_mv_$line = $&probe_mv"
  echo "na_per_mv_$line = $&na_per_mv"
  echo "early_na_$line = $&early_na"
  echo "late_na_$line = $&late_na"
  echo "margin_na_$line = $&margin_na"
  let index = index + 1
end
let worst_margin_na = tran1.h_na / 2 - worst_na
echo "late_na_worst = $&worst_na"
echo "margin_na_worst = $&worst_margin_na"

* ---------------------------------------------------------------------------
* Trip under supply ripple
* ---------------------------------------------------------------------------
* The node is released and the input ramps at 10 nA/us from 150 nA under the
* transition, with 50 mV at 2 MHz on VDD, until D5 first rises. The input
* there, against the transition of the first run, is the current that the
* ripple adds at the node.
alterparam probe = 0
alterparam ripple = 50m
reset
let low_a = tran1.flip_input_a - 150n
let high_a = tran1.flip_input_a + 10n
alter @iin[pwl] = [ 0 $&low_a 4u $&low_a 20u $&high_a ]
alter @vhold[dc] = 0
save v(d5)
let half = tran1.supply / 2
let limit = half * 1.2
stop when v(d5) > $&limit
tran 20n 20u 0 50n
rusage totiter traniter trantime
let half = tran1.supply / 2
meas tran ripple_flip when v(d5) = $&half rise=1
let ramped = (ripple_flip - 4u) * (ripple_flip gt 4u)
let ripple_input_a = tran2.low_a + ramped * 10e-3
let ripple_na = (tran1.flip_input_a - ripple_input_a) * 1e9
let ripple_margin_na = tran1.h_na / 2 - ripple_na
echo "ripple_flip_us = $&ripple_flip"
echo "ripple_na = $&ripple_na"
echo "ripple_margin_na = $&ripple_margin_na"
.endc
.end

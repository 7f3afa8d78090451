* Yelquant comparator hysteresis bench
* ---------------------------------------------------------------------------
* hysteresis.sp  Hysteresis, fold, decisions and line kick of a comparator
* ---------------------------------------------------------------------------
.options num_threads=1

* Node WAVE carries the input in nA, the sum of a ramp source and a step
* source. Each run holds the other source at zero through these parameters.
.param ramp=1 start=0 first=0 second=0 third=0 fourth=0
.param hold=1e15 held=0.85

vsupply  VDD 0 {vdd}
vss_tie  VSS 0 0

* ---------------------------------------------------------------------------
* Reference and bias lines
* ---------------------------------------------------------------------------
* 10 uA into forty diode-connected array units, 0.25 uA each
iref     VDD VBN dc 10u
xunit_hi VBN VBN UNIT VSS sky130_fd_pr__nfet_01v8 L=18 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=40 m=40
xunit_lo UNIT VBN VSS VSS sky130_fd_pr__nfet_01v8 L=18 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=40 m=40

* The plain comparator and the open copy share a second bias cell, so that
* their decisions do not kick the lines of the comparator under test.
xbias    VDD VSS VBN VCN VCP VCG VBL VBH VBF VCPI bias_gen
xbiasr   VDD VSS VBN VCNR VCPR VCGR VBLR VBHR VBFR VCPIR bias_gen

* ---------------------------------------------------------------------------
* Reference comparators
* ---------------------------------------------------------------------------
* The plain comparator is the one drawn before the feedback was added, and
* gives the reference trip current. The open copy is the comparator under
* test less its feedback, and gives the linear band.
.subckt plain_comparator VDD VSS N VBL VBH D DB
xmcl     VDD VBL N VSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=1
xmch     VSS VBH N VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
+ nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 mult=1 m=1
xmn1     X N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xmp1     X N VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
xmn2     D X VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xmp2     D X VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmp3     DB D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmn3     DB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt open_comparator VDD VSS N VBL VBH D DB
xmcl     VDD VBL N VSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=1
xmch     VSS VBH N VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
+ nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 mult=1 m=1
xmn1     X N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xmp1     X N VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
xmn2     D X VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xmp2     D X VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmp3     DB D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmn3     DB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
* Each is supplied through its own meter. Every node carries 30 fF for the
* array and its wire, beside the comparator's own capacitance.
vmeter   VDD VDDC 0
xcomp    VDDC VSS N VBL VBH D DB comparator
cnode    N VSS 30f
vplain   VDD VDDP 0
xplain   VDDP VSS NP VBLR VBHR DP DBP plain_comparator
cplain   NP VSS 30f
vopen    VDD VDDO 0
xopen    VDDO VSS NO VBLR VBHR DO DBO open_comparator
copen    NO VSS 30f

* The other five comparators on the lines of the comparator under test rest
* on their clamps with 2 uA to spare, two high and three low.
.subckt others VDD VSS VBL VBH
ihold4   VSS N4 dc 2u
ihold3   VSS N3 dc 2u
ihold2   N2 VSS dc 2u
ihold1   N1 VSS dc 2u
ihold0   N0 VSS dc 2u
xcomp4   VDD VSS N4 VBL VBH D4 DB4 comparator
xcomp3   VDD VSS N3 VBL VBH D3 DB3 comparator
xcomp2   VDD VSS N2 VBL VBH D2 DB2 comparator
xcomp1   VDD VSS N1 VBL VBH D1 DB1 comparator
xcomp0   VDD VSS N0 VBL VBH D0 DB0 comparator
.ends

xothers  VDD VSS VBL VBH others
cwire    VBL VSS 0.1p
cwireh   VBH VSS 0.1p

* D and DB each drive the gates of bit 5's five steering switches
.subckt steering_load D DB VSS
xload    VSS D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5
xloadb   VSS DB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5
.ends
xload    D DB VSS steering_load
xloadp   DP DBP VSS steering_load
xloado   DO DBO VSS steering_load

* ---------------------------------------------------------------------------
* Input, in nA, into every node
* ---------------------------------------------------------------------------
* ramp run: -150 nA, up at 1 nA/us to +150 nA, and back down
vramp    WAVE STEP pwl(0 {-150 * ramp} 5u {-150 * ramp} 305u {150 * ramp} 310u {150 * ramp}
+ 610u {-150 * ramp} 615u {-150 * ramp})

* step run: settle below the rising trip, then four steps held 6 us each
vstep    STEP 0 pwl(0 {start} 4u {start} 4.001u {first} 10u {first} 10.001u {second}
+ 16u {second} 16.001u {third} 22u {third} 22.001u {fourth} 28u {fourth})

gin      VSS N  WAVE 0 1n
gplain   VSS NP WAVE 0 1n
gopen    VSS NO WAVE 0 1n

* The fold run holds node N from VHELD. In the other runs the hold resistor
* is 1e15 ohm, which leaks under 2 fA.
vhold    VHELD 0 {held}
rhold    VHELD N {hold}

* small-signal probes of the node capacitance, idle in the transients
iprobe   VSS N  dc 0 ac 1
iprobep  VSS NP dc 0 ac 1

.control

* ---------------------------------------------------------------------------
* Ramp run
* ---------------------------------------------------------------------------
tran 10n 615u 0 40n
let lsb = 500
let half = v(vdd) / 2
let low = 0.2 * v(vdd)
let high = 0.8 * v(vdd)

* trips of the comparator under test
meas tran rise_na find v(wave) when v(d)=half rise=1 to=310u
meas tran fall_na find v(wave) when v(d)=half fall=1 from=310u
meas tran trip_v find v(n) when v(d)=half rise=1 to=310u
let hysteresis_na = rise_na - fall_na
let centre_na = (rise_na + fall_na) / 2

* trip of the plain comparator, and the linear band of the open copy
meas tran plain_rise_na find v(wave) when v(dp)=half rise=1 to=310u
meas tran plain_fall_na find v(wave) when v(dp)=half fall=1 from=310u
meas tran open_rise_na find v(wave) when v(do)=half rise=1 to=310u
meas tran open_fall_na find v(wave) when v(do)=half fall=1 from=310u
meas tran open_low_up find v(wave) when v(do)=low rise=1 to=310u
meas tran open_high_up find v(wave) when v(do)=high rise=1 to=310u
meas tran open_high_down find v(wave) when v(do)=high fall=1 from=310u
meas tran open_low_down find v(wave) when v(do)=low fall=1 from=310u
let band_rise_na = open_high_up - open_low_up
let band_fall_na = open_high_down - open_low_down
let band_na = band_rise_na
if band_fall_na > band_rise_na
  let band_na = band_fall_na
end
let plain_trip_na = (plain_rise_na + plain_fall_na) / 2
let open_trip_na = (open_rise_na + open_fall_na) / 2
let centre_shift_na = centre_na - plain_trip_na
let open_shift_na = open_trip_na - plain_trip_na

* width of the regenerated edge
meas tran low_up find v(wave) when v(d)=low rise=1 to=310u
meas tran high_up find v(wave) when v(d)=high rise=1 to=310u
let edge_na = high_up - low_up

let margin_over_band_na = hysteresis_na - band_na
let margin_under_step_na = lsb / 16 - hysteresis_na
print rise_na fall_na hysteresis_na centre_na plain_trip_na centre_shift_na open_shift_na
print band_rise_na band_fall_na band_na edge_na margin_over_band_na margin_under_step_na

* supply current against the plain comparator, input at -150 and +150 nA
let icomp = i(vmeter)
let iplain = i(vplain)
meas tran comp_low_a avg icomp from=2u to=5u
meas tran plain_low_a avg iplain from=2u to=5u
meas tran comp_high_a avg icomp from=307u to=310u
meas tran plain_high_a avg iplain from=307u to=310u
meas tran comp_mean_a avg icomp from=0 to=615u
meas tran plain_mean_a avg iplain from=0 to=615u
let extra_supply_low_na = (comp_low_a - plain_low_a) * 1e9
let extra_supply_high_na = (comp_high_a - plain_high_a) * 1e9
let extra_supply_mean_na = (comp_mean_a - plain_mean_a) * 1e9
let plain_supply_mean_ua = plain_mean_a * 1e6
print extra_supply_low_na extra_supply_high_na extra_supply_mean_na plain_supply_mean_ua

* levels for the step and fold runs
let start_na = rise_na - 250
let first_na = rise_na + 250
let second_na = fall_na - 250
let third_na = rise_na + 2
let fourth_na = fall_na - 2
set start = "$&start_na"
set first = "$&first_na"
set second = "$&second_na"
set third = "$&third_na"
set fourth = "$&fourth_na"
let fold_from_v = trip_v - 0.02
let fold_to_v = trip_v + 0.02
set fold_from = "$&fold_from_v"
set fold_to = "$&fold_to_v"
set plain_trip = "$&plain_trip_na"

* ---------------------------------------------------------------------------
* Node capacitance, D low and then D high
* ---------------------------------------------------------------------------
* Read at 10 MHz as the imaginary part of the node admittance, less the 30 fF
* that stands for the array and its wire.
ac lin 1 10meg 10meg
let cap_low_ff = imag(1 / v(n)) / (2 * pi * 10meg) * 1e15 - 30
let plain_cap_low_ff = imag(1 / v(np)) / (2 * pi * 10meg) * 1e15 - 30
let added_cap_low_ff = cap_low_ff - plain_cap_low_ff
print cap_low_ff plain_cap_low_ff added_cap_low_ff
alterparam ramp=0
alterparam start=150
reset
ac lin 1 10meg 10meg
let cap_high_ff = imag(1 / v(n)) / (2 * pi * 10meg) * 1e15 - 30
let plain_cap_high_ff = imag(1 / v(np)) / (2 * pi * 10meg) * 1e15 - 30
let added_cap_high_ff = cap_high_ff - plain_cap_high_ff
print cap_high_ff plain_cap_high_ff added_cap_high_ff

* ---------------------------------------------------------------------------
* Static fold
* ---------------------------------------------------------------------------
* Node N is held and swept 20 mV either side of its ramp trip in 10 uV
* steps. The input that holds it, against the node voltage, folds back
* between its two turning points, and their difference is the static
* hysteresis. The rising turning point is the largest input before D
* reaches 80 % of VDD, the falling one the smallest after D leaves 20 %.
* Where a turning point lies inside 20 to 80 % of VDD, the input between it
* and D at that level leaves the decision at rest between the rails.
alterparam start=0
alterparam hold=1
reset
dc vhold $fold_from $fold_to 10u
let iin_na = -i(vhold) * 1e9
let low = 0.2 * v(vdd)
let high = 0.8 * v(vdd)
meas dc high_d_v find v(n) when v(d)=high cross=1
meas dc low_d_v find v(n) when v(d)=low cross=1
meas dc static_rise_na max iin_na from=$fold_from to=high_d_v
meas dc static_fall_na min iin_na from=low_d_v to=$fold_to
meas dc low_d_na find iin_na when v(d)=low cross=1
meas dc high_d_na find iin_na when v(d)=high cross=1

* D at each turning point, read 0.01 nA short of it because meas gives no
* abscissa for a max or a min
let up_level_na = static_rise_na - 0.01
let down_level_na = static_fall_na + 0.01
set up_level = "$&up_level_na"
set down_level = "$&down_level_na"
meas dc up_turn_d find v(d) when iin_na=$up_level cross=1
meas dc down_turn_d find v(d) when iin_na=$down_level cross=last
let static_hysteresis_na = static_rise_na - static_fall_na
let static_centre_shift_na = (static_rise_na + static_fall_na) / 2 - $plain_trip
let rest_up_na = 0
if up_turn_d > low[0]
  let rest_up_na = static_rise_na - low_d_na
end
let rest_down_na = 0
if down_turn_d < high[0]
  let rest_down_na = high_d_na - static_fall_na
end
let up_turn_pct = 100 * up_turn_d / v(vdd)[0]
let down_turn_pct = 100 * down_turn_d / v(vdd)[0]
let static_rest_na = rest_up_na + rest_down_na
print static_hysteresis_na static_centre_shift_na up_turn_pct down_turn_pct static_rest_na
wrdata fold.dat iin_na v(d)

* ---------------------------------------------------------------------------
* Step run
* ---------------------------------------------------------------------------
* From 0.5 LSB under the rising trip: 0.5 LSB over it, 0.5 LSB under the
* falling trip, 2 nA over the rising trip, 2 nA under the falling trip. The
* levels come from the ramp run, so the deck is read again with them through
* alterparam and reset.
alterparam hold=1e15
alterparam start=$start
alterparam first=$first
alterparam second=$second
alterparam third=$third
alterparam fourth=$fourth
reset
tran 1n 28u 0 10n
let half = v(vdd) / 2
let low = 0.2 * v(vdd)
let high = 0.8 * v(vdd)
meas tran rise_half_lsb_at when v(d)=half rise=1 from=4u
meas tran fall_half_lsb_at when v(d)=half fall=1 from=10u
meas tran rise_2na_at when v(d)=half rise=1 from=16u
meas tran fall_2na_at when v(d)=half fall=1 from=22u
let rise_half_lsb_ns = (rise_half_lsb_at - 4u) * 1e9
let fall_half_lsb_ns = (fall_half_lsb_at - 10u) * 1e9
let rise_2na_ns = (rise_2na_at - 16u) * 1e9
let fall_2na_ns = (fall_2na_at - 22u) * 1e9
print rise_half_lsb_ns fall_half_lsb_ns rise_2na_ns fall_2na_ns

* distance of D from its rail at the end of each step
meas tran rise_half_lsb_end_v find v(d) at=9.9u
meas tran fall_half_lsb_end_v find v(d) at=15.9u
meas tran rise_2na_end_v find v(d) at=21.9u
meas tran fall_2na_end_v find v(d) at=27.9u
let rise_half_lsb_rail_mv = (v(vdd)[0] - rise_half_lsb_end_v) * 1e3
let fall_half_lsb_rail_mv = fall_half_lsb_end_v * 1e3
let rise_2na_rail_mv = (v(vdd)[0] - rise_2na_end_v) * 1e3
let fall_2na_rail_mv = fall_2na_end_v * 1e3
print rise_half_lsb_rail_mv fall_half_lsb_rail_mv rise_2na_rail_mv fall_2na_rail_mv

* decisions left between 20 and 80 % of VDD at the end of a 2 nA step
let resting_2na = 0
if rise_2na_end_v > low[0]
  if rise_2na_end_v < high[0]
    let resting_2na = resting_2na + 1
  end
end
if fall_2na_end_v > low[0]
  if fall_2na_end_v < high[0]
    let resting_2na = resting_2na + 1
  end
end
print resting_2na

* ---------------------------------------------------------------------------
* Line kick of one decision
* ---------------------------------------------------------------------------
* Peak movement of each line after a 0.5 LSB flip and after a 2 nA flip of
* the comparator under test, against the level 0.1 us before the step.
meas tran vbl_rest find v(vbl) at=3.9u
meas tran vbh_rest find v(vbh) at=3.9u
meas tran vbl_rest_2na find v(vbl) at=15.9u
meas tran vbh_rest_2na find v(vbh) at=15.9u
let vbl_dev = abs(v(vbl) - vbl_rest) * 1e3
let vbh_dev = abs(v(vbh) - vbh_rest) * 1e3
let vbl_dev_2na = abs(v(vbl) - vbl_rest_2na) * 1e3
let vbh_dev_2na = abs(v(vbh) - vbh_rest_2na) * 1e3
meas tran vbl_kick_mv max vbl_dev from=4u to=10u
meas tran vbh_kick_mv max vbh_dev from=4u to=10u
meas tran vbl_kick_late_mv find vbl_dev at=4.2u
meas tran vbh_kick_late_mv find vbh_dev at=4.2u
meas tran vbl_kick_2na_mv max vbl_dev_2na from=16u to=22u
meas tran vbh_kick_2na_mv max vbh_dev_2na from=16u to=22u
.endc
.end

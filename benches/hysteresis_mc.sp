* Yelquant comparator hysteresis mismatch bench
* ---------------------------------------------------------------------------
* hysteresis_mc.sp  Hysteresis and linear band of one mismatch sample
* ---------------------------------------------------------------------------
.options num_threads=1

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

* The open copy has a bias cell of its own, so that neither decision kicks
* the other's lines.
xbias    VDD VSS VBN VCN VCP VCG VBL VBH VBF VCPI bias_gen
xbiaso   VDD VSS VBN VCNO VCPO VCGO VBLO VBHO VBFO VCPIO bias_gen

* ---------------------------------------------------------------------------
* Comparator and its open copy
* ---------------------------------------------------------------------------
* The open copy is the comparator less its feedback current, and gives the
* linear band of the same sample's gain stage.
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

xcomp    VDD VSS N VBL VBH D DB comparator
cnode    N VSS 30f
xopen    VDD VSS NO VBLO VBHO DO DBO open_comparator
copen    NO VSS 30f

* D and DB each drive the gates of bit 5's five steering switches
.subckt steering_load D DB VSS
xload    VSS D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5
xloadb   VSS DB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5
.ends
xload    D DB VSS steering_load
xloado   DO DBO VSS steering_load

* ---------------------------------------------------------------------------
* Input, in nA, into both nodes
* ---------------------------------------------------------------------------
* -150 nA, up at 1 nA/us to +150 nA, and back down
vramp    WAVE 0 pwl(0 -150 5u -150 305u 150 310u 150 610u -150 615u -150)
gin      VSS N  WAVE 0 1n
gopen    VSS NO WAVE 0 1n

.control
tran 10n 615u 0 40n
let lsb = 500
let half = v(vdd) / 2
let low = 0.2 * v(vdd)
let high = 0.8 * v(vdd)

meas tran rise_na find v(wave) when v(d)=half rise=1 to=310u
meas tran fall_na find v(wave) when v(d)=half fall=1 from=310u
let hysteresis_na = rise_na - fall_na
let centre_na = (rise_na + fall_na) / 2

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
let open_trip_na = (open_rise_na + open_fall_na) / 2

let margin_over_band_na = hysteresis_na - band_na
let margin_under_step_na = lsb / 16 - hysteresis_na
print rise_na fall_na hysteresis_na centre_na open_trip_na
print band_na margin_over_band_na margin_under_step_na
.endc
.end

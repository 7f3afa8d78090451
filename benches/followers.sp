* Yelquant clamp line follower loop bench
* ---------------------------------------------------------------------------
* followers.sp  Return ratio of each clamp line follower
* ---------------------------------------------------------------------------
* yelquant.followers runs this deck on a copy of the bias cell whose two
* feedback gates are brought out as VBL_GATE and VBH_GATE.
.include bias_gen_open.spice
.options num_threads=1

vsupply  VSUP 0 {vdd}
rsupply  VSUP VDD 1
vss_tie  VSS 0 0

* Each loop is closed for DC through the inductor and driven for AC through
* the capacitor, at the feedback gate of its follower.
xbias    VDD VSS VBN VCN VCP VCG VBL VBH VBF VCPI VBL_GATE VBH_GATE bias_gen_open
lbreak_vbl  VBL VBL_GATE 1t
cinject_vbl VBL_GATE DRIVE_VBL 1
vdrive_vbl  DRIVE_VBL 0 dc 0 ac 1
lbreak_vbh  VBH VBH_GATE 1t
cinject_vbh VBH_GATE DRIVE_VBH 1
vdrive_vbh  DRIVE_VBH 0 dc 0 ac 0

* reference into forty cascoded units, as in the array
iref     VSUP VBN dc 10u
rref     VBN VSS 50meg
cref     VBN VSS 1p
xmrc     VBN VCN SR VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xmua     SR VBN SU VSS sky130_fd_pr__nfet_01v8 L=18 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=40 m=40
xmub     SU VBN VSS VSS sky130_fd_pr__nfet_01v8 L=18 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=40 m=40

* ---------------------------------------------------------------------------
* Clamp load
* ---------------------------------------------------------------------------
* three nodes on their high clamps and three on their low clamps, as in lines.sp
ihold5   VSS N5 dc 2u
ihold4   VSS N4 dc 2u
ihold3   VSS N3 dc 2u
ihold2   N2 VSS dc 2u
ihold1   N1 VSS dc 2u
ihold0   N0 VSS dc 2u
xcomp5   VDD VSS N5 VBL VBH D5 DB5 comparator
xcomp4   VDD VSS N4 VBL VBH D4 DB4 comparator
xcomp3   VDD VSS N3 VBL VBH D3 DB3 comparator
xcomp2   VDD VSS N2 VBL VBH D2 DB2 comparator
xcomp1   VDD VSS N1 VBL VBH D1 DB1 comparator
xcomp0   VDD VSS N0 VBL VBH D0 DB0 comparator
cwire_vbl VBL VSS 0.1p
cwire_vbh VBH VSS 0.1p

.control
set wr_singlescale
set wr_vecnames

* low clamp line
ac dec 40 1k 1g
let vbl_loop_gain = -v(vbl) / v(vbl_gate)
wrdata followers_vbl.dat vbl_loop_gain

* high clamp line
alter vdrive_vbl acmag=0
alter vdrive_vbh acmag=1
ac dec 40 1k 1g
let vbh_loop_gain = -v(vbh) / v(vbh_gate)
wrdata followers_vbh.dat vbh_loop_gain
.endc
.end

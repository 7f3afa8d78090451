* Yelquant input loop bench
* ---------------------------------------------------------------------------
* loop.sp  Return ratio of the input loop, opened at the follower gate
* ---------------------------------------------------------------------------
.options num_threads=1

vsupply  VSUP 0 {vdd}
rsupply  VSUP VDD 1
vss_tie  VSS 0 0
iref     VSUP IREF dc 10u
rref     IREF VSS 50meg
cref     IREF VSS 1p
iin_dc   IIN VSS dc {iin}
rin      IIN VSS 50meg
cin      IIN VSS 2p

* The loop is closed for DC through the inductor and driven for AC through
* the capacitor, at the follower gate.
lbreak   ND FG 1t
cinject  FG DRIVE 1
vdrive   DRIVE 0 dc 0 ac 1

* blocks of the core around the loop, at their own operating points
xbias    VDD VSS IREF VCN VCP VCG VBL VBH VBF VCPI bias_gen
xmirror  VDD VSS IIN ND FG VG N5 N4 N3 N2 N1 N0 VCP VBF VCG IP VSS VCPI input_mirror
xarray   VDD VSS IREF VCN ND IP N5 N4 N3 N2 N1 N0 S5 S4 S3 S2 S1 S0
+ D5 D4 D3 D2 D1 DB5 DB4 DB3 DB2 DB1 VSS VSS VSS VSS VSS VSS threshold_array
xcomp5   VDD VSS N5 VBL VBH D5 DB5 comparator
xcomp4   VDD VSS N4 VBL VBH D4 DB4 comparator
xcomp3   VDD VSS N3 VBL VBH D3 DB3 comparator
xcomp2   VDD VSS N2 VBL VBH D2 DB2 comparator
xcomp1   VDD VSS N1 VBL VBH D1 DB1 comparator
xcomp0   VDD VSS N0 VBL VBH D0 DB0 comparator
xtrim5   VSS IREF S5 VDD VSS VSS VSS trim_dac
xtrim4   VSS IREF S4 VDD VSS VSS VSS trim_dac
xtrim3   VSS IREF S3 VDD VSS VSS VSS trim_dac
xtrim2   VSS IREF S2 VDD VSS VSS VSS trim_dac
xtrim1   VSS IREF S1 VDD VSS VSS VSS trim_dac
xtrim0   VSS IREF S0 VDD VSS VSS VSS trim_dac

* wire load of the gate line; the array nets carry their extracted capacitance
cwire_vg VG   VSS 2p

.control
ac dec 40 1k 1g
let loop_gain = -v(nd) / v(fg)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_gain
.endc
.end

* Yelquant clamp line bench
* ---------------------------------------------------------------------------
* lines.sp  Clamp line levels, kick recovery and supply ripple
* ---------------------------------------------------------------------------
* The stress kicks put 0.24 pC on VBL and on VBH at once, both lines the
* same way. On the bias cell without followers this moved the lines by about
* 0.4 V, nine times the excursion seen in the converter. The node kicks carry
* the charge measured at tt when five lower nodes swing together (60 fC on
* VBL, 23 fC on VBH), which pulls both lines down when the nodes fall. The
* small kick (0.01 pC) stays in the followers' linear range and shows any
* ringing.
.options num_threads=1

.param kick=0.24p small=0.01p width=20n
.param node_vbl=60f node_vbh=23f
.param tdown=3u tup=7u tring=11u tnode=15u tnode_up=19u tend=23u

vsupply  VSUP 0 dc {vdd} ac 1
rsupply  VSUP VDD 1
vss_tie  VSS 0 0

* bias generator, its supply current measured
vbias    VDD VDDB 0
xbias    VDDB VSS VBN VCN VCP VCG VBL VBH VBF VCPI bias_gen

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
* Three nodes rest on their high clamps and three on their low clamps, each
* with 2 uA to spare, so the clamp gates load the lines as in a conversion.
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

* ---------------------------------------------------------------------------
* Kicks
* ---------------------------------------------------------------------------
* both lines down at tdown, up at tup, down by the small kick at tring, then
* down and up by the node charge at tnode and tnode_up
.param ikick={kick / width} ismall={small / width}
.param inode_vbl={node_vbl / width} inode_vbh={node_vbh / width}
ikbl     VBL VSS pwl(0 0 {tdown} 0 {tdown + 1n} {ikick} {tdown + width - 1n} {ikick}
+ {tdown + width} 0 {tup} 0 {tup + 1n} {-ikick} {tup + width - 1n} {-ikick} {tup + width} 0
+ {tring} 0 {tring + 1n} {ismall} {tring + width - 1n} {ismall} {tring + width} 0
+ {tnode} 0 {tnode + 1n} {inode_vbl} {tnode + width - 1n} {inode_vbl} {tnode + width} 0
+ {tnode_up} 0 {tnode_up + 1n} {-inode_vbl} {tnode_up + width - 1n} {-inode_vbl} {tnode_up + width} 0)
ikbh     VBH VSS pwl(0 0 {tdown} 0 {tdown + 1n} {ikick} {tdown + width - 1n} {ikick}
+ {tdown + width} 0 {tup} 0 {tup + 1n} {-ikick} {tup + width - 1n} {-ikick} {tup + width} 0
+ {tring} 0 {tring + 1n} {ismall} {tring + width - 1n} {ismall} {tring + width} 0
+ {tnode} 0 {tnode + 1n} {inode_vbh} {tnode + width - 1n} {inode_vbh} {tnode + width} 0
+ {tnode_up} 0 {tnode_up + 1n} {-inode_vbh} {tnode_up + width - 1n} {-inode_vbh} {tnode_up + width} 0)
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tring={tring}
.csparam tnode={tnode}
.csparam tnode_up={tnode_up}
.csparam tend={tend}

.control
* follower operating points
* The lower half of a unit stack works in triode, as in the array, so the
* tail of the VBL follower is judged by its upper half.
op
let mld_vds_v    = abs(@m.xbias.xmld.msky130_fd_pr__pfet_01v8_lvt[vds])
let mld_vdsat_v  = abs(@m.xbias.xmld.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mlo_vds_v    = abs(@m.xbias.xmlo.msky130_fd_pr__pfet_01v8_lvt[vds])
let mlo_vdsat_v  = abs(@m.xbias.xmlo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mli_vds_v    = abs(@m.xbias.xmli.msky130_fd_pr__nfet_01v8[vds])
let mli_vdsat_v  = abs(@m.xbias.xmli.msky130_fd_pr__nfet_01v8[vdsat])
let mlf_vds_v    = abs(@m.xbias.xmlf.msky130_fd_pr__nfet_01v8[vds])
let mlf_vdsat_v  = abs(@m.xbias.xmlf.msky130_fd_pr__nfet_01v8[vdsat])
let mlta_vds_v   = abs(@m.xbias.xmlta.msky130_fd_pr__nfet_01v8[vds])
let mlta_vdsat_v = abs(@m.xbias.xmlta.msky130_fd_pr__nfet_01v8[vdsat])
let mltb_vds_v   = abs(@m.xbias.xmltb.msky130_fd_pr__nfet_01v8[vds])
let mltb_vdsat_v = abs(@m.xbias.xmltb.msky130_fd_pr__nfet_01v8[vdsat])
let mhm_vds_v    = abs(@m.xbias.xmhm.msky130_fd_pr__pfet_01v8[vds])
let mhm_vdsat_v  = abs(@m.xbias.xmhm.msky130_fd_pr__pfet_01v8[vdsat])
let mht_vds_v    = abs(@m.xbias.xmht.msky130_fd_pr__pfet_01v8[vds])
let mht_vdsat_v  = abs(@m.xbias.xmht.msky130_fd_pr__pfet_01v8[vdsat])
let mhi_vds_v    = abs(@m.xbias.xmhi.msky130_fd_pr__pfet_01v8[vds])
let mhi_vdsat_v  = abs(@m.xbias.xmhi.msky130_fd_pr__pfet_01v8[vdsat])
let mhf_vds_v    = abs(@m.xbias.xmhf.msky130_fd_pr__pfet_01v8[vds])
let mhf_vdsat_v  = abs(@m.xbias.xmhf.msky130_fd_pr__pfet_01v8[vdsat])
let mhd_vds_v    = abs(@m.xbias.xmhd.msky130_fd_pr__nfet_01v8_lvt[vds])
let mhd_vdsat_v  = abs(@m.xbias.xmhd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mho_vds_v    = abs(@m.xbias.xmho.msky130_fd_pr__nfet_01v8_lvt[vds])
let mho_vdsat_v  = abs(@m.xbias.xmho.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print mld_vds_v mld_vdsat_v mlo_vds_v mlo_vdsat_v mli_vds_v mli_vdsat_v mlf_vds_v mlf_vdsat_v mlta_vds_v mlta_vdsat_v mltb_vds_v mltb_vdsat_v
print mhm_vds_v mhm_vdsat_v mht_vds_v mht_vdsat_v mhi_vds_v mhi_vdsat_v mhf_vds_v mhf_vdsat_v mhd_vds_v mhd_vdsat_v mho_vds_v mho_vdsat_v

tran 1n $&tend 0 5n

* levels just before the first kick
let tlevel = tdown - 0.1u
meas tran vbl_v find v(vbl) at=$&tlevel
meas tran vbh_v find v(vbh) at=$&tlevel
meas tran tr_v find v(xbias.tr) at=$&tlevel
meas tran bias_supply_a find i(vbias) at=$&tlevel
let bias_supply_ua = bias_supply_a * 1e6
print bias_supply_ua

* follower offsets from their references
meas tran vbl_ref_v find v(xbias.vbl_ref) at=$&tlevel
meas tran vbh_ref_v find v(xbias.vbh_ref) at=$&tlevel
let vbl_offset_mv = (vbl_v - vbl_ref_v) * 1e3
let vbh_offset_mv = (vbh_v - vbh_ref_v) * 1e3
print vbl_offset_mv vbh_offset_mv

* excursions from the level in mV, 0.2 us and 1.8 us after each kick starts
let tdown_late = tdown + 0.2u
let tdown_end = tdown + 1.8u
let tup_late = tup + 0.2u
let tup_end = tup + 1.8u
let vbl_mv = (v(vbl) - vbl_v) * 1e3
let vbh_mv = (v(vbh) - vbh_v) * 1e3
let tr_mv = (v(xbias.tr) - tr_v) * 1e3

meas tran vbl_down_peak_mv min vbl_mv from=$&tdown to=$&tup
meas tran vbl_down_late_mv find vbl_mv at=$&tdown_late
meas tran vbl_down_end_mv find vbl_mv at=$&tdown_end
meas tran vbl_up_peak_mv max vbl_mv from=$&tup to=$&tring
meas tran vbl_up_late_mv find vbl_mv at=$&tup_late
meas tran vbl_up_end_mv find vbl_mv at=$&tup_end

meas tran vbh_down_peak_mv min vbh_mv from=$&tdown to=$&tup
meas tran vbh_down_late_mv find vbh_mv at=$&tdown_late
meas tran vbh_down_end_mv find vbh_mv at=$&tdown_end
meas tran vbh_up_peak_mv max vbh_mv from=$&tup to=$&tring
meas tran vbh_up_late_mv find vbh_mv at=$&tup_late
meas tran vbh_up_end_mv find vbh_mv at=$&tup_end

meas tran tr_down_peak_mv min tr_mv from=$&tdown to=$&tup
meas tran tr_down_late_mv find tr_mv at=$&tdown_late
meas tran tr_down_end_mv find tr_mv at=$&tdown_end
meas tran tr_up_peak_mv max tr_mv from=$&tup to=$&tring
meas tran tr_up_late_mv find tr_mv at=$&tup_late
meas tran tr_up_end_mv find tr_mv at=$&tup_end

* settled figures, the larger magnitude of the two ends
let vbl_settled_mv = (abs(vbl_down_end_mv) + abs(vbl_up_end_mv) + abs(abs(vbl_down_end_mv) - abs(vbl_up_end_mv))) / 2
let vbh_settled_mv = (abs(vbh_down_end_mv) + abs(vbh_up_end_mv) + abs(abs(vbh_down_end_mv) - abs(vbh_up_end_mv))) / 2
print vbl_settled_mv vbh_settled_mv

* node kicks from the level before them, peak and level 0.3 us and 1.8 us
* after each starts
let tnode_level    = tnode - 0.1u
let tnode_latch    = tnode + 0.3u
let tnode_end      = tnode + 1.8u
let tnode_up_latch = tnode_up + 0.3u
let tnode_up_end   = tnode_up + 1.8u
meas tran vbl_node_v find v(vbl) at=$&tnode_level
meas tran vbh_node_v find v(vbh) at=$&tnode_level
let vbl_node_mv = (v(vbl) - vbl_node_v) * 1e3
let vbh_node_mv = (v(vbh) - vbh_node_v) * 1e3
meas tran vbl_node_down_peak_mv min vbl_node_mv from=$&tnode to=$&tnode_up
meas tran vbl_node_down_latch_mv find vbl_node_mv at=$&tnode_latch
meas tran vbl_node_down_end_mv find vbl_node_mv at=$&tnode_end
meas tran vbl_node_up_peak_mv max vbl_node_mv from=$&tnode_up to=$&tend
meas tran vbl_node_up_latch_mv find vbl_node_mv at=$&tnode_up_latch
meas tran vbl_node_up_end_mv find vbl_node_mv at=$&tnode_up_end
meas tran vbh_node_down_peak_mv min vbh_node_mv from=$&tnode to=$&tnode_up
meas tran vbh_node_down_latch_mv find vbh_node_mv at=$&tnode_latch
meas tran vbh_node_down_end_mv find vbh_node_mv at=$&tnode_end
meas tran vbh_node_up_peak_mv max vbh_node_mv from=$&tnode_up to=$&tend
meas tran vbh_node_up_latch_mv find vbh_node_mv at=$&tnode_up_latch
meas tran vbh_node_up_end_mv find vbh_node_mv at=$&tnode_up_end

* overshoot past the level after the small kick, in percent of its dip
let tring_level = tring - 0.1u
meas tran vbl_ring_level find vbl_mv at=$&tring_level
meas tran vbh_ring_level find vbh_mv at=$&tring_level
meas tran vbl_ring_dip min vbl_mv from=$&tring to=$&tnode
meas tran vbl_ring_over max vbl_mv from=$&tring to=$&tnode
meas tran vbh_ring_dip min vbh_mv from=$&tring to=$&tnode
meas tran vbh_ring_over max vbh_mv from=$&tring to=$&tnode
let vbl_ring_pct = 100 * (vbl_ring_over - vbl_ring_level) / (vbl_ring_level - vbl_ring_dip)
let vbh_ring_pct = 100 * (vbh_ring_over - vbh_ring_level) / (vbh_ring_level - vbh_ring_dip)
print vbl_ring_pct vbh_ring_pct

* supply ripple at 2 MHz across each clamp, in percent of the ripple
ac lin 1 2meg 2meg
let low_clamp_ripple_pct = mag(v(vbl) - v(xbias.tr)) * 100
let high_clamp_ripple_pct = mag(v(xbias.tr) - v(vbh)) * 100
print low_clamp_ripple_pct high_clamp_ripple_pct
.endc
.end

* Yelquant calibrated power-up
* ---------------------------------------------------------------------------
* calibrate.sp  Power-up with calibration, then every integer input
* ---------------------------------------------------------------------------
* The whole logic runs in Icarus, so the steps follow the analog core alone.
* KLU shortens the runs on the extracted array.
.options num_threads=1 klu
.include spice/yelquant_core.spice
.include spice/yelquant_top.spice
.include spice/yelquant_logic_cosim.spice
.include benches/sources.inc
.include benches/calibrate_steps.inc

* The supply and the reference are up from the start, since the startup bench
* covers the ramp. RST_N is released 60 us later, and the first step comes
* 10 us after the 120 cycles of calibration.
.param period=2u latch=1.8u release=60u

vsupply  VSUP 0 {vdd}
iref     VSUP IREF dc 10u
vclock   CLKS 0 pulse(0 {vdd} {latch - 0.5n} 1n 1n {period / 2} {period})
vreset   RST_N 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
vcal_en  CAL_EN 0 {vdd}

xdut VDD VSS IIN IREF CLK RST_N CAL_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_DONE yelquant_top

* register load, one sky130_fd_sc_hd input each
ccode5   CODE5    VSS 2f
ccode4   CODE4    VSS 2f
ccode3   CODE3    VSS 2f
ccode2   CODE2    VSS 2f
ccode1   CODE1    VSS 2f
ccode0   CODE0    VSS 2f
cdone    CAL_DONE VSS 2f

.control
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
+ v(iref) v(xdut.xcore.vcn) v(xdut.xcore.vcp) v(xdut.xcore.vg)
+ v(cal_done) v(xdut.cal)
+ v(xdut.trim5_3) v(xdut.trim5_2) v(xdut.trim5_1) v(xdut.trim5_0)
+ v(xdut.trim4_3) v(xdut.trim4_2) v(xdut.trim4_1) v(xdut.trim4_0)
+ v(xdut.trim3_3) v(xdut.trim3_2) v(xdut.trim3_1) v(xdut.trim3_0)
+ v(xdut.trim2_3) v(xdut.trim2_2) v(xdut.trim2_1) v(xdut.trim2_0)
+ v(xdut.trim1_3) v(xdut.trim1_2) v(xdut.trim1_1) v(xdut.trim1_0)
+ v(xdut.trim0_3) v(xdut.trim0_2) v(xdut.trim0_1) v(xdut.trim0_0)
* The simulator lowers trtol from 7 to 1 for any XSPICE device, which shortens
* every step of the analog core. Restore the default of the other benches.
set xtrtol=7
tran 20n 438u 0 100n

* calibration end, and each trim bit as left by the engine
* 0.8 V lies under half of the lowest supply, and a measure takes no vector
meas tran cal_done_at when v(cal_done)=0.8 rise=1
meas tran trim5_3 find v(xdut.trim5_3) at=430u
meas tran trim5_2 find v(xdut.trim5_2) at=430u
meas tran trim5_1 find v(xdut.trim5_1) at=430u
meas tran trim5_0 find v(xdut.trim5_0) at=430u
meas tran trim4_3 find v(xdut.trim4_3) at=430u
meas tran trim4_2 find v(xdut.trim4_2) at=430u
meas tran trim4_1 find v(xdut.trim4_1) at=430u
meas tran trim4_0 find v(xdut.trim4_0) at=430u
meas tran trim3_3 find v(xdut.trim3_3) at=430u
meas tran trim3_2 find v(xdut.trim3_2) at=430u
meas tran trim3_1 find v(xdut.trim3_1) at=430u
meas tran trim3_0 find v(xdut.trim3_0) at=430u
meas tran trim2_3 find v(xdut.trim2_3) at=430u
meas tran trim2_2 find v(xdut.trim2_2) at=430u
meas tran trim2_1 find v(xdut.trim2_1) at=430u
meas tran trim2_0 find v(xdut.trim2_0) at=430u
meas tran trim1_3 find v(xdut.trim1_3) at=430u
meas tran trim1_2 find v(xdut.trim1_2) at=430u
meas tran trim1_1 find v(xdut.trim1_1) at=430u
meas tran trim1_0 find v(xdut.trim1_0) at=430u
meas tran trim0_3 find v(xdut.trim0_3) at=430u
meas tran trim0_2 find v(xdut.trim0_2) at=430u
meas tran trim0_1 find v(xdut.trim0_1) at=430u
meas tran trim0_0 find v(xdut.trim0_0) at=430u

let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let d5 = v(xdut.d5)
let d4 = v(xdut.d4)
let d3 = v(xdut.d3)
let d2 = v(xdut.d2)
let d1 = v(xdut.d1)
let d0 = v(xdut.d0)
let vbn = v(iref)
let vcn = v(xdut.xcore.vcn)
let vcp = v(xdut.xcore.vcp)
let gate = v(xdut.xcore.vg)
set wr_singlescale
set wr_vecnames
wrdata convert.dat code5 code4 code3 code2 code1 code0 d5 d4 d3 d2 d1 d0 vbn vcn vcp gate
.endc
.end

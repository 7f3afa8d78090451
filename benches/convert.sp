* Yelquant convert bench
* ---------------------------------------------------------------------------
* convert.sp  Every integer input, latched 1.8 us after its step
* ---------------------------------------------------------------------------
* The output register runs in Icarus from its gate netlist (failure record
* 29), so the steps follow the analog core alone. KLU shortens the runs on the
* extracted array.
.options num_threads=1 klu
.include spice/yelquant_core.spice
.include spice/yelquant.spice
.include spice/yelquant_register_cosim.spice
.include benches/rig.inc
.include benches/convert_steps.inc

.param period=2u latch=1.8u start=6u

vsupply  VSUP 0 {vdd}
iref     VSUP IREF dc 10u

* latch edges at latch + n period, so reset is out before the first step
vclock   CLKS 0 pulse(0 {vdd} {latch - 0.5n} 1n 1n {period / 2} {period})
vreset   RST_N 0 pwl(0 0 1u 0 1.001u {vdd})

.control
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
+ v(iref) v(xdut.xcore.vcn) v(xdut.xcore.vcp) v(xdut.xcore.vg) v(iin)
* The bridges of the co-simulated register would cut the truncation
* tolerance to 1 for the whole circuit. The analog core keeps its default.
set xtrtol=7
tran 20n 134u 0 50n
rusage time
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
let pin = v(iin)
set wr_singlescale
set wr_vecnames
wrdata convert.dat code5 code4 code3 code2 code1 code0 d5 d4 d3 d2 d1 d0 vbn vcn vcp gate pin
.endc
.end

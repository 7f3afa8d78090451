* Yelquant convert bench
* ---------------------------------------------------------------------------
* convert.sp  Every integer input, latched 1.8 us after its step
* ---------------------------------------------------------------------------
.options num_threads=1
.include spice/yelquant_core.spice
.include spice/yelquant.spice
.include build/logic/yelquant_register.spice
.include benches/rig.inc
.include benches/convert_steps.inc

.param period=2u latch=1.8u start=6u

vsupply  VSUP 0 {vdd}
iref     VSUP IREF dc 10u

* latch edges at latch + n period, so reset is out before the first step
vclock   CLKS 0 pulse(0 {vdd} {latch - 0.5n} 1n 1n {period / 2} {period})
vreset   RST_N 0 pwl(0 0 1u 0 1.001u {vdd})

.control
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(iref) v(xdut.xcore.vg)
tran 20n 134u
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let vbn = v(iref)
let gate = v(xdut.xcore.vg)
set wr_singlescale
set wr_vecnames
wrdata convert.dat code5 code4 code3 code2 code1 code0 vbn gate
.endc
.end

* Yelquant supply ripple bench
* ---------------------------------------------------------------------------
* ripple.sp  Mid-scale codes with 50 mV at 2 MHz on the supply
* ---------------------------------------------------------------------------
* The output register runs in Icarus from its gate netlist (failure record
* 29), so the steps follow the analog core alone. KLU shortens the runs on the
* extracted array.
.options num_threads=1 klu
.include spice/yelquant_core.spice
.include spice/yelquant.spice
.include spice/yelquant_register_cosim.spice
.include benches/rig.inc

* The clock runs 1/16 of a ripple period slow, so that sixteen latch edges
* see sixteen phases of the 2 MHz ripple.
.param period=2.03125u latch=1.8u

vsupply  VSUP 0 sin({vdd} 50m 2meg)
iref     VSUP IREF dc 10u
iin_hold IIN VSS dc 16u

vclock   CLKS 0 pulse(0 {vdd} {latch - 0.5n} 1n 1n {period / 2} {period})
vreset   RST_N 0 pwl(0 0 1u 0 1.001u {vdd})

.control
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* The bridges of the co-simulated register would cut the truncation
* tolerance to 1 for the whole circuit. The analog core keeps its default.
set xtrtol=7
tran 20n 40.7u 0 50n
rusage time
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat code5 code4 code3 code2 code1 code0
.endc
.end

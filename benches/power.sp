* Yelquant power bench
* ---------------------------------------------------------------------------
* power.sp  Supply power at 32 LSB over ten conversions
* ---------------------------------------------------------------------------
* The register stays as its extracted kit cells here, so that their supply
* current counts. Steps are held to 10 ns and the trapezoidal method is damped
* slightly, since the cells rang under the trapezoidal rule (failure record
* 25). KLU shortens the runs on the extracted array.
.options num_threads=1 xmu=0.45 klu
.include spice/yelquant_core.spice
.include spice/yelquant.spice
.include build/logic/yelquant_register.spice
.include benches/rig.inc

.param period=2u latch=1.8u

vsupply  VSUP 0 {vdd}
iref     VSUP IREF dc 10u
iin_hold IIN VSS dc 16u

vclock   CLKS 0 pulse(0 {vdd} {latch - 0.5n} 1n 1n {period / 2} {period})
vreset   RST_N 0 pwl(0 0 1u 0 1.001u {vdd})

.control
save i(vsupply)
tran 10n 26u
let supply_current = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata power.dat supply_current
.endc
.end

* Yelquant near-threshold bench
* ---------------------------------------------------------------------------
* near.sp  Decisions at the transitions that the run finds
* ---------------------------------------------------------------------------
* yelquant.near runs this deck twice for each bit, with near_run.inc and
* near_register.spice written into the run's folder. The first run ramps the
* input through the transition with the clock held low, and the second steps
* and ramps the input around the transition that the first one found. The
* register's netlist is a copy whose Icarus image is linked into the folder,
* because ngspice lowers the case of a path in sim_args.
.options num_threads=1 klu
.include spice/yelquant_core.spice
.include spice/yelquant.spice
.include near_register.spice
.include benches/rig.inc

* supply, input, clock and run length
.include near_run.inc

iref     VSUP IREF dc 10u
vreset   RST_N 0 pwl(0 0 0.5u 0 0.501u {vdd})

.control
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
* The bridges of the co-simulated register would cut the truncation
* tolerance to 1 for the whole circuit. The analog core keeps its default.
set xtrtol=7
tran 20n $&stop 0 50n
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
set wr_singlescale
set wr_vecnames
wrdata near.dat code5 code4 code3 code2 code1 code0 d5 d4 d3 d2 d1 d0
.endc
.end

* Yelquant full-scale gain bench
* ---------------------------------------------------------------------------
* gain.sp  First and last transition currents from slow input ramps
* ---------------------------------------------------------------------------
* Each transition is read from a slow ramp of the input current in a
* transient run, not from a DC sweep. In the simulator's HSPICE-compatible
* mode a DC sweep searched for each point's operating point afresh, with gmin
* stepping on the extracted array, and took 10 to 15 minutes a corner
* (failure record 23); a ramp starts each point from the last. The ramps run
* at 0.5 nA/us, so a decision that lags the input by a microsecond moves a
* transition by 0.5 nA, against the 1.2 uA that the 4 % row allows at full
* scale.
.options num_threads=1 klu
.include spice/yelquant_core.spice

vsupply  VSUP 0 {vdd}
rsupply  VSUP VDD 1
vss_tie  VSS 0 0
iref     VSUP IREF dc 10u
rref     IREF VSS 50meg
iin_ramp IIN VSS pwl(0 0.01u 1.28m 0.65u)
rin      IIN VSS 50meg

rtrim_hi TRIM_HI VDD 100
rtrim_lo TRIM_LO VSS 100

xdut VDD VSS IIN IREF D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0
+ TRIM_HI TRIM_LO TRIM_LO TRIM_LO TRIM_HI TRIM_LO TRIM_LO TRIM_LO
+ TRIM_HI TRIM_LO TRIM_LO TRIM_LO TRIM_HI TRIM_LO TRIM_LO TRIM_LO
+ TRIM_HI TRIM_LO TRIM_LO TRIM_LO TRIM_HI TRIM_LO TRIM_LO TRIM_LO
+ TRIM_LO TRIM_LO TRIM_LO TRIM_LO TRIM_LO TRIM_LO TRIM_LO yelquant_core

.control
set wr_singlescale
set wr_vecnames

* 2 us steps, 1 nA of input a step, read between points

* first transition, 0 to 1, near 0.25 uA, with room for offset
tran 2u 1.28m 0 2u
let iin = 0.01u + time * 0.64u / 1.28m
let d0 = v(d0)
setscale iin
wrdata gain_low.dat d0

* last transition, 62 to 63, near 31.25 uA, with room for gain error
alter @iin_ramp[pwl] = [ 0 30.65u 2.4m 31.85u ]
tran 2u 2.4m 0 2u
let iin = 30.65u + time * 1.2u / 2.4m
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
setscale iin
wrdata gain_high.dat d0 d1 d2 d3 d4 d5
.endc
.end

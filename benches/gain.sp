* Yelquant full-scale gain bench
* ---------------------------------------------------------------------------
* gain.sp  First and last transition currents from DC sweeps
* ---------------------------------------------------------------------------
.options num_threads=1 klu
.include spice/yelquant_core.spice

vsupply  VSUP 0 {vdd}
rsupply  VSUP VDD 1
vss_tie  VSS 0 0
iref     VSUP IREF dc 10u
rref     IREF VSS 50meg
iin_dc   IIN VSS dc 0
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

* Steps of 10 nA and 20 nA, read between points, resolve the span to about
* 0.03 % against the 4 % row and keep the runs short on the extracted array.

* first transition, 0 to 1, near 0.25 uA, with room for offset
dc iin_dc 0.01u 0.65u 10n
let d0 = v(d0)
wrdata gain_low.dat d0

* last transition, 62 to 63, near 31.25 uA, with room for gain error
dc iin_dc 30.65u 31.85u 20n
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
wrdata gain_high.dat d0 d1 d2 d3 d4 d5
.endc
.end

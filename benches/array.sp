* Yelquant threshold array bench
* ---------------------------------------------------------------------------
* array.sp  Span of node 0 on the extracted array
* ---------------------------------------------------------------------------
* Every node is held at half the supply. The span is node 0 with bits 5 to 1
* steered in less node 0 with none, against 62 LSB of the reference.
.options num_threads=1 klu

vsupply  VDD 0 {vdd}
vss_tie  VSS 0 0

* reference: 10 uA into VBN, a real source with its resistance and capacitance
iref     VDD VBN dc 10u
rref     VBN VSS 50meg
cref     VBN VSS 1p

* cascode bias from a diode-connected long device, so it tracks the corner
icn      VDD VCN dc 2u
xmcn     VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sd=0 mult=1 m=1

* comparison nodes, input node and injection node held mid-window
vn0      N0 0 {0.5*vdd}
vn1      N1 0 {0.5*vdd}
vn2      N2 0 {0.5*vdd}
vn3      N3 0 {0.5*vdd}
vn4      N4 0 {0.5*vdd}
vn5      N5 0 {0.5*vdd}
vnd      ND 0 {0.5*vdd}
vip      IP 0 {0.5*vdd}

* decisions: SEL = 0 steers no weight, SEL = 1 all of bits 5 to 1
vsel     SEL 0 0
bdh      DH 0 v = v(VDD) * v(SEL)
bdl      DL 0 v = v(VDD) * (1 - v(SEL))
rd5      DH D5 100
rd4      DH D4 100
rd3      DH D3 100
rd2      DH D2 100
rd1      DH D1 100
rdb5     DL DB5 100
rdb4     DL DB4 100
rdb3     DL DB3 100
rdb2     DL DB2 100
rdb1     DL DB1 100

* no injection: every injection group dumps into VDD
rinj5    INJ5 VSS 100
rinj4    INJ4 VSS 100
rinj3    INJ3 VSS 100
rinj2    INJ2 VSS 100
rinj1    INJ1 VSS 100
rinj0    INJ0 VSS 100

xdut VDD VSS VBN VCN ND IP N5 N4 N3 N2 N1 N0 S5 S4 S3 S2 S1 S0 D5 D4 D3 D2 D1
+ DB5 DB4 DB3 DB2 DB1 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 threshold_array

.control
op
let i_none = -i(vn0)
alter vsel dc = 1
op
let i_all = -i(vn0)
let span_error_pct = 100 * ((i_all - op1.i_none) / (62 * 10e-6 / 20) - 1)
let i_none_ua = op1.i_none * 1e6
let i_all_ua = i_all * 1e6
print i_none_ua i_all_ua
print span_error_pct
.endc
.end

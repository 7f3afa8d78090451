v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen} -300 -960 0 0 0.6 0.6 {}
T {cascode, clamp and follower biases from VBN} -300 -900 0 0 0.3 0.3 {}
T {master current} -60 -800 0 0 0.3 0.3 {}
T {NMOS cascode line} 900 -800 0 0 0.3 0.3 {}
T {common-gate line} 1860 -800 0 0 0.3 0.3 {}
T {follower sink gate} 2820 -800 0 0 0.3 0.3 {}
T {PMOS cascode line} 3300 -800 0 0 0.3 0.3 {}
T {clamp line references} 4260 -800 0 0 0.3 0.3 {}
T {The replicas have the sizes of the comparators' first
inverter and clamps, so the clamp lines track their trip point.} 4260 -760 0 0 0.2 0.2 {}
T {2/4
mirror master, long for
matching of the 2 uA copies} 190 -568 0 0 0.2 0.2 {}
T {10/10
0.8 pF to VDD, so every PMOS
mirror holds its current
through supply ripple} 670 -568 0 0 0.2 0.2 {}
T {8 x 1.2/18
eight array units, 2 uA,
upper half of the stack} 190 472 0 0 0.2 0.2 {}
T {8 x 1.2/18
lower half of the unit stack} 190 572 0 0 0.2 0.2 {}
T {2/4
2 uA into the cascode
gate diode} 1150 -568 0 0 0.2 0.2 {}
T {1.6/20
weak diode, cascode sources
one overdrive above the
units' saturation} 1150 -368 0 0 0.2 0.2 {}
T {20/10
1.6 pF, holds the line
against steering charge} 1630 -368 0 0 0.2 0.2 {}
T {2/4
2 uA into the common-gate
diode} 2110 -568 0 0 0.2 0.2 {}
T {1/20
same diode as the
cascode line} 2110 -368 0 0 0.2 0.2 {}
T {40/10
3.2 pF, keeps the line
quiet against VSS} 2590 -368 0 0 0.2 0.2 {}
T {4/4
4 uA, one twentieth of the
80 uA follower sink} 3070 -568 0 0 0.2 0.2 {}
T {2/1
diode of the follower sink,
same length} 3070 -368 0 0 0.2 0.2 {}
T {1/3
overdrive about 0.3 V above
the cascodes', which sets the
copies' drain-source voltage} 3550 -568 0 0 0.2 0.2 {}
T {10/10
0.8 pF to VDD, so the line
follows supply ripple} 4030 -568 0 0 0.2 0.2 {}
T {8 x 1.2/18
eight units, 2 uA} 3550 472 0 0 0.2 0.2 {}
T {8 x 1.2/18
lower half of the unit stack} 3550 572 0 0 0.2 0.2 {}
T {1/4
mirror of the 62 nA} 4510 -568 0 0 0.2 0.2 {}
T {8 x 1.2/18 in series
eight unit halves, 62 nA
for the low clamp replica} 4510 -128 0 0 0.2 0.2 {}
T {1/4
62 nA into the low clamp
replica} 4990 -568 0 0 0.2 0.2 {}
T {12/1
low clamp replica, 62 nA
with its source at the
trip point} 4990 -418 0 0 0.2 0.2 {}
T {25/25
1.25 pF to the trip replica,
which holds the reference to
the trip point through ripple} 5390 -440 0 0 0.2 0.2 {}
T {0.6/1
first inverter replica, input
tied to output at the trip
point} 5870 -568 0 0 0.2 0.2 {}
T {0.42/1.5
first inverter replica} 5870 -228 0 0 0.2 0.2 {}
T {25/25
1.25 pF to the trip replica,
as the low clamp reference} 6180 -160 0 0 0.2 0.2 {}
T {24/1
high clamp replica, 62 nA
with its source at the
trip point} 6750 -278 0 0 0.2 0.2 {}
T {8 x 1.2/18 in series
eight unit halves, 62 nA through
the high clamp replica} 6750 -128 0 0 0.2 0.2 {}
T {clamp line followers} 7200 -800 0 0 0.3 0.3 {}
T {The comparators' clamp gates load only these outputs. A kick reaches
the trip replica through the input pairs alone, at a tenth of its size.} 7200 -760 0 0 0.2 0.2 {}
T {16/4 lvt
low threshold, so the diode
leaves the input pair room
at 1.62 V and VBL 1.39 V} 7630 -568 0 0 0.2 0.2 {}
T {16/4 lvt
mirror output, drives VBL} 8110 -608 0 0 0.2 0.2 {}
T {16/2
weak inversion at 1 uA, and
2 um long to hold the offset
from unequal drain voltages
to a few mV} 7630 -328 0 0 0.2 0.2 {}
T {16/2
feedback half of the pair} 8010 -268 0 0 0.2 0.2 {}
T {8 x 1.2/18
eight array units, 2 uA tail} 7890 472 0 0 0.2 0.2 {}
T {8 x 1.2/18
lower half of the unit stack} 7890 572 0 0 0.2 0.2 {}
T {33/33 and 36/36
2.2 pF to VDD and 2.6 pF to VSS,
so the line follows the trip
replica's share of 2 MHz supply
ripple at tt (not at ss) and
holds the clamp charge} 8200 -380 0 0 0.2 0.2 {}
T {16/4
2 uA tail from its own master;
0.1 V across it at ff, 1.62 V,
125 C, under its 0.14 V vdsat} 8950 -568 0 0 0.2 0.2 {}
T {16/2
regular threshold, so the
pair drains stay above the
load diode at every corner} 8730 -248 0 0 0.2 0.2 {}
T {16/2
feedback half of the pair} 9210 -268 0 0 0.2 0.2 {}
T {20/4 lvt
weak inversion, so the output
half keeps its share with VBH
at 0.07 V (ss, -40 C)} 8710 150 0 0 0.2 0.2 {}
T {20/4 lvt
mirror output, drives VBH} 9190 150 0 0 0.2 0.2 {}
T {32/32 and 38/38
2.0 pF to VDD and
2.9 pF to VSS, as for VBL} 9430 40 0 0 0.2 0.2 {}
T {8/4
tail master at 1 uA,
its overdrive low, so
the 16/4 tail is in
saturation at 0.22 V} 8180 298 0 0 0.2 0.2 {}
T {4 x 1.2/18
four array units,
1 uA} 8180 472 0 0 0.2 0.2 {}
T {4 x 1.2/18
lower half of
the unit stack} 8180 572 0 0 0.2 0.2 {}
T {input cascode line} 3300 820 0 0 0.3 0.3 {}
T {0.5/3 lvt
the PMOS cascode diode at half
width and half current, so the
input cascode sits as the copies'} 3550 932 0 0 0.2 0.2 {}
T {10/10
0.8 pF to VDD, so the line
follows supply ripple} 4030 932 0 0 0.2 0.2 {}
T {4 x 1.2/18
four units, 1 uA} 3550 1172 0 0 0.2 0.2 {}
T {4 x 1.2/18
lower half of the unit stack} 3550 1272 0 0 0.2 0.2 {}
C {iopin.sym} -300 -700 0 1 {name=p0 lab=VDD}
C {iopin.sym} -300 740 0 1 {name=p1 lab=VSS}
C {ipin.sym} -300 680 0 0 {name=p2 lab=VBN}
C {opin.sym} 9760 -460 0 0 {name=p3 lab=VCN}
C {opin.sym} 9760 -400 0 0 {name=p4 lab=VCP}
C {opin.sym} 9760 -340 0 0 {name=p5 lab=VCG}
C {opin.sym} 9760 -280 0 0 {name=p6 lab=VBL}
C {opin.sym} 9760 -160 0 0 {name=p7 lab=VBH}
C {opin.sym} 9760 -100 0 0 {name=p8 lab=VBF}
C {opin.sym} 9760 -40 0 0 {name=p9 lab=VCPI}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MPB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -540 0 0 {name=MCAPB L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MRA L=18 W=1.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MRB L=18 W=1.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -540 0 0 {name=MPCN L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -340 0 0 {name=MCN L=20 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -340 0 0 {name=MCAPN L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -540 0 0 {name=MPCG L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -340 0 0 {name=MCGD L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=MCAPG L=10 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -540 0 0 {name=MPBF L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -340 0 0 {name=MBF L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -540 0 0 {name=MCP L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -540 0 0 {name=MCAPP L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 500 0 0 {name=MRPA L=18 W=1.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 600 0 0 {name=MRPB L=18 W=1.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4320 -540 0 0 {name=MPL L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -100 0 0 {name=MSL0 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 0 0 0 {name=MSL1 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 100 0 0 {name=MSL2 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 200 0 0 {name=MSL3 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 300 0 0 {name=MSL4 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 400 0 0 {name=MSL5 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 500 0 0 {name=MSL6 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 600 0 0 {name=MSL7 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -540 0 0 {name=MPLB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -390 0 0 {name=MBLR L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5280 -410 0 0 {name=CBL model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5680 -540 0 0 {name=MTP L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 -200 0 0 {name=MTN L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6160 -250 2 1 {name=CBH model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6560 -250 0 0 {name=MBHR L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 -100 0 0 {name=MSH0 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 0 0 0 {name=MSH1 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 100 0 0 {name=MSH2 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 200 0 0 {name=MSH3 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 300 0 0 {name=MSH4 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 400 0 0 {name=MSH5 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 500 0 0 {name=MSH6 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 600 0 0 {name=MSH7 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9640 -460 0 0 {name=l1 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 9640 -400 0 0 {name=l2 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 9640 -340 0 0 {name=l3 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 9640 -280 0 0 {name=l4 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 9640 -100 0 0 {name=l5 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 120 -540 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -540 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 20 550 0 1 {name=l8 sig_type=std_logic lab=RMA}
C {lab_wire.sym} 20 -300 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1080 -540 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -340 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -440 0 1 {name=l12 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1560 -340 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 -540 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 -340 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 -440 0 1 {name=l16 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 2520 -340 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000 -540 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 -340 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000 -440 0 1 {name=l20 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 3480 -540 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 -540 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3380 550 0 1 {name=l23 sig_type=std_logic lab=RPA}
C {lab_pin.sym} 3480 -400 0 1 {name=l24 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 4440 -540 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 4340 -50 0 1 {name=l26 sig_type=std_logic lab=XL1}
C {lab_wire.sym} 4340 50 0 1 {name=l27 sig_type=std_logic lab=XL2}
C {lab_wire.sym} 4340 150 0 1 {name=l28 sig_type=std_logic lab=XL3}
C {lab_wire.sym} 4340 250 0 1 {name=l29 sig_type=std_logic lab=XL4}
C {lab_wire.sym} 4340 350 0 1 {name=l30 sig_type=std_logic lab=XL5}
C {lab_wire.sym} 4340 450 0 1 {name=l31 sig_type=std_logic lab=XL6}
C {lab_wire.sym} 4340 550 0 1 {name=l32 sig_type=std_logic lab=XL7}
C {lab_wire.sym} 4340 -300 0 1 {name=l33 sig_type=std_logic lab=PL}
C {lab_pin.sym} 4920 -540 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 -390 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 -480 0 1 {name=l36 sig_type=std_logic lab=VBL_REF}
C {lab_pin.sym} 5800 -540 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5800 -200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5080 -360 0 1 {name=l39 sig_type=std_logic lab=TR}
C {lab_pin.sym} 6680 -250 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 6580 -50 0 1 {name=l41 sig_type=std_logic lab=XH1}
C {lab_wire.sym} 6580 50 0 1 {name=l42 sig_type=std_logic lab=XH2}
C {lab_wire.sym} 6580 150 0 1 {name=l43 sig_type=std_logic lab=XH3}
C {lab_wire.sym} 6580 250 0 1 {name=l44 sig_type=std_logic lab=XH4}
C {lab_wire.sym} 6580 350 0 1 {name=l45 sig_type=std_logic lab=XH5}
C {lab_wire.sym} 6580 450 0 1 {name=l46 sig_type=std_logic lab=XH6}
C {lab_wire.sym} 6580 550 0 1 {name=l47 sig_type=std_logic lab=XH7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7440 -540 0 0 {name=MLD L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7920 -540 0 0 {name=MLO L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7440 -300 0 0 {name=MLI L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7920 -300 0 0 {name=MLF L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7680 500 0 0 {name=MLTA L=18 W=1.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7680 600 0 0 {name=MLTB L=18 W=1.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8160 -480 0 0 {name=CLP model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8160 -360 0 0 {name=CLN model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8880 -540 0 0 {name=MHT L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8640 -300 0 0 {name=MHI L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 9120 -300 0 0 {name=MHF L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8640 100 0 0 {name=MHD L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9120 100 0 0 {name=MHO L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9380 -100 0 0 {name=CHP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9380 60 0 0 {name=CHN model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 6680 -160 0 1 {name=l49 sig_type=std_logic lab=VBH_REF}
C {lab_pin.sym} 7560 -540 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8040 -540 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7340 -300 0 0 {name=l52 sig_type=std_logic lab=VBL_REF}
C {lab_pin.sym} 7560 -300 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8040 -300 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 7460 -420 0 1 {name=l55 sig_type=std_logic lab=LD}
C {lab_wire.sym} 7700 -100 0 1 {name=l56 sig_type=std_logic lab=LT}
C {lab_wire.sym} 7700 550 0 1 {name=l57 sig_type=std_logic lab=LTM}
C {lab_pin.sym} 8300 -420 0 1 {name=l58 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 9000 -540 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8800 -540 0 0 {name=l60 sig_type=std_logic lab=HM}
C {lab_pin.sym} 8540 -300 0 0 {name=l61 sig_type=std_logic lab=VBH_REF}
C {lab_pin.sym} 8760 -300 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9240 -300 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 8900 -460 0 1 {name=l64 sig_type=std_logic lab=HT}
C {lab_wire.sym} 8660 -100 0 1 {name=l65 sig_type=std_logic lab=HD}
C {lab_pin.sym} 8760 100 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9240 100 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9480 -20 0 1 {name=l68 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 9640 -160 0 0 {name=l69 sig_type=std_logic lab=VBH}
C {sky130_fd_pr/pfet_01v8.sym} 8420 380 0 0 {name=MHM L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8420 500 0 0 {name=MHSA L=18 W=1.2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8420 600 0 0 {name=MHSB L=18 W=1.2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8440 320 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8520 380 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 8440 450 0 1 {name=l73 sig_type=std_logic lab=HM}
C {lab_wire.sym} 8440 550 0 1 {name=l74 sig_type=std_logic lab=HSM}
N 9640 -460 9760 -460 {lab=VCN}
N 9640 -400 9760 -400 {lab=VCP}
N 9640 -340 9760 -340 {lab=VCG}
N 9640 -280 9760 -280 {lab=VBL}
N 9640 -100 9760 -100 {lab=VBF}
N 20 -570 20 -700 {lab=VDD}
N 20 -540 120 -540 {lab=VDD}
N -20 -540 -40 -540 {lab=PB}
N -40 -540 -40 -480 {lab=PB}
N -40 -480 20 -480 {lab=PB}
N 500 -570 500 -700 {lab=VDD}
N 500 -540 600 -540 {lab=VDD}
N 500 -510 600 -510 {lab=VDD}
N 600 -510 600 -540 {lab=VDD}
N 460 -540 440 -540 {lab=PB}
N 440 -540 440 -620 {lab=PB}
N -20 500 -60 500 {lab=VBN}
N 20 500 120 500 {lab=VSS}
N 20 530 20 550 {lab=RMA}
N 20 550 20 570 {lab=RMA}
N -20 600 -60 600 {lab=VBN}
N 20 600 120 600 {lab=VSS}
N -60 500 -60 600 {lab=VBN}
N -60 600 -60 680 {lab=VBN}
N 120 500 120 600 {lab=VSS}
N 120 600 120 740 {lab=VSS}
N 20 630 20 740 {lab=VSS}
N 20 -510 20 -480 {lab=PB}
N 20 -480 20 -300 {lab=PB}
N 20 -300 20 470 {lab=PB}
N -40 -620 440 -620 {lab=PB}
N 440 -620 920 -620 {lab=PB}
N 920 -620 1880 -620 {lab=PB}
N 1880 -620 2840 -620 {lab=PB}
N -40 -620 -40 -540 {lab=PB}
N 980 -570 980 -700 {lab=VDD}
N 980 -540 1080 -540 {lab=VDD}
N 940 -540 920 -540 {lab=PB}
N 920 -540 920 -620 {lab=PB}
N 980 -310 980 740 {lab=VSS}
N 980 -340 1080 -340 {lab=VSS}
N 940 -340 920 -340 {lab=VCN}
N 920 -340 920 -410 {lab=VCN}
N 920 -410 980 -410 {lab=VCN}
N 980 -510 980 -480 {lab=VCN}
N 980 -480 980 -440 {lab=VCN}
N 980 -440 980 -410 {lab=VCN}
N 980 -410 980 -370 {lab=VCN}
N 980 -440 1080 -440 {lab=VCN}
N 1460 -310 1460 740 {lab=VSS}
N 1460 -340 1560 -340 {lab=VSS}
N 1460 -370 1560 -370 {lab=VSS}
N 1560 -370 1560 -340 {lab=VSS}
N 1420 -340 1400 -340 {lab=VCN}
N 1400 -340 1400 -480 {lab=VCN}
N 1400 -480 980 -480 {lab=VCN}
N 1940 -570 1940 -700 {lab=VDD}
N 1940 -540 2040 -540 {lab=VDD}
N 1900 -540 1880 -540 {lab=PB}
N 1880 -540 1880 -620 {lab=PB}
N 1940 -310 1940 740 {lab=VSS}
N 1940 -340 2040 -340 {lab=VSS}
N 1900 -340 1880 -340 {lab=VCG}
N 1880 -340 1880 -410 {lab=VCG}
N 1880 -410 1940 -410 {lab=VCG}
N 1940 -510 1940 -480 {lab=VCG}
N 1940 -480 1940 -440 {lab=VCG}
N 1940 -440 1940 -410 {lab=VCG}
N 1940 -410 1940 -370 {lab=VCG}
N 1940 -440 2040 -440 {lab=VCG}
N 2420 -310 2420 740 {lab=VSS}
N 2420 -340 2520 -340 {lab=VSS}
N 2420 -370 2520 -370 {lab=VSS}
N 2520 -370 2520 -340 {lab=VSS}
N 2380 -340 2360 -340 {lab=VCG}
N 2360 -340 2360 -480 {lab=VCG}
N 2360 -480 1940 -480 {lab=VCG}
N 2900 -570 2900 -700 {lab=VDD}
N 2900 -540 3000 -540 {lab=VDD}
N 2860 -540 2840 -540 {lab=PB}
N 2840 -540 2840 -620 {lab=PB}
N 2900 -310 2900 740 {lab=VSS}
N 2900 -340 3000 -340 {lab=VSS}
N 2860 -340 2840 -340 {lab=VBF}
N 2840 -340 2840 -410 {lab=VBF}
N 2840 -410 2900 -410 {lab=VBF}
N 2900 -510 2900 -480 {lab=VBF}
N 2900 -480 2900 -440 {lab=VBF}
N 2900 -440 2900 -410 {lab=VBF}
N 2900 -410 2900 -370 {lab=VBF}
N 2900 -440 3000 -440 {lab=VBF}
N 3380 -570 3380 -700 {lab=VDD}
N 3380 -540 3480 -540 {lab=VDD}
N 3340 -540 3320 -540 {lab=VCP}
N 3320 -540 3320 -480 {lab=VCP}
N 3320 -480 3380 -480 {lab=VCP}
N 3860 -570 3860 -700 {lab=VDD}
N 3860 -540 3960 -540 {lab=VDD}
N 3860 -510 3960 -510 {lab=VDD}
N 3960 -510 3960 -540 {lab=VDD}
N 3820 -540 3800 -540 {lab=VCP}
N 3800 -540 3800 -450 {lab=VCP}
N 3800 -450 3380 -450 {lab=VCP}
N 3340 500 3300 500 {lab=VBN}
N 3380 500 3480 500 {lab=VSS}
N 3380 530 3380 550 {lab=RPA}
N 3380 550 3380 570 {lab=RPA}
N 3340 600 3300 600 {lab=VBN}
N 3380 600 3480 600 {lab=VSS}
N 3300 500 3300 600 {lab=VBN}
N 3300 600 3300 680 {lab=VBN}
N 3480 500 3480 600 {lab=VSS}
N 3480 600 3480 740 {lab=VSS}
N 3380 630 3380 740 {lab=VSS}
N 3380 -510 3380 -480 {lab=VCP}
N 3380 -480 3380 -450 {lab=VCP}
N 3380 -450 3380 -400 {lab=VCP}
N 3380 -400 3380 470 {lab=VCP}
N 3380 -400 3480 -400 {lab=VCP}
N 4340 -570 4340 -700 {lab=VDD}
N 4340 -540 4440 -540 {lab=VDD}
N 4300 -540 4280 -540 {lab=PL}
N 4280 -540 4280 -480 {lab=PL}
N 4280 -480 4340 -480 {lab=PL}
N 4280 -540 4280 -620 {lab=PL}
N 4300 -100 4260 -100 {lab=VBN}
N 4340 -100 4440 -100 {lab=VSS}
N 4340 -70 4340 -50 {lab=XL1}
N 4340 -50 4340 -30 {lab=XL1}
N 4300 0 4260 0 {lab=VBN}
N 4340 0 4440 0 {lab=VSS}
N 4340 30 4340 50 {lab=XL2}
N 4340 50 4340 70 {lab=XL2}
N 4300 100 4260 100 {lab=VBN}
N 4340 100 4440 100 {lab=VSS}
N 4340 130 4340 150 {lab=XL3}
N 4340 150 4340 170 {lab=XL3}
N 4300 200 4260 200 {lab=VBN}
N 4340 200 4440 200 {lab=VSS}
N 4340 230 4340 250 {lab=XL4}
N 4340 250 4340 270 {lab=XL4}
N 4300 300 4260 300 {lab=VBN}
N 4340 300 4440 300 {lab=VSS}
N 4340 330 4340 350 {lab=XL5}
N 4340 350 4340 370 {lab=XL5}
N 4300 400 4260 400 {lab=VBN}
N 4340 400 4440 400 {lab=VSS}
N 4340 430 4340 450 {lab=XL6}
N 4340 450 4340 470 {lab=XL6}
N 4300 500 4260 500 {lab=VBN}
N 4340 500 4440 500 {lab=VSS}
N 4340 530 4340 550 {lab=XL7}
N 4340 550 4340 570 {lab=XL7}
N 4300 600 4260 600 {lab=VBN}
N 4340 600 4440 600 {lab=VSS}
N 4260 -100 4260 0 {lab=VBN}
N 4260 0 4260 100 {lab=VBN}
N 4260 100 4260 200 {lab=VBN}
N 4260 200 4260 300 {lab=VBN}
N 4260 300 4260 400 {lab=VBN}
N 4260 400 4260 500 {lab=VBN}
N 4260 500 4260 600 {lab=VBN}
N 4260 600 4260 680 {lab=VBN}
N 4440 -100 4440 0 {lab=VSS}
N 4440 0 4440 100 {lab=VSS}
N 4440 100 4440 200 {lab=VSS}
N 4440 200 4440 300 {lab=VSS}
N 4440 300 4440 400 {lab=VSS}
N 4440 400 4440 500 {lab=VSS}
N 4440 500 4440 600 {lab=VSS}
N 4440 600 4440 740 {lab=VSS}
N 4340 630 4340 740 {lab=VSS}
N 4340 -510 4340 -480 {lab=PL}
N 4340 -480 4340 -300 {lab=PL}
N 4340 -300 4340 -130 {lab=PL}
N 4280 -620 4760 -620 {lab=PL}
N 4820 -570 4820 -700 {lab=VDD}
N 4820 -540 4920 -540 {lab=VDD}
N 4780 -540 4760 -540 {lab=PL}
N 4760 -540 4760 -620 {lab=PL}
N 4820 -390 4920 -390 {lab=VSS}
N 4820 -510 4820 -480 {lab=VBL_REF}
N 4820 -480 4820 -450 {lab=VBL_REF}
N 4820 -450 4820 -420 {lab=VBL_REF}
N 4780 -390 4760 -390 {lab=VBL_REF}
N 4760 -390 4760 -450 {lab=VBL_REF}
N 4760 -450 4820 -450 {lab=VBL_REF}
N 4820 -480 5280 -480 {lab=VBL_REF}
N 5280 -480 5380 -480 {lab=VBL_REF}
N 5280 -480 5280 -440 {lab=VBL_REF}
N 5700 -570 5700 -700 {lab=VDD}
N 5700 -540 5800 -540 {lab=VDD}
N 5700 -170 5700 740 {lab=VSS}
N 5700 -200 5800 -200 {lab=VSS}
N 5660 -540 5640 -540 {lab=TR}
N 5640 -540 5640 -360 {lab=TR}
N 5640 -360 5640 -320 {lab=TR}
N 5640 -320 5640 -200 {lab=TR}
N 5640 -200 5660 -200 {lab=TR}
N 5700 -510 5700 -320 {lab=TR}
N 5700 -320 5700 -280 {lab=TR}
N 5700 -280 5700 -230 {lab=TR}
N 5640 -320 5700 -320 {lab=TR}
N 4820 -360 5080 -360 {lab=TR}
N 5080 -360 5280 -360 {lab=TR}
N 5280 -360 5640 -360 {lab=TR}
N 5280 -380 5280 -360 {lab=TR}
N 5700 -280 6160 -280 {lab=TR}
N 6160 -280 6580 -280 {lab=TR}
N 6580 -250 6680 -250 {lab=VDD}
N 6540 -250 6520 -250 {lab=VBH_REF}
N 6520 -250 6520 -200 {lab=VBH_REF}
N 6520 -200 6580 -200 {lab=VBH_REF}
N 6580 -220 6580 -200 {lab=VBH_REF}
N 6580 -200 6580 -180 {lab=VBH_REF}
N 6580 -180 6580 -160 {lab=VBH_REF}
N 6580 -160 6580 -130 {lab=VBH_REF}
N 6160 -220 6160 -180 {lab=VBH_REF}
N 6160 -180 6580 -180 {lab=VBH_REF}
N 6580 -160 6680 -160 {lab=VBH_REF}
N 6540 -100 6500 -100 {lab=VBN}
N 6580 -100 6680 -100 {lab=VSS}
N 6580 -70 6580 -50 {lab=XH1}
N 6580 -50 6580 -30 {lab=XH1}
N 6540 0 6500 0 {lab=VBN}
N 6580 0 6680 0 {lab=VSS}
N 6580 30 6580 50 {lab=XH2}
N 6580 50 6580 70 {lab=XH2}
N 6540 100 6500 100 {lab=VBN}
N 6580 100 6680 100 {lab=VSS}
N 6580 130 6580 150 {lab=XH3}
N 6580 150 6580 170 {lab=XH3}
N 6540 200 6500 200 {lab=VBN}
N 6580 200 6680 200 {lab=VSS}
N 6580 230 6580 250 {lab=XH4}
N 6580 250 6580 270 {lab=XH4}
N 6540 300 6500 300 {lab=VBN}
N 6580 300 6680 300 {lab=VSS}
N 6580 330 6580 350 {lab=XH5}
N 6580 350 6580 370 {lab=XH5}
N 6540 400 6500 400 {lab=VBN}
N 6580 400 6680 400 {lab=VSS}
N 6580 430 6580 450 {lab=XH6}
N 6580 450 6580 470 {lab=XH6}
N 6540 500 6500 500 {lab=VBN}
N 6580 500 6680 500 {lab=VSS}
N 6580 530 6580 550 {lab=XH7}
N 6580 550 6580 570 {lab=XH7}
N 6540 600 6500 600 {lab=VBN}
N 6580 600 6680 600 {lab=VSS}
N 6500 -100 6500 0 {lab=VBN}
N 6500 0 6500 100 {lab=VBN}
N 6500 100 6500 200 {lab=VBN}
N 6500 200 6500 300 {lab=VBN}
N 6500 300 6500 400 {lab=VBN}
N 6500 400 6500 500 {lab=VBN}
N 6500 500 6500 600 {lab=VBN}
N 6500 600 6500 680 {lab=VBN}
N 6680 -100 6680 0 {lab=VSS}
N 6680 0 6680 100 {lab=VSS}
N 6680 100 6680 200 {lab=VSS}
N 6680 200 6680 300 {lab=VSS}
N 6680 300 6680 400 {lab=VSS}
N 6680 400 6680 500 {lab=VSS}
N 6680 500 6680 600 {lab=VSS}
N 6680 600 6680 740 {lab=VSS}
N 6580 630 6580 740 {lab=VSS}
N -300 -700 20 -700 {lab=VDD}
N 20 -700 500 -700 {lab=VDD}
N 500 -700 980 -700 {lab=VDD}
N 980 -700 1940 -700 {lab=VDD}
N 1940 -700 2900 -700 {lab=VDD}
N 2900 -700 3380 -700 {lab=VDD}
N 3380 -700 3860 -700 {lab=VDD}
N 3860 -700 4340 -700 {lab=VDD}
N 4340 -700 4820 -700 {lab=VDD}
N 4820 -700 5700 -700 {lab=VDD}
N -300 740 20 740 {lab=VSS}
N 20 740 120 740 {lab=VSS}
N 120 740 980 740 {lab=VSS}
N 980 740 1460 740 {lab=VSS}
N 1460 740 1940 740 {lab=VSS}
N 1940 740 2420 740 {lab=VSS}
N 2420 740 2900 740 {lab=VSS}
N 2900 740 3380 740 {lab=VSS}
N 3380 740 3480 740 {lab=VSS}
N 3480 740 4340 740 {lab=VSS}
N 4340 740 4440 740 {lab=VSS}
N 4440 740 5700 740 {lab=VSS}
N 5700 740 6580 740 {lab=VSS}
N 6580 740 6680 740 {lab=VSS}
N -300 680 -60 680 {lab=VBN}
N -60 680 3300 680 {lab=VBN}
N 3300 680 4260 680 {lab=VBN}
N 4260 680 6500 680 {lab=VBN}
N 5700 -700 7460 -700 {lab=VDD}
N 7460 -700 7940 -700 {lab=VDD}
N 7940 -700 8160 -700 {lab=VDD}
N 8160 -700 8900 -700 {lab=VDD}
N 8900 -700 9380 -700 {lab=VDD}
N 6680 740 7700 740 {lab=VSS}
N 7700 740 7800 740 {lab=VSS}
N 7800 740 8160 740 {lab=VSS}
N 8160 740 8440 740 {lab=VSS}
N 8440 740 8540 740 {lab=VSS}
N 8540 740 8660 740 {lab=VSS}
N 8660 740 9140 740 {lab=VSS}
N 9140 740 9380 740 {lab=VSS}
N 6500 680 7640 680 {lab=VBN}
N 7460 -570 7460 -700 {lab=VDD}
N 7460 -540 7560 -540 {lab=VDD}
N 7940 -570 7940 -700 {lab=VDD}
N 7940 -540 8040 -540 {lab=VDD}
N 7420 -540 7400 -540 {lab=LD}
N 7400 -540 7400 -480 {lab=LD}
N 7400 -480 7460 -480 {lab=LD}
N 7460 -510 7460 -480 {lab=LD}
N 7460 -480 7460 -420 {lab=LD}
N 7460 -420 7460 -330 {lab=LD}
N 7400 -540 7400 -620 {lab=LD}
N 7400 -620 7880 -620 {lab=LD}
N 7880 -620 7880 -540 {lab=LD}
N 7880 -540 7900 -540 {lab=LD}
N 7940 -510 7940 -420 {lab=VBL}
N 7940 -420 7940 -330 {lab=VBL}
N 7900 -300 7880 -300 {lab=VBL}
N 7880 -300 7880 -420 {lab=VBL}
N 7880 -420 7940 -420 {lab=VBL}
N 7940 -420 8160 -420 {lab=VBL}
N 8160 -420 8300 -420 {lab=VBL}
N 8160 -510 8160 -700 {lab=VDD}
N 8160 -450 8160 -420 {lab=VBL}
N 8160 -420 8160 -390 {lab=VBL}
N 8160 -330 8160 740 {lab=VSS}
N 7420 -300 7340 -300 {lab=VBL_REF}
N 7460 -300 7560 -300 {lab=VSS}
N 7940 -300 8040 -300 {lab=VSS}
N 7460 -270 7460 -200 {lab=LT}
N 7940 -270 7940 -200 {lab=LT}
N 7460 -200 7700 -200 {lab=LT}
N 7700 -200 7940 -200 {lab=LT}
N 7700 -200 7700 -100 {lab=LT}
N 7700 -100 7700 470 {lab=LT}
N 7700 530 7700 550 {lab=LTM}
N 7700 550 7700 570 {lab=LTM}
N 7700 630 7700 740 {lab=VSS}
N 7660 500 7640 500 {lab=VBN}
N 7660 600 7640 600 {lab=VBN}
N 7640 500 7640 600 {lab=VBN}
N 7640 600 7640 680 {lab=VBN}
N 7700 500 7800 500 {lab=VSS}
N 7700 600 7800 600 {lab=VSS}
N 7800 500 7800 600 {lab=VSS}
N 7800 600 7800 740 {lab=VSS}
N 8900 -570 8900 -700 {lab=VDD}
N 8900 -540 9000 -540 {lab=VDD}
N 8860 -540 8800 -540 {lab=HM}
N 8900 -510 8900 -460 {lab=HT}
N 8900 -460 8900 -400 {lab=HT}
N 8660 -330 8660 -400 {lab=HT}
N 9140 -330 9140 -400 {lab=HT}
N 8660 -400 8900 -400 {lab=HT}
N 8900 -400 9140 -400 {lab=HT}
N 8620 -300 8540 -300 {lab=VBH_REF}
N 8660 -300 8760 -300 {lab=VDD}
N 9140 -300 9240 -300 {lab=VDD}
N 8660 -270 8660 -100 {lab=HD}
N 8660 -100 8660 40 {lab=HD}
N 8660 40 8660 70 {lab=HD}
N 8620 100 8600 100 {lab=HD}
N 8600 100 8600 40 {lab=HD}
N 8600 40 8660 40 {lab=HD}
N 8600 100 8600 180 {lab=HD}
N 8600 180 9080 180 {lab=HD}
N 9080 180 9080 100 {lab=HD}
N 9080 100 9100 100 {lab=HD}
N 8660 100 8760 100 {lab=VSS}
N 9140 100 9240 100 {lab=VSS}
N 8660 130 8660 740 {lab=VSS}
N 9140 130 9140 740 {lab=VSS}
N 9140 70 9140 -20 {lab=VBH}
N 9140 -20 9140 -270 {lab=VBH}
N 9100 -300 9080 -300 {lab=VBH}
N 9080 -300 9080 -20 {lab=VBH}
N 9080 -20 9140 -20 {lab=VBH}
N 9140 -20 9380 -20 {lab=VBH}
N 9380 -20 9480 -20 {lab=VBH}
N 9380 -130 9380 -700 {lab=VDD}
N 9380 -70 9380 -20 {lab=VBH}
N 9380 -20 9380 30 {lab=VBH}
N 9380 90 9380 740 {lab=VSS}
N 9640 -160 9760 -160 {lab=VBH}
N 7640 680 8380 680 {lab=VBN}
N 8440 350 8440 320 {lab=VDD}
N 8440 380 8520 380 {lab=VDD}
N 8400 380 8380 380 {lab=HM}
N 8380 380 8380 440 {lab=HM}
N 8380 440 8440 440 {lab=HM}
N 8440 410 8440 440 {lab=HM}
N 8440 440 8440 470 {lab=HM}
N 8440 530 8440 550 {lab=HSM}
N 8440 550 8440 570 {lab=HSM}
N 8440 630 8440 740 {lab=VSS}
N 8400 500 8380 500 {lab=VBN}
N 8400 600 8380 600 {lab=VBN}
N 8380 500 8380 600 {lab=VBN}
N 8380 600 8380 680 {lab=VBN}
N 8440 500 8540 500 {lab=VSS}
N 8440 600 8540 600 {lab=VSS}
N 8540 500 8540 600 {lab=VSS}
N 8540 600 8540 740 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 960 0 0 {name=MCPI L=3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3840 960 0 0 {name=MCAPPI L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1200 0 0 {name=MRPIA L=18 W=1.2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1300 0 0 {name=MRPIB L=18 W=1.2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 900 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3300 1380 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3480 1440 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 1060 0 1 {name=l78 sig_type=std_logic lab=VCPI}
C {lab_wire.sym} 3380 1250 0 1 {name=l79 sig_type=std_logic lab=RPIA}
C {lab_pin.sym} 9640 -40 0 0 {name=l80 sig_type=std_logic lab=VCPI}
N 3300 900 3960 900 {lab=VDD}
N 3380 930 3380 900 {lab=VDD}
N 3380 960 3480 960 {lab=VDD}
N 3480 960 3480 900 {lab=VDD}
N 3860 930 3860 900 {lab=VDD}
N 3860 960 3960 960 {lab=VDD}
N 3860 990 3960 990 {lab=VDD}
N 3960 990 3960 960 {lab=VDD}
N 3960 960 3960 900 {lab=VDD}
N 3340 960 3320 960 {lab=VCPI}
N 3320 960 3320 1010 {lab=VCPI}
N 3320 1010 3380 1010 {lab=VCPI}
N 3820 960 3800 960 {lab=VCPI}
N 3800 960 3800 1030 {lab=VCPI}
N 3800 1030 3380 1030 {lab=VCPI}
N 3380 990 3380 1010 {lab=VCPI}
N 3380 1010 3380 1030 {lab=VCPI}
N 3380 1030 3380 1060 {lab=VCPI}
N 3380 1060 3480 1060 {lab=VCPI}
N 3380 1060 3380 1170 {lab=VCPI}
N 3380 1230 3380 1250 {lab=RPIA}
N 3380 1250 3380 1270 {lab=RPIA}
N 3340 1200 3300 1200 {lab=VBN}
N 3340 1300 3300 1300 {lab=VBN}
N 3300 1200 3300 1300 {lab=VBN}
N 3300 1300 3300 1380 {lab=VBN}
N 3380 1200 3480 1200 {lab=VSS}
N 3380 1300 3480 1300 {lab=VSS}
N 3480 1200 3480 1300 {lab=VSS}
N 3480 1300 3480 1440 {lab=VSS}
N 3380 1330 3380 1440 {lab=VSS}
N 3380 1440 3480 1440 {lab=VSS}
N 9640 -40 9760 -40 {lab=VCPI}

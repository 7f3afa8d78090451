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
T {clamp lines} 4260 -800 0 0 0.3 0.3 {}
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
T {50/50
5 pF to the trip replica,
as the high clamp line} 5390 -440 0 0 0.2 0.2 {}
T {0.6/1
first inverter replica, input
tied to output at the trip
point} 5870 -568 0 0 0.2 0.2 {}
T {0.42/1.5
first inverter replica} 5870 -228 0 0 0.2 0.2 {}
T {50/50
5 pF to the trip replica, so the
line follows the trip point and
holds against clamp gate charge} 6180 -160 0 0 0.2 0.2 {}
T {24/1
high clamp replica, 62 nA
with its source at the
trip point} 6750 -278 0 0 0.2 0.2 {}
T {8 x 1.2/18 in series
eight unit halves, 62 nA through
the high clamp replica} 6750 -128 0 0 0.2 0.2 {}
C {iopin.sym} -300 -700 0 1 {name=p0 lab=VDD}
C {iopin.sym} -300 740 0 1 {name=p1 lab=VSS}
C {ipin.sym} -300 680 0 0 {name=p2 lab=VBN}
C {opin.sym} 7120 -460 0 0 {name=p3 lab=VCN}
C {opin.sym} 7120 -400 0 0 {name=p4 lab=VCP}
C {opin.sym} 7120 -340 0 0 {name=p5 lab=VCG}
C {opin.sym} 7120 -280 0 0 {name=p6 lab=VBL}
C {opin.sym} 7120 -160 0 0 {name=p7 lab=VBH}
C {opin.sym} 7120 -100 0 0 {name=p8 lab=VBF}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 5280 -410 0 0 {name=CBL model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5680 -540 0 0 {name=MTP L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 -200 0 0 {name=MTN L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6160 -250 2 1 {name=CBH model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6560 -250 0 0 {name=MBHR L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 -100 0 0 {name=MSH0 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 0 0 0 {name=MSH1 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 100 0 0 {name=MSH2 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 200 0 0 {name=MSH3 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 300 0 0 {name=MSH4 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 400 0 0 {name=MSH5 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 500 0 0 {name=MSH6 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 600 0 0 {name=MSH7 L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7000 -460 0 0 {name=l1 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 7000 -400 0 0 {name=l2 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 7000 -340 0 0 {name=l3 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 7000 -280 0 0 {name=l4 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 7000 -100 0 0 {name=l5 sig_type=std_logic lab=VBF}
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
C {lab_pin.sym} 5380 -480 0 1 {name=l36 sig_type=std_logic lab=VBL}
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
N 7000 -460 7120 -460 {lab=VCN}
N 7000 -400 7120 -400 {lab=VCP}
N 7000 -340 7120 -340 {lab=VCG}
N 7000 -280 7120 -280 {lab=VBL}
N 7000 -100 7120 -100 {lab=VBF}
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
N 4820 -510 4820 -480 {lab=VBL}
N 4820 -480 4820 -450 {lab=VBL}
N 4820 -450 4820 -420 {lab=VBL}
N 4780 -390 4760 -390 {lab=VBL}
N 4760 -390 4760 -450 {lab=VBL}
N 4760 -450 4820 -450 {lab=VBL}
N 4820 -480 5280 -480 {lab=VBL}
N 5280 -480 5380 -480 {lab=VBL}
N 5280 -480 5280 -440 {lab=VBL}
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
N 6540 -250 6520 -250 {lab=VBH}
N 6520 -250 6520 -200 {lab=VBH}
N 6520 -200 6580 -200 {lab=VBH}
N 6580 -220 6580 -200 {lab=VBH}
N 6580 -200 6580 -180 {lab=VBH}
N 6580 -180 6580 -160 {lab=VBH}
N 6580 -160 6580 -130 {lab=VBH}
N 6160 -220 6160 -180 {lab=VBH}
N 6160 -180 6580 -180 {lab=VBH}
N 6580 -160 7120 -160 {lab=VBH}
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

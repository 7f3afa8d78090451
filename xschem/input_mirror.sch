v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_mirror} -1300 -640 0 0 0.6 0.6 {}
T {buffered-gate input loop, input isolation and six cascoded copies} -1300 -580 0 0 0.3 0.3 {}
T {gate driver} -540 -490 0 0 0.3 0.3 {}
T {input device and its cascode} -40 -490 0 0 0.3 0.3 {}
T {six copies} 960 -490 0 0 0.3 0.3 {}
T {input isolation} -1040 150 0 0 0.3 0.3 {}
T {8 x 10/0.5
follower, 100 uA in weak inversion, its
conductance sets the gate pole near 5 MHz

Own p-well in deep n-well, body tied to
its source, so that VG follows the input
node without the body effect loss.} -320 -340 0 0 0.2 0.2 {}
T {4 x 10/1
follower sink, stays saturated
with VG at 0.2 V} -320 -120 0 0 0.2 0.2 {}
T {10 x 15/12
1800 um2 for 0.1% copy matching,
0.3 V overdrive at 34 uA} 180 -320 0 0 0.2 0.2 {}
T {80/0.5
LVT cascode in weak inversion at 34 uA,
so the copy keeps its drain-source
voltage when cold. Its gate line is
apart from the copies' cascodes, so the
pin's kick stays off the copies} 180 -120 0 0 0.2 0.2 {}
T {10 x 15/12
copy for node 5, same as
the input device} 1180 -320 0 0 0.2 0.2 {}
T {80/0.5
copy cascode} 1180 -120 0 0 0.2 0.2 {}
T {10 x 15/12
copy for node 4} 1580 -320 0 0 0.2 0.2 {}
T {80/0.5
copy cascode} 1580 -120 0 0 0.2 0.2 {}
T {10 x 15/12
copy for node 3} 1980 -320 0 0 0.2 0.2 {}
T {80/0.5
copy cascode} 1980 -120 0 0 0.2 0.2 {}
T {10 x 15/12
copy for node 2} 2380 -320 0 0 0.2 0.2 {}
T {80/0.5
copy cascode} 2380 -120 0 0 0.2 0.2 {}
T {10 x 15/12
copy for node 1} 2780 -320 0 0 0.2 0.2 {}
T {80/0.5
copy cascode} 2780 -120 0 0 0.2 0.2 {}
T {10 x 15/12
copy for node 0} 3180 -320 0 0 0.2 0.2 {}
T {80/0.5
copy cascode} 3180 -120 0 0 0.2 0.2 {}
T {63/63
8 pF to VDD, sets the loop crossover
and keeps the input node on VDD} 680 -130 0 0 0.2 0.2 {}
T {0.35/4.5
4.2 kOhm, a zero near 4.7 MHz
lifts the phase at full scale} 680 -30 0 0 0.2 0.2 {}
T {10/0.5
common gate, carries the input
and the 2 uA standing bias} 180 140 0 0 0.2 0.2 {}
T {10/0.15
input switch, NMOS because
the pin sits near 0.4 V} 180 320 0 0 0.2 0.2 {}
T {10/0.5
dump, same as the common gate,
holds the pin at the same voltage} -320 140 0 0 0.2 0.2 {}
T {10/0.15
dump switch} -320 320 0 0 0.2 0.2 {}
T {The pin current enters through a common-gate device, so the pin sits at a
fixed voltage against VSS while the input node follows VDD.} -440 600 0 0 0.2 0.2 {}
T {1/0.15
CAL inverter} -820 320 0 0 0.2 0.2 {}
T {0.5/0.15
CAL inverter} -820 440 0 0 0.2 0.2 {}
C {iopin.sym} -1300 -430 0 1 {name=p0 lab=VDD}
C {iopin.sym} -1300 700 0 1 {name=p1 lab=VSS}
C {iopin.sym} -1300 560 0 1 {name=p2 lab=IIN}
C {iopin.sym} -1300 20 0 1 {name=p3 lab=ND}
C {ipin.sym} -1300 -300 0 0 {name=p4 lab=FG}
C {opin.sym} 3400 -220 0 0 {name=p5 lab=VG}
C {opin.sym} 3400 180 0 0 {name=p6 lab=OUT5}
C {opin.sym} 3400 140 0 0 {name=p7 lab=OUT4}
C {opin.sym} 3400 100 0 0 {name=p8 lab=OUT3}
C {opin.sym} 3400 60 0 0 {name=p9 lab=OUT2}
C {opin.sym} 3400 20 0 0 {name=p10 lab=OUT1}
C {opin.sym} 3400 -20 0 0 {name=p11 lab=OUT0}
C {ipin.sym} -1300 -180 0 0 {name=p12 lab=VCP}
C {ipin.sym} -1300 -100 0 0 {name=p13 lab=VBF}
C {ipin.sym} -1300 80 0 0 {name=p14 lab=VCG}
C {iopin.sym} 3400 250 0 0 {name=p15 lab=IP}
C {ipin.sym} -1300 200 0 0 {name=p16 lab=CAL}
C {ipin.sym} -1300 -140 0 0 {name=p17 lab=VCPI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -300 0 0 {name=MF L=0.5 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=MFS L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MIN L=12 W=15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MCI L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 20 -245 0 1 {name=l5 sig_type=std_logic lab=NAI}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MC5 L=12 W=15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MK5 L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1020 -245 0 1 {name=l8 sig_type=std_logic lab=NA5}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MC4 L=12 W=15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MK4 L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1420 -245 0 1 {name=l11 sig_type=std_logic lab=NA4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MC3 L=12 W=15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MK3 L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1820 -245 0 1 {name=l14 sig_type=std_logic lab=NA3}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MC2 L=12 W=15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -300 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -100 0 0 {name=MK2 L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2220 -245 0 1 {name=l17 sig_type=std_logic lab=NA2}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MC1 L=12 W=15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -100 0 0 {name=MK1 L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -100 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2620 -245 0 1 {name=l20 sig_type=std_logic lab=NA1}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=MC0 L=12 W=15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -300 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -100 0 0 {name=MK0 L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3020 -245 0 1 {name=l23 sig_type=std_logic lab=NA0}
C {sky130_fd_pr/res_high_po.sym} 560 -10 2 0 {name=RZ model=res_high_po W=0.35 L=4.5 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -110 2 0 {name=CND model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_wire.sym} 560 -60 0 1 {name=l24 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 560 -160 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -10 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MCG L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 160 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MSI L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 340 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 160 0 0 {name=MDG L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 160 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 340 0 0 {name=MSD L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 340 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 110 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -480 250 0 1 {name=l32 sig_type=std_logic lab=DP}
C {sky130_fd_pr/pfet_01v8.sym} -1000 340 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 340 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 460 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 460 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 290 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -800 400 0 1 {name=l36 sig_type=std_logic lab=CALB}
N -1300 -430 -480 -430 {lab=VDD}
N -480 -430 20 -430 {lab=VDD}
N 20 -430 1020 -430 {lab=VDD}
N 1020 -430 1420 -430 {lab=VDD}
N 1420 -430 1820 -430 {lab=VDD}
N 1820 -430 2220 -430 {lab=VDD}
N 2220 -430 2620 -430 {lab=VDD}
N 2620 -430 3020 -430 {lab=VDD}
N -1300 700 -980 700 {lab=VSS}
N -480 -430 -480 -330 {lab=VDD}
N -1300 -300 -520 -300 {lab=FG}
N -480 -300 -380 -300 {lab=VG}
N -380 -300 -380 -220 {lab=VG}
N -480 -270 -480 -220 {lab=VG}
N -480 -220 -480 -130 {lab=VG}
N -480 -100 -380 -100 {lab=VSS}
N -1300 -100 -520 -100 {lab=VBF}
N -480 -70 -480 -50 {lab=VSS}
N 20 -300 120 -300 {lab=VDD}
N 20 -100 120 -100 {lab=VDD}
N 20 -430 20 -330 {lab=VDD}
N 20 -270 20 -245 {lab=NAI}
N 20 -245 20 -130 {lab=NAI}
N -20 -300 -40 -300 {lab=VG}
N -40 -300 -40 -220 {lab=VG}
N -20 -100 -40 -100 {lab=VCP}
N -40 -100 -40 -140 {lab=VCPI}
N -1300 -140 -40 -140 {lab=VCPI}
N -480 -220 -380 -220 {lab=VG}
N -380 -220 -40 -220 {lab=VG}
N -40 -220 960 -220 {lab=VG}
N 960 -220 1360 -220 {lab=VG}
N 1360 -220 1760 -220 {lab=VG}
N 1760 -220 2160 -220 {lab=VG}
N 2160 -220 2560 -220 {lab=VG}
N 2560 -220 2960 -220 {lab=VG}
N 2960 -220 3400 -220 {lab=VG}
N -1300 -180 -40 -180 {lab=VCP}
N -40 -180 960 -180 {lab=VCP}
N 960 -180 1360 -180 {lab=VCP}
N 1360 -180 1760 -180 {lab=VCP}
N 1760 -180 2160 -180 {lab=VCP}
N 2160 -180 2560 -180 {lab=VCP}
N 2560 -180 2960 -180 {lab=VCP}
N 1020 -300 1120 -300 {lab=VDD}
N 1020 -100 1120 -100 {lab=VDD}
N 1020 -430 1020 -330 {lab=VDD}
N 1020 -270 1020 -245 {lab=NA5}
N 1020 -245 1020 -130 {lab=NA5}
N 980 -300 960 -300 {lab=VG}
N 960 -300 960 -220 {lab=VG}
N 980 -100 960 -100 {lab=VCP}
N 960 -100 960 -180 {lab=VCP}
N 1020 -70 1020 180 {lab=OUT5}
N 1020 180 3400 180 {lab=OUT5}
N 1420 -300 1520 -300 {lab=VDD}
N 1420 -100 1520 -100 {lab=VDD}
N 1420 -430 1420 -330 {lab=VDD}
N 1420 -270 1420 -245 {lab=NA4}
N 1420 -245 1420 -130 {lab=NA4}
N 1380 -300 1360 -300 {lab=VG}
N 1360 -300 1360 -220 {lab=VG}
N 1380 -100 1360 -100 {lab=VCP}
N 1360 -100 1360 -180 {lab=VCP}
N 1420 -70 1420 140 {lab=OUT4}
N 1420 140 3400 140 {lab=OUT4}
N 1820 -300 1920 -300 {lab=VDD}
N 1820 -100 1920 -100 {lab=VDD}
N 1820 -430 1820 -330 {lab=VDD}
N 1820 -270 1820 -245 {lab=NA3}
N 1820 -245 1820 -130 {lab=NA3}
N 1780 -300 1760 -300 {lab=VG}
N 1760 -300 1760 -220 {lab=VG}
N 1780 -100 1760 -100 {lab=VCP}
N 1760 -100 1760 -180 {lab=VCP}
N 1820 -70 1820 100 {lab=OUT3}
N 1820 100 3400 100 {lab=OUT3}
N 2220 -300 2320 -300 {lab=VDD}
N 2220 -100 2320 -100 {lab=VDD}
N 2220 -430 2220 -330 {lab=VDD}
N 2220 -270 2220 -245 {lab=NA2}
N 2220 -245 2220 -130 {lab=NA2}
N 2180 -300 2160 -300 {lab=VG}
N 2160 -300 2160 -220 {lab=VG}
N 2180 -100 2160 -100 {lab=VCP}
N 2160 -100 2160 -180 {lab=VCP}
N 2220 -70 2220 60 {lab=OUT2}
N 2220 60 3400 60 {lab=OUT2}
N 2620 -300 2720 -300 {lab=VDD}
N 2620 -100 2720 -100 {lab=VDD}
N 2620 -430 2620 -330 {lab=VDD}
N 2620 -270 2620 -245 {lab=NA1}
N 2620 -245 2620 -130 {lab=NA1}
N 2580 -300 2560 -300 {lab=VG}
N 2560 -300 2560 -220 {lab=VG}
N 2580 -100 2560 -100 {lab=VCP}
N 2560 -100 2560 -180 {lab=VCP}
N 2620 -70 2620 20 {lab=OUT1}
N 2620 20 3400 20 {lab=OUT1}
N 3020 -300 3120 -300 {lab=VDD}
N 3020 -100 3120 -100 {lab=VDD}
N 3020 -430 3020 -330 {lab=VDD}
N 3020 -270 3020 -245 {lab=NA0}
N 3020 -245 3020 -130 {lab=NA0}
N 2980 -300 2960 -300 {lab=VG}
N 2960 -300 2960 -220 {lab=VG}
N 2980 -100 2960 -100 {lab=VCP}
N 2960 -100 2960 -180 {lab=VCP}
N 3020 -70 3020 -20 {lab=OUT0}
N 3020 -20 3400 -20 {lab=OUT0}
N 20 -70 20 20 {lab=ND}
N 20 20 20 130 {lab=ND}
N -1300 20 20 20 {lab=ND}
N 20 20 560 20 {lab=ND}
N 560 -40 560 -60 {lab=NZ}
N 560 -60 560 -80 {lab=NZ}
N 560 -140 560 -160 {lab=VDD}
N 580 -10 620 -10 {lab=VSS}
N 20 160 120 160 {lab=VSS}
N 20 340 120 340 {lab=VSS}
N -480 160 -380 160 {lab=VSS}
N -480 340 -380 340 {lab=VSS}
N 20 190 20 250 {lab=IP}
N 20 250 20 310 {lab=IP}
N 20 250 3400 250 {lab=IP}
N -480 130 -480 110 {lab=VDD}
N -480 190 -480 250 {lab=DP}
N -480 250 -480 310 {lab=DP}
N -1300 80 -540 80 {lab=VCG}
N -540 80 -40 80 {lab=VCG}
N -40 80 -40 160 {lab=VCG}
N -40 160 -20 160 {lab=VCG}
N -540 80 -540 160 {lab=VCG}
N -540 160 -520 160 {lab=VCG}
N -480 370 -480 560 {lab=IIN}
N 20 370 20 560 {lab=IIN}
N -1300 560 -480 560 {lab=IIN}
N -480 560 20 560 {lab=IIN}
N -980 340 -880 340 {lab=VDD}
N -980 460 -880 460 {lab=VSS}
N -980 310 -980 290 {lab=VDD}
N -980 490 -980 700 {lab=VSS}
N -1300 200 -1040 200 {lab=CAL}
N -1040 200 -560 200 {lab=CAL}
N -560 200 -560 340 {lab=CAL}
N -560 340 -520 340 {lab=CAL}
N -1040 200 -1040 340 {lab=CAL}
N -1040 340 -1040 460 {lab=CAL}
N -1040 460 -1020 460 {lab=CAL}
N -1040 340 -1020 340 {lab=CAL}
N -980 370 -980 400 {lab=CALB}
N -980 400 -980 430 {lab=CALB}
N -980 400 -800 400 {lab=CALB}
N -800 400 -40 400 {lab=CALB}
N -40 400 -40 340 {lab=CALB}
N -40 340 -20 340 {lab=CALB}

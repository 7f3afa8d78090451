v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac} -300 -400 0 0 0.6 0.6 {}
T {four-bit offset-binary sink at a cascode source} -300 -340 0 0 0.3 0.3 {}
T {bit 3, one unit
(8/16 LSB)} -40 -220 0 0 0.3 0.3 {}
T {1/0.5
bit switch} 180 -20 0 0 0.2 0.2 {}
T {1.2/18
one array unit, upper half} 180 1580 0 0 0.2 0.2 {}
T {1.2/18
one array unit, lower half} 180 1680 0 0 0.2 0.2 {}
T {bit 2, 4 unit halves
in series (4/16 LSB)} 410 -220 0 0 0.3 0.3 {}
T {1/0.5
bit switch} 630 -20 0 0 0.2 0.2 {}
T {1.235/18
stack of 4 halves; 3 % wider for the
body effect of the upper halves} 630 1380 0 0 0.2 0.2 {}
T {M2_1 to M2_3, 1.235/18 each
series stack, a widened half} 630 1580 0 0 0.2 0.2 {}
T {bit 1, 8 unit halves
in series (2/16 LSB)} 860 -220 0 0 0.3 0.3 {}
T {1/0.5
bit switch} 1080 -20 0 0 0.2 0.2 {}
T {1.255/18
stack of 8 halves; widest in the
unit's model bin, 1.26 starts the next} 1080 980 0 0 0.2 0.2 {}
T {M1_1 to M1_7, 1.255/18 each
series stack, a widened half} 1080 1380 0 0 0.2 0.2 {}
T {bit 0, 16 unit halves
in series (1/16 LSB)} 1310 -220 0 0 0.3 0.3 {}
T {1/0.5
bit switch} 1530 -20 0 0 0.2 0.2 {}
T {1.255/18
stack of 16 halves; widest in the
unit's model bin, 1.26 starts the next} 1530 180 0 0 0.2 0.2 {}
T {M0_1 to M0_15, 1.255/18 each
series stack, a widened half} 1530 980 0 0 0.2 0.2 {}
C {iopin.sym} -300 1820 0 1 {name=p0 lab=VSS}
C {ipin.sym} -300 1770 0 0 {name=p1 lab=VBN}
C {iopin.sym} 1750 -100 0 0 {name=p2 lab=S}
C {ipin.sym} -300 0 0 0 {name=p3 lab=T3}
C {ipin.sym} -300 100 0 0 {name=p4 lab=T2}
C {ipin.sym} -300 200 0 0 {name=p5 lab=T1}
C {ipin.sym} -300 300 0 0 {name=p6 lab=T0}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=C3}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M3A L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1600 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 1660 0 1 {name=l4 sig_type=std_logic lab=C3A}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M3B L=18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1700 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 470 80 0 1 {name=l7 sig_type=std_logic lab=C2}
C {sky130_fd_pr/nfet_01v8.sym} 450 1400 0 0 {name=M2_0 L=18 W=1.235 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 470 1460 0 1 {name=l9 sig_type=std_logic lab=C2_1}
C {sky130_fd_pr/nfet_01v8.sym} 450 1500 0 0 {name=M2_1 L=18 W=1.235 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1500 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 470 1560 0 1 {name=l11 sig_type=std_logic lab=C2_2}
C {sky130_fd_pr/nfet_01v8.sym} 450 1600 0 0 {name=M2_2 L=18 W=1.235 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 470 1660 0 1 {name=l13 sig_type=std_logic lab=C2_3}
C {sky130_fd_pr/nfet_01v8.sym} 450 1700 0 0 {name=M2_3 L=18 W=1.235 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1700 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 80 0 1 {name=l16 sig_type=std_logic lab=C1}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M1_0 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 1060 0 1 {name=l18 sig_type=std_logic lab=C1_1}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M1_1 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 1160 0 1 {name=l20 sig_type=std_logic lab=C1_2}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M1_2 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 1260 0 1 {name=l22 sig_type=std_logic lab=C1_3}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M1_3 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1300 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 1360 0 1 {name=l24 sig_type=std_logic lab=C1_4}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=M1_4 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1400 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 1460 0 1 {name=l26 sig_type=std_logic lab=C1_5}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M1_5 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1500 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 1560 0 1 {name=l28 sig_type=std_logic lab=C1_6}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=M1_6 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1600 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 1660 0 1 {name=l30 sig_type=std_logic lab=C1_7}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=M1_7 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1700 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MS0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 80 0 1 {name=l33 sig_type=std_logic lab=C0}
C {sky130_fd_pr/nfet_01v8.sym} 1350 200 0 0 {name=M0_0 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 260 0 1 {name=l35 sig_type=std_logic lab=C0_1}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=M0_1 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 360 0 1 {name=l37 sig_type=std_logic lab=C0_2}
C {sky130_fd_pr/nfet_01v8.sym} 1350 400 0 0 {name=M0_2 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 460 0 1 {name=l39 sig_type=std_logic lab=C0_3}
C {sky130_fd_pr/nfet_01v8.sym} 1350 500 0 0 {name=M0_3 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 560 0 1 {name=l41 sig_type=std_logic lab=C0_4}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=M0_4 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 600 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 660 0 1 {name=l43 sig_type=std_logic lab=C0_5}
C {sky130_fd_pr/nfet_01v8.sym} 1350 700 0 0 {name=M0_5 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 700 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 760 0 1 {name=l45 sig_type=std_logic lab=C0_6}
C {sky130_fd_pr/nfet_01v8.sym} 1350 800 0 0 {name=M0_6 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 800 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 860 0 1 {name=l47 sig_type=std_logic lab=C0_7}
C {sky130_fd_pr/nfet_01v8.sym} 1350 900 0 0 {name=M0_7 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 900 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 960 0 1 {name=l49 sig_type=std_logic lab=C0_8}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1000 0 0 {name=M0_8 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1000 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 1060 0 1 {name=l51 sig_type=std_logic lab=C0_9}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1100 0 0 {name=M0_9 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 1160 0 1 {name=l53 sig_type=std_logic lab=C0_10}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1200 0 0 {name=M0_10 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1200 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 1260 0 1 {name=l55 sig_type=std_logic lab=C0_11}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1300 0 0 {name=M0_11 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 1360 0 1 {name=l57 sig_type=std_logic lab=C0_12}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1400 0 0 {name=M0_12 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1400 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 1460 0 1 {name=l59 sig_type=std_logic lab=C0_13}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1500 0 0 {name=M0_13 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 1560 0 1 {name=l61 sig_type=std_logic lab=C0_14}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1600 0 0 {name=M0_14 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1600 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1370 1660 0 1 {name=l63 sig_type=std_logic lab=C0_15}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1700 0 0 {name=M0_15 L=18 W=1.255 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1700 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 20 0 120 0 {lab=VSS}
N 20 -100 20 -30 {lab=S}
N -300 0 -20 0 {lab=T3}
N 20 30 20 80 {lab=C3}
N 20 80 20 1570 {lab=C3}
N 20 1600 120 1600 {lab=VSS}
N 20 1630 20 1660 {lab=C3A}
N 20 1660 20 1670 {lab=C3A}
N -40 1600 -40 1700 {lab=VBN}
N -40 1600 -20 1600 {lab=VBN}
N 20 1700 120 1700 {lab=VSS}
N -40 1700 -20 1700 {lab=VBN}
N -40 1700 -40 1770 {lab=VBN}
N 20 1730 20 1820 {lab=VSS}
N 470 0 570 0 {lab=VSS}
N 470 -100 470 -30 {lab=S}
N -300 100 390 100 {lab=T2}
N 390 100 390 0 {lab=T2}
N 390 0 430 0 {lab=T2}
N 470 30 470 80 {lab=C2}
N 470 80 470 1370 {lab=C2}
N 470 1400 570 1400 {lab=VSS}
N 470 1430 470 1460 {lab=C2_1}
N 470 1460 470 1470 {lab=C2_1}
N 410 1400 410 1500 {lab=VBN}
N 410 1400 430 1400 {lab=VBN}
N 470 1500 570 1500 {lab=VSS}
N 470 1530 470 1560 {lab=C2_2}
N 470 1560 470 1570 {lab=C2_2}
N 410 1500 410 1600 {lab=VBN}
N 410 1500 430 1500 {lab=VBN}
N 470 1600 570 1600 {lab=VSS}
N 470 1630 470 1660 {lab=C2_3}
N 470 1660 470 1670 {lab=C2_3}
N 410 1600 410 1700 {lab=VBN}
N 410 1600 430 1600 {lab=VBN}
N 470 1700 570 1700 {lab=VSS}
N 410 1700 430 1700 {lab=VBN}
N 410 1700 410 1770 {lab=VBN}
N 470 1730 470 1820 {lab=VSS}
N 920 0 1020 0 {lab=VSS}
N 920 -100 920 -30 {lab=S}
N -300 200 840 200 {lab=T1}
N 840 200 840 0 {lab=T1}
N 840 0 880 0 {lab=T1}
N 920 30 920 80 {lab=C1}
N 920 80 920 970 {lab=C1}
N 920 1000 1020 1000 {lab=VSS}
N 920 1030 920 1060 {lab=C1_1}
N 920 1060 920 1070 {lab=C1_1}
N 860 1000 860 1100 {lab=VBN}
N 860 1000 880 1000 {lab=VBN}
N 920 1100 1020 1100 {lab=VSS}
N 920 1130 920 1160 {lab=C1_2}
N 920 1160 920 1170 {lab=C1_2}
N 860 1100 860 1200 {lab=VBN}
N 860 1100 880 1100 {lab=VBN}
N 920 1200 1020 1200 {lab=VSS}
N 920 1230 920 1260 {lab=C1_3}
N 920 1260 920 1270 {lab=C1_3}
N 860 1200 860 1300 {lab=VBN}
N 860 1200 880 1200 {lab=VBN}
N 920 1300 1020 1300 {lab=VSS}
N 920 1330 920 1360 {lab=C1_4}
N 920 1360 920 1370 {lab=C1_4}
N 860 1300 860 1400 {lab=VBN}
N 860 1300 880 1300 {lab=VBN}
N 920 1400 1020 1400 {lab=VSS}
N 920 1430 920 1460 {lab=C1_5}
N 920 1460 920 1470 {lab=C1_5}
N 860 1400 860 1500 {lab=VBN}
N 860 1400 880 1400 {lab=VBN}
N 920 1500 1020 1500 {lab=VSS}
N 920 1530 920 1560 {lab=C1_6}
N 920 1560 920 1570 {lab=C1_6}
N 860 1500 860 1600 {lab=VBN}
N 860 1500 880 1500 {lab=VBN}
N 920 1600 1020 1600 {lab=VSS}
N 920 1630 920 1660 {lab=C1_7}
N 920 1660 920 1670 {lab=C1_7}
N 860 1600 860 1700 {lab=VBN}
N 860 1600 880 1600 {lab=VBN}
N 920 1700 1020 1700 {lab=VSS}
N 860 1700 880 1700 {lab=VBN}
N 860 1700 860 1770 {lab=VBN}
N 920 1730 920 1820 {lab=VSS}
N 1370 0 1470 0 {lab=VSS}
N 1370 -100 1370 -30 {lab=S}
N -300 300 1290 300 {lab=T0}
N 1290 300 1290 0 {lab=T0}
N 1290 0 1330 0 {lab=T0}
N 1370 30 1370 80 {lab=C0}
N 1370 80 1370 170 {lab=C0}
N 1370 200 1470 200 {lab=VSS}
N 1370 230 1370 260 {lab=C0_1}
N 1370 260 1370 270 {lab=C0_1}
N 1310 200 1310 300 {lab=VBN}
N 1310 200 1330 200 {lab=VBN}
N 1370 300 1470 300 {lab=VSS}
N 1370 330 1370 360 {lab=C0_2}
N 1370 360 1370 370 {lab=C0_2}
N 1310 300 1310 400 {lab=VBN}
N 1310 300 1330 300 {lab=VBN}
N 1370 400 1470 400 {lab=VSS}
N 1370 430 1370 460 {lab=C0_3}
N 1370 460 1370 470 {lab=C0_3}
N 1310 400 1310 500 {lab=VBN}
N 1310 400 1330 400 {lab=VBN}
N 1370 500 1470 500 {lab=VSS}
N 1370 530 1370 560 {lab=C0_4}
N 1370 560 1370 570 {lab=C0_4}
N 1310 500 1310 600 {lab=VBN}
N 1310 500 1330 500 {lab=VBN}
N 1370 600 1470 600 {lab=VSS}
N 1370 630 1370 660 {lab=C0_5}
N 1370 660 1370 670 {lab=C0_5}
N 1310 600 1310 700 {lab=VBN}
N 1310 600 1330 600 {lab=VBN}
N 1370 700 1470 700 {lab=VSS}
N 1370 730 1370 760 {lab=C0_6}
N 1370 760 1370 770 {lab=C0_6}
N 1310 700 1310 800 {lab=VBN}
N 1310 700 1330 700 {lab=VBN}
N 1370 800 1470 800 {lab=VSS}
N 1370 830 1370 860 {lab=C0_7}
N 1370 860 1370 870 {lab=C0_7}
N 1310 800 1310 900 {lab=VBN}
N 1310 800 1330 800 {lab=VBN}
N 1370 900 1470 900 {lab=VSS}
N 1370 930 1370 960 {lab=C0_8}
N 1370 960 1370 970 {lab=C0_8}
N 1310 900 1310 1000 {lab=VBN}
N 1310 900 1330 900 {lab=VBN}
N 1370 1000 1470 1000 {lab=VSS}
N 1370 1030 1370 1060 {lab=C0_9}
N 1370 1060 1370 1070 {lab=C0_9}
N 1310 1000 1310 1100 {lab=VBN}
N 1310 1000 1330 1000 {lab=VBN}
N 1370 1100 1470 1100 {lab=VSS}
N 1370 1130 1370 1160 {lab=C0_10}
N 1370 1160 1370 1170 {lab=C0_10}
N 1310 1100 1310 1200 {lab=VBN}
N 1310 1100 1330 1100 {lab=VBN}
N 1370 1200 1470 1200 {lab=VSS}
N 1370 1230 1370 1260 {lab=C0_11}
N 1370 1260 1370 1270 {lab=C0_11}
N 1310 1200 1310 1300 {lab=VBN}
N 1310 1200 1330 1200 {lab=VBN}
N 1370 1300 1470 1300 {lab=VSS}
N 1370 1330 1370 1360 {lab=C0_12}
N 1370 1360 1370 1370 {lab=C0_12}
N 1310 1300 1310 1400 {lab=VBN}
N 1310 1300 1330 1300 {lab=VBN}
N 1370 1400 1470 1400 {lab=VSS}
N 1370 1430 1370 1460 {lab=C0_13}
N 1370 1460 1370 1470 {lab=C0_13}
N 1310 1400 1310 1500 {lab=VBN}
N 1310 1400 1330 1400 {lab=VBN}
N 1370 1500 1470 1500 {lab=VSS}
N 1370 1530 1370 1560 {lab=C0_14}
N 1370 1560 1370 1570 {lab=C0_14}
N 1310 1500 1310 1600 {lab=VBN}
N 1310 1500 1330 1500 {lab=VBN}
N 1370 1600 1470 1600 {lab=VSS}
N 1370 1630 1370 1660 {lab=C0_15}
N 1370 1660 1370 1670 {lab=C0_15}
N 1310 1600 1310 1700 {lab=VBN}
N 1310 1600 1330 1600 {lab=VBN}
N 1370 1700 1470 1700 {lab=VSS}
N 1310 1700 1330 1700 {lab=VBN}
N 1310 1700 1310 1770 {lab=VBN}
N 1370 1730 1370 1820 {lab=VSS}
N -300 1770 -40 1770 {lab=VBN}
N -40 1770 410 1770 {lab=VBN}
N 410 1770 860 1770 {lab=VBN}
N 860 1770 1310 1770 {lab=VBN}
N -300 1820 20 1820 {lab=VSS}
N 20 1820 470 1820 {lab=VSS}
N 470 1820 920 1820 {lab=VSS}
N 920 1820 1370 1820 {lab=VSS}
N 20 -100 470 -100 {lab=S}
N 470 -100 920 -100 {lab=S}
N 920 -100 1370 -100 {lab=S}
N 1370 -100 1750 -100 {lab=S}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -300 -400 0 0 0.6 0.6 {}
T {node clamps, regenerative feedback, two-inverter gain stage and complement buffer} -300 -340 0 0 0.3 0.3 {}
T {node clamps} -20 -260 0 0 0.3 0.3 {}
T {first inverter} 1060 -260 0 0 0.3 0.3 {}
T {second inverter} 1560 -260 0 0 0.3 0.3 {}
T {12/1
low clamp, 62 nA at the trip point
like its replica in bias_gen} 180 -110 0 0 0.2 0.2 {}
T {24/1
high clamp, 62 nA at the trip point
like its replica in bias_gen} 180 50 0 0 0.2 0.2 {}
T {0.6/1
LVT, trip point 0.73 V at ss_cold
to 0.99 V at ff_hot} 1280 -110 0 0 0.2 0.2 {}
T {0.42/1.5
LVT and long, sets the trip point
and limits crowbar current} 1280 50 0 0 0.2 0.2 {}
T {1/0.15
output inverter} 1780 -110 0 0 0.2 0.2 {}
T {0.5/0.15
output inverter} 1780 50 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p0 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p1 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p2 lab=N}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=VBL}
C {ipin.sym} -300 80 0 0 {name=p4 lab=VBH}
C {opin.sym} 2000 0 0 0 {name=p5 lab=D}
C {opin.sym} 2400 400 0 0 {name=p6 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MCL L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MCH L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 80 0 0 {name=MN1 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -80 0 0 {name=MP1 L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -80 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -80 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -300 -200 20 -200 {lab=VDD}
N 20 -200 520 -200 {lab=VDD}
N 520 -200 1120 -200 {lab=VDD}
N 1120 -200 1620 -200 {lab=VDD}
N 20 -200 20 -110 {lab=VDD}
N 1120 -200 1120 -110 {lab=VDD}
N 1620 -200 1620 -110 {lab=VDD}
N -300 200 20 200 {lab=VSS}
N 20 200 520 200 {lab=VSS}
N 520 200 1120 200 {lab=VSS}
N 1120 200 1620 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N 1120 110 1120 200 {lab=VSS}
N 1620 110 1620 200 {lab=VSS}
N -300 -80 -20 -80 {lab=VBL}
N -300 80 -20 80 {lab=VBH}
N -300 0 20 0 {lab=N}
N 20 -50 20 0 {lab=N}
N 20 0 20 50 {lab=N}
N 20 0 520 0 {lab=N}
N 520 0 1060 0 {lab=N}
N 1060 -80 1060 0 {lab=N}
N 1060 0 1060 80 {lab=N}
N 1060 -80 1080 -80 {lab=N}
N 1060 80 1080 80 {lab=N}
N 1120 -50 1120 0 {lab=X}
N 1120 0 1120 50 {lab=X}
N 1120 0 1560 0 {lab=X}
N 1560 -80 1560 0 {lab=X}
N 1560 0 1560 80 {lab=X}
N 1560 -80 1580 -80 {lab=X}
N 1560 80 1580 80 {lab=X}
N 1620 -50 1620 0 {lab=D}
N 1620 0 1620 50 {lab=D}
N 1620 0 1900 0 {lab=D}
N 1900 0 2000 0 {lab=D}
N 20 -80 120 -80 {lab=VSS}
N 20 80 120 80 {lab=VDD}
N 1120 -80 1220 -80 {lab=VDD}
N 1120 80 1220 80 {lab=VSS}
N 1620 -80 1720 -80 {lab=VDD}
N 1620 80 1720 80 {lab=VSS}
T {complement buffer} 1940 220 0 0 0.3 0.3 {}
T {1/0.15
drives DB sharply, so both steering
switches of a pair are never off for long} 2180 300 0 0 0.2 0.2 {}
T {0.5/0.15
complement buffer} 2180 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 320 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 480 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 530 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 1900 0 1900 400 {lab=D}
N 1900 400 1960 400 {lab=D}
N 1960 320 1960 400 {lab=D}
N 1960 400 1960 480 {lab=D}
N 1960 320 1980 320 {lab=D}
N 1960 480 1980 480 {lab=D}
N 2020 270 2020 290 {lab=VDD}
N 2020 320 2120 320 {lab=VDD}
N 2020 480 2120 480 {lab=VSS}
N 2020 510 2020 530 {lab=VSS}
N 2020 350 2020 400 {lab=DB}
N 2020 400 2020 450 {lab=DB}
N 2020 400 2400 400 {lab=DB}
T {regenerative feedback} 440 -260 0 0 0.3 0.3 {}
T {3.6/1
feedback source on the low clamp line, 0.3 of
the clamp width, 19 nA at the trip point at tt} 680 -180 0 0 0.2 0.2 {}
T {0.42/0.15
LVT switch, on while D is high. Placed on the node
side, where its switching charge helps the decision} 680 -90 0 0 0.2 0.2 {}
T {0.42/0.35
shortest LVT PMOS switch, on while D is low} 680 30 0 0 0.2 0.2 {}
T {7.2/1
feedback sink on the high clamp line, 0.3 of
the clamp width, 20 nA at the trip point at tt} 680 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MFL L=1 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -60 0 0 {name=MSL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 60 0 0 {name=MSH L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 150 0 0 {name=MFH L=1 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -150 0 0 {name=l11 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 440 -60 0 0 {name=l12 sig_type=std_logic lab=D}
C {lab_pin.sym} 440 60 0 0 {name=l13 sig_type=std_logic lab=D}
C {lab_pin.sym} 440 150 0 0 {name=l14 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 620 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 150 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 520 -200 520 -180 {lab=VDD}
N 520 -120 520 -90 {lab=FL}
N 520 -30 520 0 {lab=N}
N 520 0 520 30 {lab=N}
N 520 90 520 120 {lab=FH}
N 520 180 520 200 {lab=VSS}
N 440 -150 480 -150 {lab=VBL}
N 440 -60 480 -60 {lab=D}
N 440 60 480 60 {lab=D}
N 440 150 480 150 {lab=VBH}
N 520 -150 620 -150 {lab=VSS}
N 520 -60 620 -60 {lab=VSS}
N 520 60 620 60 {lab=VDD}
N 520 150 620 150 {lab=VDD}

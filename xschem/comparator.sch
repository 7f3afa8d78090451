v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -300 -520 0 0 0.6 0.6 {}
T {node clamps, steered feedback current, two inverters and complements} -300 -460 0 0 0.3 0.3 {}
T {node clamps} -20 -260 0 0 0.3 0.3 {}
T {steered feedback} 340 -260 0 0 0.3 0.3 {}
T {first inverter} 1060 -260 0 0 0.3 0.3 {}
T {second inverter} 1560 -260 0 0 0.3 0.3 {}
T {complement buffer} 1940 220 0 0 0.3 0.3 {}
T {steering complement} 1940 -560 0 0 0.3 0.3 {}
T {12/1
low clamp, 62 nA at the trip point
like its replica in bias_gen} 180 -110 0 0 0.2 0.2 {}
T {24/1
high clamp, 62 nA at the trip point
like its replica in bias_gen} 180 50 0 0 0.2 0.2 {}
T {1.6/1.25
feedback source on the low clamp line,
about 7 nA at the trip point at tt, always
conducting, into N while D is high} 460 -400 0 0 0.2 0.2 {}
T {0.42/0.15 LVT, steering pairs, D against DH.
DH crosses D well above the node, so one
switch of each pair always conducts} 1000 240 0 0 0.2 0.2 {}
T {1/1.25 LVT
feedback sink on the high clamp line, about 6 nA at the
trip point at tt and 2 nA at ss_cold, from N while D is low. The pair
keeps h flat against the trip voltage offset} 180 220 0 0 0.2 0.2 {}
T {1.6/1.25 and 1/1.25 LVT
dump, a clamp pair that holds
DUMP near the trip point, so FL
and FH barely move when steered} 960 -360 0 0 0.2 0.2 {}
T {0.6/1
LVT, trip point 0.73 V at ss_cold
to 0.99 V at ff_hot} 1280 -110 0 0 0.2 0.2 {}
T {0.42/1.5
LVT and long, sets the trip point
and limits crowbar current} 1280 50 0 0 0.2 0.2 {}
T {2/0.5
long for gain, to narrow the
linear band at ff_hot} 1780 -110 0 0 0.2 0.2 {}
T {0.5/0.5
long for gain} 1780 50 0 0 0.2 0.2 {}
T {1/0.15
drives DB for the array switches} 2180 300 0 0 0.2 0.2 {}
T {0.5/0.15
complement buffer} 2180 460 0 0 0.2 0.2 {}
T {2/0.35 LVT
strong, so DH falls only once D
is well above the node} 2180 -500 0 0 0.2 0.2 {}
T {0.42/2
weak, same reason} 2180 -340 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p0 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p1 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p2 lab=N}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=VBL}
C {ipin.sym} -300 80 0 0 {name=p4 lab=VBH}
C {opin.sym} 2400 0 0 0 {name=p5 lab=D}
C {opin.sym} 2400 400 0 0 {name=p6 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MCL L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MCH L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 80 0 0 {name=MN1 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -80 0 0 {name=MP1 L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=MP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MFL L=1.25 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MSLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -60 0 0 {name=MSLD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MSHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 60 0 0 {name=MSHD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 150 0 0 {name=MFH L=1.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=MDL L=1.25 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=MDH L=1.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -420 0 0 {name=MPH L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -320 0 0 {name=MNH L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 20 -80 120 -80 {lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 80 120 80 {lab=VDD}
C {lab_pin.sym} 1220 -80 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 1120 -80 1220 -80 {lab=VDD}
C {lab_pin.sym} 1220 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 1120 80 1220 80 {lab=VSS}
C {lab_pin.sym} 1720 -80 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 1620 -80 1720 -80 {lab=VDD}
C {lab_pin.sym} 1720 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 1620 80 1720 80 {lab=VSS}
C {lab_pin.sym} 2120 320 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 2020 320 2120 320 {lab=VDD}
C {lab_pin.sym} 2120 480 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 2020 480 2120 480 {lab=VSS}
C {lab_pin.sym} 500 -150 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 420 -150 500 -150 {lab=VSS}
C {lab_pin.sym} 500 -60 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 420 -60 500 -60 {lab=VSS}
C {lab_pin.sym} 800 -60 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 720 -60 800 -60 {lab=VSS}
C {lab_pin.sym} 500 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 420 60 500 60 {lab=VSS}
C {lab_pin.sym} 800 60 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 720 60 800 60 {lab=VSS}
C {lab_pin.sym} 500 150 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 420 150 500 150 {lab=VDD}
C {lab_pin.sym} 1000 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 920 -150 1000 -150 {lab=VSS}
C {lab_pin.sym} 1000 150 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 920 150 1000 150 {lab=VDD}
C {lab_pin.sym} 2120 -420 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 2020 -420 2120 -420 {lab=VDD}
C {lab_pin.sym} 2120 -320 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 2020 -320 2120 -320 {lab=VSS}
N -300 -200 20 -200 {lab=VDD}
N 20 -200 420 -200 {lab=VDD}
N 420 -200 920 -200 {lab=VDD}
N 920 -200 1120 -200 {lab=VDD}
N 1120 -200 1620 -200 {lab=VDD}
N 20 -200 20 -110 {lab=VDD}
N 1120 -200 1120 -110 {lab=VDD}
N 1620 -200 1620 -110 {lab=VDD}
N 420 -200 420 -180 {lab=VDD}
N 920 -200 920 -180 {lab=VDD}
N -300 200 20 200 {lab=VSS}
N 20 200 420 200 {lab=VSS}
N 420 200 920 200 {lab=VSS}
N 920 200 1120 200 {lab=VSS}
N 1120 200 1620 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N 1120 110 1120 200 {lab=VSS}
N 1620 110 1620 200 {lab=VSS}
N 420 180 420 200 {lab=VSS}
N 920 180 920 200 {lab=VSS}
N -300 -80 -20 -80 {lab=VBL}
N -300 80 -20 80 {lab=VBH}
C {lab_pin.sym} 360 -150 0 0 {name=l19 sig_type=std_logic lab=VBL}
N 360 -150 380 -150 {lab=VBL}
C {lab_pin.sym} 360 150 0 0 {name=l20 sig_type=std_logic lab=VBH}
N 360 150 380 150 {lab=VBH}
C {lab_pin.sym} 860 -150 0 0 {name=l21 sig_type=std_logic lab=VBL}
N 860 -150 880 -150 {lab=VBL}
C {lab_pin.sym} 860 150 0 0 {name=l22 sig_type=std_logic lab=VBH}
N 860 150 880 150 {lab=VBH}
N -300 0 20 0 {lab=N}
N 20 -50 20 0 {lab=N}
N 20 0 20 50 {lab=N}
N 20 0 420 0 {lab=N}
N 420 0 1060 0 {lab=N}
N 1060 -80 1060 0 {lab=N}
N 1060 0 1060 80 {lab=N}
N 1060 -80 1080 -80 {lab=N}
N 1060 80 1080 80 {lab=N}
N 420 -120 420 -100 {lab=FL}
N 420 -100 720 -100 {lab=FL}
N 420 -100 420 -90 {lab=FL}
N 720 -100 720 -90 {lab=FL}
C {lab_pin.sym} 360 -60 0 0 {name=l23 sig_type=std_logic lab=D}
N 360 -60 380 -60 {lab=D}
C {lab_pin.sym} 660 -60 0 0 {name=l24 sig_type=std_logic lab=DH}
N 660 -60 680 -60 {lab=DH}
N 420 -30 420 0 {lab=N}
N 420 0 420 30 {lab=N}
N 420 90 420 100 {lab=FH}
N 420 100 720 100 {lab=FH}
N 420 100 420 120 {lab=FH}
N 720 90 720 100 {lab=FH}
C {lab_pin.sym} 360 60 0 0 {name=l25 sig_type=std_logic lab=DH}
N 360 60 380 60 {lab=DH}
C {lab_pin.sym} 660 60 0 0 {name=l26 sig_type=std_logic lab=D}
N 660 60 680 60 {lab=D}
N 720 -30 720 -20 {lab=DUMP}
N 720 -20 920 -20 {lab=DUMP}
N 720 30 720 20 {lab=DUMP}
N 720 20 920 20 {lab=DUMP}
N 920 -120 920 -20 {lab=DUMP}
N 920 -20 920 20 {lab=DUMP}
N 920 20 920 120 {lab=DUMP}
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
N 1900 0 2400 0 {lab=D}
N 1900 0 1900 400 {lab=D}
N 1900 400 1960 400 {lab=D}
N 1960 320 1960 400 {lab=D}
N 1960 400 1960 480 {lab=D}
N 1960 320 1980 320 {lab=D}
N 1960 480 1980 480 {lab=D}
N 2020 270 2020 290 {lab=VDD}
C {lab_pin.sym} 2020 270 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 2020 510 2020 530 {lab=VSS}
C {lab_pin.sym} 2020 530 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 2020 350 2020 400 {lab=DB}
N 2020 400 2020 450 {lab=DB}
N 2020 400 2400 400 {lab=DB}
N 1900 -370 1900 0 {lab=D}
N 1900 -370 1960 -370 {lab=D}
N 1960 -420 1960 -370 {lab=D}
N 1960 -370 1960 -320 {lab=D}
N 1960 -420 1980 -420 {lab=D}
N 1960 -320 1980 -320 {lab=D}
N 2020 -470 2020 -450 {lab=VDD}
C {lab_pin.sym} 2020 -470 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 2020 -290 2020 -270 {lab=VSS}
C {lab_pin.sym} 2020 -270 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 2020 -390 2020 -370 {lab=DH}
N 2020 -370 2020 -350 {lab=DH}
N 2020 -370 2240 -370 {lab=DH}
C {lab_pin.sym} 2240 -370 0 1 {name=l31 sig_type=std_logic lab=DH}
C {lab_pin.sym} 720 -100 0 1 {name=l32 sig_type=std_logic lab=FL}
C {lab_pin.sym} 720 100 0 1 {name=l33 sig_type=std_logic lab=FH}
C {lab_pin.sym} 920 -20 0 1 {name=l34 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1560 0 0 0 {name=l35 sig_type=std_logic lab=X}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -300 -400 0 0 0.6 0.6 {}
T {node clamps, two-inverter gain stage and complement buffer} -300 -340 0 0 0.3 0.3 {}
T {node clamps} -20 -260 0 0 0.3 0.3 {}
T {first inverter} 560 -260 0 0 0.3 0.3 {}
T {second inverter} 1060 -260 0 0 0.3 0.3 {}
T {12/1
low clamp, 62 nA at the trip point
like its replica in bias_gen} 180 -110 0 0 0.2 0.2 {}
T {24/1
high clamp, 62 nA at the trip point
like its replica in bias_gen} 180 50 0 0 0.2 0.2 {}
T {0.6/1
LVT, trip point 0.73 V at ss_cold
to 0.99 V at ff_hot} 780 -110 0 0 0.2 0.2 {}
T {0.42/1.5
LVT and long, sets the trip point
and limits crowbar current} 780 50 0 0 0.2 0.2 {}
T {1/0.15
output inverter} 1280 -110 0 0 0.2 0.2 {}
T {0.5/0.15
output inverter} 1280 50 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p0 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p1 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p2 lab=N}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=VBL}
C {ipin.sym} -300 80 0 0 {name=p4 lab=VBH}
C {opin.sym} 1500 0 0 0 {name=p5 lab=D}
C {opin.sym} 1900 400 0 0 {name=p6 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MCL L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MCH L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 80 0 0 {name=MN1 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -80 0 0 {name=MP1 L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -80 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -80 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -300 -200 20 -200 {lab=VDD}
N 20 -200 620 -200 {lab=VDD}
N 620 -200 1120 -200 {lab=VDD}
N 20 -200 20 -110 {lab=VDD}
N 620 -200 620 -110 {lab=VDD}
N 1120 -200 1120 -110 {lab=VDD}
N -300 200 20 200 {lab=VSS}
N 20 200 620 200 {lab=VSS}
N 620 200 1120 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N 620 110 620 200 {lab=VSS}
N 1120 110 1120 200 {lab=VSS}
N -300 -80 -20 -80 {lab=VBL}
N -300 80 -20 80 {lab=VBH}
N -300 0 20 0 {lab=N}
N 20 -50 20 0 {lab=N}
N 20 0 20 50 {lab=N}
N 20 0 560 0 {lab=N}
N 560 -80 560 0 {lab=N}
N 560 0 560 80 {lab=N}
N 560 -80 580 -80 {lab=N}
N 560 80 580 80 {lab=N}
N 620 -50 620 0 {lab=X}
N 620 0 620 50 {lab=X}
N 620 0 1060 0 {lab=X}
N 1060 -80 1060 0 {lab=X}
N 1060 0 1060 80 {lab=X}
N 1060 -80 1080 -80 {lab=X}
N 1060 80 1080 80 {lab=X}
N 1120 -50 1120 0 {lab=D}
N 1120 0 1120 50 {lab=D}
N 1120 0 1400 0 {lab=D}
N 1400 0 1500 0 {lab=D}
N 20 -80 120 -80 {lab=VSS}
N 20 80 120 80 {lab=VDD}
N 620 -80 720 -80 {lab=VDD}
N 620 80 720 80 {lab=VSS}
N 1120 -80 1220 -80 {lab=VDD}
N 1120 80 1220 80 {lab=VSS}
T {complement buffer} 1440 220 0 0 0.3 0.3 {}
T {1/0.15
drives DB sharply, so both steering
switches of a pair are never off for long} 1680 300 0 0 0.2 0.2 {}
T {0.5/0.15
complement buffer} 1680 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 320 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 480 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 530 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 1400 0 1400 400 {lab=D}
N 1400 400 1460 400 {lab=D}
N 1460 320 1460 400 {lab=D}
N 1460 400 1460 480 {lab=D}
N 1460 320 1480 320 {lab=D}
N 1460 480 1480 480 {lab=D}
N 1520 270 1520 290 {lab=VDD}
N 1520 320 1620 320 {lab=VDD}
N 1520 480 1620 480 {lab=VSS}
N 1520 510 1520 530 {lab=VSS}
N 1520 350 1520 400 {lab=DB}
N 1520 400 1520 450 {lab=DB}
N 1520 400 1900 400 {lab=DB}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=BL0}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=BL1}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=BL2}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=BL3}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=SEL0}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=SEL1}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=SEL2}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=SEL3}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=X}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
T {under 30 mV at 60 uA, sf cold} -40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {under 30 mV at 60 uA, sf cold} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=BL1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=SEL1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {under 30 mV at 60 uA, sf cold} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=BL2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=SEL2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {under 30 mV at 60 uA, sf cold} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=BL3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=SEL3}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=X}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}

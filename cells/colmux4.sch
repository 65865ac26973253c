v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {under 30 mV at 60 uA, sf cold} 0 120 0 0 0.25 0.25 {}
N -240 -120 20 -120 {lab=BL0}
N 20 -120 20 -30 {lab=BL0}
N -240 -80 -20 -80 {lab=SEL0}
N -20 -80 -20 0 {lab=SEL0}
N 20 30 20 80 {lab=X}
N 20 0 60 0 {lab=VSS}
N -240 -200 240 -200 {lab=BL1}
N 240 -200 240 -30 {lab=BL1}
N -240 -160 200 -160 {lab=SEL1}
N 200 -160 200 0 {lab=SEL1}
N 240 30 240 80 {lab=X}
N 240 0 280 0 {lab=VSS}
N -240 -280 460 -280 {lab=BL2}
N 460 -280 460 -30 {lab=BL2}
N -240 -240 420 -240 {lab=SEL2}
N 420 -240 420 0 {lab=SEL2}
N 460 30 460 80 {lab=X}
N 460 0 500 0 {lab=VSS}
N -240 -360 680 -360 {lab=BL3}
N 680 -360 680 -30 {lab=BL3}
N -240 -320 640 -320 {lab=SEL3}
N 640 -320 640 0 {lab=SEL3}
N 680 30 680 80 {lab=X}
N 680 0 720 0 {lab=VSS}
N 20 80 240 80 {lab=X}
N 240 80 460 80 {lab=X}
N 460 80 680 80 {lab=X}
N 680 80 840 80 {lab=X}
C {devices/ipin.sym} -240 -120 0 0 {name=p1 lab=BL0}
C {devices/ipin.sym} -240 -200 0 0 {name=p2 lab=BL1}
C {devices/ipin.sym} -240 -280 0 0 {name=p3 lab=BL2}
C {devices/ipin.sym} -240 -360 0 0 {name=p4 lab=BL3}
C {devices/ipin.sym} -240 -80 0 0 {name=p5 lab=SEL0}
C {devices/ipin.sym} -240 -160 0 0 {name=p6 lab=SEL1}
C {devices/ipin.sym} -240 -240 0 0 {name=p7 lab=SEL2}
C {devices/ipin.sym} -240 -320 0 0 {name=p8 lab=SEL3}
C {devices/iopin.sym} 840 80 0 0 {name=p9 lab=X}
C {devices/iopin.sym} -240 160 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l4 lab=VSS}

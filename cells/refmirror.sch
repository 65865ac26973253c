v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode unit, drawn as two
W=2 halves at the centre} -40 -170 0 0 0.25 0.25 {}
T {sinks i_ref/2, drawn as two
W=2 halves about the diode} 400 -170 0 0 0.25 0.25 {}
N -20 0 -20 -100 {lab=IN}
N 20 -30 20 -100 {lab=IN}
N 20 30 20 100 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 200 0 200 -100 {lab=IN}
N 240 -30 240 -100 {lab=IN}
N 240 30 240 100 {lab=VSS}
N 240 0 280 0 {lab=VSS}
N 420 0 420 -100 {lab=IN}
N 460 -30 460 -60 {lab=OUT0}
N 460 30 460 100 {lab=VSS}
N 460 0 500 0 {lab=VSS}
N 640 0 640 -100 {lab=IN}
N 680 -30 680 -60 {lab=OUT1}
N 680 30 680 100 {lab=VSS}
N 680 0 720 0 {lab=VSS}
N 860 0 860 -100 {lab=IN}
N 900 -30 900 -60 {lab=OUT2}
N 900 30 900 100 {lab=VSS}
N 900 0 940 0 {lab=VSS}
N 1080 0 1080 -100 {lab=IN}
N 1120 -30 1120 -60 {lab=OUT3}
N 1120 30 1120 100 {lab=VSS}
N 1120 0 1160 0 {lab=VSS}
N -200 -100 -20 -100 {lab=IN}
N -20 -100 20 -100 {lab=IN}
N 20 -100 200 -100 {lab=IN}
N 200 -100 240 -100 {lab=IN}
N 240 -100 420 -100 {lab=IN}
N 420 -100 640 -100 {lab=IN}
N 640 -100 860 -100 {lab=IN}
N 860 -100 1080 -100 {lab=IN}
N -200 100 20 100 {lab=VSS}
N 20 100 240 100 {lab=VSS}
N 240 100 460 100 {lab=VSS}
N 460 100 680 100 {lab=VSS}
N 680 100 900 100 {lab=VSS}
N 900 100 1120 100 {lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 1280 -60 0 0 {name=p2 lab=OUT0}
C {devices/iopin.sym} 1280 -20 0 0 {name=p3 lab=OUT1}
C {devices/iopin.sym} 1280 20 0 0 {name=p4 lab=OUT2}
C {devices/iopin.sym} 1280 60 0 0 {name=p5 lab=OUT3}
C {devices/iopin.sym} -200 -220 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 100 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l3 lab=OUT0}
C {devices/lab_pin.sym} 500 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l5 lab=OUT1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 900 -60 0 1 {name=l7 lab=OUT2}
C {devices/lab_pin.sym} 940 0 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l9 lab=OUT3}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l10 lab=VSS}

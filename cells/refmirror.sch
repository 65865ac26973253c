v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=OUT0}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=OUT1}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=OUT2}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=OUT3}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
T {diode unit, area for matching} -40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {diode unit, area for matching} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {one unit sinks i_ref/2} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=OUT0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {one unit sinks i_ref/2} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=OUT1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=IN}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {one unit sinks i_ref/2} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 lab=OUT2}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 20 280 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 lab=VSS}
T {one unit sinks i_ref/2} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l21 lab=OUT3}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 lab=IN}
C {devices/lab_pin.sym} 320 280 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 0 {name=l24 lab=VSS}
C {devices/capa.sym} 0 600 0 0 {name=Cw1 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 570 0 0 {name=l25 lab=IN}
C {devices/lab_pin.sym} 0 630 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 200 600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 570 0 0 {name=l27 lab=OUT0}
C {devices/lab_pin.sym} 200 630 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 570 0 0 {name=l29 lab=OUT1}
C {devices/lab_pin.sym} 400 630 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 570 0 0 {name=l31 lab=OUT2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 800 600 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 570 0 0 {name=l33 lab=OUT3}
C {devices/lab_pin.sym} 800 630 0 0 {name=l34 lab=VSS}

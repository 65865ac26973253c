v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VCLAMP}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
T {10 uA, tails take 0.4 each} -40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {triode, isolates vbp from the pin} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {holds tail gate drive to vdd} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 320 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 0 380 0 0 {name=l10 lab=VDD}
T {about 2 pF, 80 MHz with 1 kohm} 160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 350 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 320 0 0 {name=l11 lab=VCLAMP}
C {devices/lab_pin.sym} 200 380 0 0 {name=l12 lab=VSS}
C {devices/capa.sym} 400 350 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 320 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 400 380 0 0 {name=l14 lab=VSS}
C {devices/capa.sym} 600 350 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 320 0 0 {name=l15 lab=VCLAMP}
C {devices/lab_pin.sym} 600 380 0 0 {name=l16 lab=VSS}

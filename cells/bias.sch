v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 uA diode, tails take 0.4 each} -40 -420 0 0 0.2 0.2 {}
T {switch on the pin side,
its drop stays out of VSG} -260 -230 0 0 0.2 0.2 {}
T {triode, isolates VBP from the pin,
off in power-down} 200 -320 0 0 0.2 0.2 {}
T {wake bypass of M2, a pair for either end
of VBP's swing, NMOS narrow to keep
VBP's junction on VSS small} 460 -330 0 0 0.2 0.2 {}
T {pulls VBP to VDD in power-down,
long for low leakage} 620 -420 0 0 0.2 0.2 {}
T {holds tail gate drive to VDD} 1040 -220 0 0 0.2 0.2 {}
T {wire} 1040 -10 0 0 0.2 0.2 {}
T {about 2 pF, 80 MHz with 1 kohm} 700 160 0 0 0.2 0.2 {}
T {wire} 980 290 0 0 0.2 0.2 {}
T {minimum size logic; pull-ups that
are off in power-down are long,
for low leakage} -260 -20 0 0 0.2 0.2 {}
T {series pull-down at 2x} 300 300 0 0 0.2 0.2 {}
N -300 -440 1120 -440 {lab=}
N -300 440 1120 440 {lab=}
N 20 -340 40 -340 {lab=}
N 20 -370 20 -440 {lab=}
N -20 -340 -60 -340 {lab=}
N -60 -340 -60 -280 {lab=}
N -60 -280 20 -280 {lab=}
N 20 -310 20 -280 {lab=}
N 20 -280 20 -240 {lab=}
N 20 -240 740 -240 {lab=}
N 20 -160 40 -160 {lab=}
N 20 -190 20 -240 {lab=}
N 20 -130 20 -80 {lab=}
N 20 -80 -300 -80 {lab=}
N 260 -160 280 -160 {lab=}
N 260 -190 260 -240 {lab=}
N 260 -130 260 -80 {lab=}
N 260 -80 1120 -80 {lab=}
N 500 -160 520 -160 {lab=}
N 500 -190 500 -240 {lab=}
N 500 -130 500 -80 {lab=}
N 720 -160 740 -160 {lab=}
N 720 -190 720 -240 {lab=}
N 720 -130 720 -80 {lab=}
N 880 -330 900 -330 {lab=}
N 880 -360 880 -440 {lab=}
N 880 -300 880 -80 {lab=}
N 1020 -330 1020 -440 {lab=}
N 1020 -270 1020 -80 {lab=}
N 1020 -30 1020 -80 {lab=}
N 1020 30 1020 60 {lab=}
N 800 270 800 240 {lab=}
N 800 240 1120 240 {lab=}
N 800 330 800 440 {lab=}
N 960 270 960 240 {lab=}
N 960 330 960 440 {lab=}
N -140 120 -120 120 {lab=}
N -140 240 -120 240 {lab=}
N -140 90 -140 80 {lab=}
N -140 270 -140 300 {lab=}
N -180 120 -200 120 {lab=}
N -200 120 -200 240 {lab=}
N -200 240 -180 240 {lab=}
N -300 180 -200 180 {lab=}
N -140 150 -140 180 {lab=}
N -140 180 -140 210 {lab=}
N -140 180 -60 180 {lab=}
N 100 60 120 60 {lab=}
N 260 60 280 60 {lab=}
N 260 270 280 270 {lab=}
N 260 370 280 370 {lab=}
N 100 30 100 20 {lab=}
N 100 20 260 20 {lab=}
N 260 20 260 30 {lab=}
N 100 90 100 110 {lab=}
N 100 110 260 110 {lab=}
N 260 110 260 90 {lab=}
N 260 110 260 240 {lab=}
N 260 300 260 340 {lab=}
N 260 400 260 440 {lab=}
N 60 60 40 60 {lab=}
N 40 60 40 360 {lab=}
N 40 270 220 270 {lab=}
N -300 360 40 360 {lab=}
N 260 110 480 110 {lab=}
N 540 60 560 60 {lab=}
N 540 180 560 180 {lab=}
N 540 30 540 20 {lab=}
N 540 210 540 440 {lab=}
N 500 60 480 60 {lab=}
N 480 60 480 180 {lab=}
N 480 180 500 180 {lab=}
N 540 90 540 120 {lab=}
N 540 120 540 150 {lab=}
N 540 120 640 120 {lab=}
C {devices/ipin.sym} -300 -80 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -300 180 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -300 360 0 0 {name=p3 lab=WAKE}
C {devices/opin.sym} 1120 -80 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} 1120 240 0 0 {name=p5 lab=VCLAMP}
C {devices/iopin.sym} -300 -440 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 440 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -340 0 1 {name=l1 lab=VDD}
C {devices/lab_wire.sym} 140 -240 0 0 {name=l2 lab=DIODE}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -160 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l4 lab=PD_B}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=M2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l6 lab=PD_B}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l8 lab=WAKE_A}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l10 lab=WAKE_N}
C {sky130_fd_pr/pfet_01v8.sym} 860 -330 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 840 -330 0 0 {name=l12 lab=PD_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -300 2 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/capa.sym} 1020 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/capa.sym} 960 300 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} -160 120 0 0 {name=M7 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 120 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -160 240 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 240 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -140 80 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -140 300 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -60 180 0 1 {name=l18 lab=PD_B}
C {sky130_fd_pr/pfet_01v8.sym} 80 60 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 60 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 60 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 60 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 270 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 370 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 100 20 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 60 0 0 {name=l24 lab=PD_B}
C {devices/lab_pin.sym} 220 370 0 0 {name=l25 lab=PD_B}
C {devices/lab_wire.sym} 400 110 0 0 {name=l26 lab=WAKE_N}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M13 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 60 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 180 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 540 20 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 640 120 0 1 {name=l30 lab=WAKE_A}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset inverter, minimum size} -40 440 0 0 0.25 0.25 {}
T {sense enable inverter, minimum size} -40 760 0 0 0.25 0.25 {}
T {reset gate, minimum size for low injection} -340 180 0 0 0.25 0.25 {}
T {input inverter, 11 uA at its trip point (tt)
lvt keeps the trip above 0.75 V cold} -160 -150 0 0 0.25 0.25 {}
T {long and narrow for low standing current
its offset is nulled on SN during reset} 170 130 0 0 0.25 0.25 {}
T {low clamp, keeps the sinking
mirror out of triode} 280 -360 0 0 0.25 0.25 {}
T {clamp off while SAE is high,
minimum size} 380 -260 0 0 0.25 0.25 {}
T {feedback, holds SN against
30 uA after fall k} 520 -360 0 0 0.25 0.25 {}
T {output gate, series pull-up at 3x} 840 -360 0 0 0.25 0.25 {}
N -440 -280 160 -280 {lab=VDD}
N 160 -280 340 -280 {lab=VDD}
N 340 -280 580 -280 {lab=VDD}
N 580 -280 900 -280 {lab=VDD}
N -440 280 160 280 {lab=VSS}
N 160 280 580 280 {lab=VSS}
N 580 280 900 280 {lab=VSS}
N 900 280 1140 280 {lab=VSS}
N -320 380 -220 380 {lab=VDD}
N -220 380 -220 410 {lab=VDD}
N -320 620 -220 620 {lab=VSS}
N -220 620 -220 590 {lab=VSS}
N -440 500 -260 500 {lab=LRST}
N -260 440 -260 500 {lab=LRST}
N -260 500 -260 560 {lab=LRST}
N -220 470 -220 500 {lab=LRST_B}
N -220 500 -220 530 {lab=LRST_B}
N -220 500 -100 500 {lab=LRST_B}
N -220 440 -180 440 {lab=VDD}
N -220 560 -180 560 {lab=VSS}
N -320 700 -220 700 {lab=VDD}
N -220 700 -220 730 {lab=VDD}
N -320 940 -220 940 {lab=VSS}
N -220 940 -220 910 {lab=VSS}
N -440 820 -260 820 {lab=SAE}
N -260 760 -260 820 {lab=SAE}
N -260 820 -260 880 {lab=SAE}
N -220 790 -220 820 {lab=SAE_B}
N -220 820 -220 850 {lab=SAE_B}
N -220 820 -100 820 {lab=SAE_B}
N -220 760 -180 760 {lab=VDD}
N -220 880 -180 880 {lab=VSS}
N -440 0 -260 0 {lab=SN}
N -260 0 -20 0 {lab=SN}
N -20 0 120 0 {lab=SN}
N -260 0 -260 50 {lab=SN}
N -20 0 -20 50 {lab=SN}
N -260 110 -260 140 {lab=SN_B}
N -260 140 -20 140 {lab=SN_B}
N -20 140 -20 110 {lab=SN_B}
N -320 80 -300 80 {lab=LRST_B}
N -80 80 -60 80 {lab=LRST}
N -260 80 -220 80 {lab=VDD}
N -20 80 20 80 {lab=VSS}
N 120 -80 120 0 {lab=SN}
N 120 0 120 80 {lab=SN}
N 160 -110 160 -280 {lab=VDD}
N 160 110 160 280 {lab=VSS}
N 160 -50 160 0 {lab=SN_B}
N 160 0 160 50 {lab=SN_B}
N 160 0 300 0 {lab=SN_B}
N 300 0 540 0 {lab=SN_B}
N 160 -80 200 -80 {lab=VDD}
N 160 80 200 80 {lab=VSS}
N 300 0 300 -120 {lab=SN_B}
N 340 -240 340 -280 {lab=VDD}
N 340 -180 340 -150 {lab=CLAMP_D}
N 340 -210 380 -210 {lab=VSS}
N 340 -90 340 -50 {lab=SN}
N 340 -120 380 -120 {lab=VSS}
N 580 -280 580 -230 {lab=VDD}
N 580 -170 580 -110 {lab=FB_P}
N 580 -50 580 0 {lab=SN}
N 580 0 580 50 {lab=SN}
N 580 0 620 0 {lab=SN}
N 580 110 580 170 {lab=FB_N}
N 580 230 580 280 {lab=VSS}
N 540 -80 540 0 {lab=SN_B}
N 540 0 540 80 {lab=SN_B}
N 520 -200 540 -200 {lab=SAE_B}
N 520 200 540 200 {lab=SAE}
N 580 -200 620 -200 {lab=VDD}
N 580 -80 620 -80 {lab=VDD}
N 580 80 620 80 {lab=VSS}
N 580 200 620 200 {lab=VSS}
N 900 -280 900 -230 {lab=VDD}
N 900 -170 900 -110 {lab=NOR_P}
N 900 -50 900 0 {lab=Q}
N 900 0 900 50 {lab=Q}
N 900 0 1140 0 {lab=Q}
N 1140 0 1140 50 {lab=Q}
N 1140 0 1280 0 {lab=Q}
N 900 110 900 280 {lab=VSS}
N 1140 110 1140 280 {lab=VSS}
N 860 -80 860 0 {lab=SN_B}
N 860 0 860 80 {lab=SN_B}
N 820 0 860 0 {lab=SN_B}
N 840 -200 860 -200 {lab=SAE_B}
N 1080 80 1100 80 {lab=SAE_B}
N 900 -200 940 -200 {lab=VDD}
N 900 -80 940 -80 {lab=VDD}
N 900 80 940 80 {lab=VSS}
N 1140 80 1180 80 {lab=VSS}
C {devices/ipin.sym} -440 0 0 0 {name=p1 lab=SN}
C {devices/ipin.sym} -440 820 0 0 {name=p2 lab=SAE}
C {devices/ipin.sym} -440 500 0 0 {name=p3 lab=LRST}
C {devices/opin.sym} 1280 0 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -440 -280 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -440 280 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -240 440 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 560 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -240 760 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 880 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 80 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -280 80 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -80 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 80 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 80 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -80 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 80 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 80 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -120 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -210 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -140 140 0 0 {name=l1 lab=SN_B}
C {devices/lab_wire.sym} 240 0 0 0 {name=l2 lab=SN_B}
C {devices/lab_wire.sym} 580 -140 0 0 {name=l3 lab=FB_P}
C {devices/lab_wire.sym} 580 140 0 0 {name=l4 lab=FB_N}
C {devices/lab_wire.sym} 900 -140 0 0 {name=l5 lab=NOR_P}
C {devices/lab_wire.sym} 340 -165 0 0 {name=l40 lab=CLAMP_D}
C {devices/lab_pin.sym} -320 380 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -320 620 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -100 500 0 1 {name=l8 lab=LRST_B}
C {devices/lab_pin.sym} -180 440 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -180 560 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -320 700 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -320 940 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -100 820 0 1 {name=l13 lab=SAE_B}
C {devices/lab_pin.sym} -180 760 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -180 880 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -320 80 0 0 {name=l16 lab=LRST_B}
C {devices/lab_pin.sym} -80 80 0 0 {name=l17 lab=LRST}
C {devices/lab_pin.sym} -220 80 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 80 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 200 80 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l22 lab=SN}
C {devices/lab_pin.sym} 380 -120 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=SN}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l25 lab=SAE_B}
C {devices/lab_pin.sym} 520 200 0 0 {name=l26 lab=SAE}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 620 80 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l31 lab=SN_B}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l32 lab=SAE_B}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l33 lab=SAE_B}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 940 80 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 300 -210 0 0 {name=l38 lab=SAE_B}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l39 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=SN}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=SAE}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=LRST}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {reset inverter, minimum size} -20 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=LRST}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=LRST_B}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=LRST_B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=LRST}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {sense enable inverter, minimum size} 280 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=SAE}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l11 lab=SAE_B}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=SAE_B}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=SAE}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
T {reset gate, minimum size for low injection} 580 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 lab=SN}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=LRST}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l19 lab=SN_B}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=SN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=LRST_B}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=SN_B}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
T {input inverter, 11 uA at its trip point (tt)} 880 -270 0 0 0.2 0.2 {}
T {lvt keeps the trip above 0.75 V cold} 880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 lab=SN}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l27 lab=SN_B}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l28 lab=VDD}
T {long and narrow for low standing current} 880 50 0 0 0.2 0.2 {}
T {its offset is nulled on SN during reset} 880 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l29 lab=SN_B}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 lab=SN}
C {devices/lab_pin.sym} 920 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 lab=VSS}
T {feedback, holds SN against 30 uA after fall k} 1180 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l34 lab=SAE_B}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l35 lab=FB_P}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l37 lab=FB_P}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l38 lab=SN_B}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l39 lab=SN}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l41 lab=SN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=SN_B}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l43 lab=FB_N}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l45 lab=FB_N}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l46 lab=SAE}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l48 lab=VSS}
T {output gate, series pull-up at 3x} 1480 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l50 lab=SAE_B}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l51 lab=NOR_P}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l53 lab=NOR_P}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l54 lab=SN_B}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l55 lab=Q}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l57 lab=Q}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l58 lab=SN_B}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l62 lab=SAE_B}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l64 lab=VSS}
T {low clamp, keeps the sinking mirror out of triode} 580 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l76 lab=SN_B}
C {devices/lab_pin.sym} 620 280 0 0 {name=l77 lab=SN}
C {devices/lab_pin.sym} 620 250 0 0 {name=l78 lab=VSS}
T {wire loads} 1780 -370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -300 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l65 lab=SN}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 1900 -300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l67 lab=SN_B}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 2000 -300 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l69 lab=Q}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 1800 -150 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=l71 lab=SAE_B}
C {devices/lab_pin.sym} 1800 -120 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 1900 -150 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l73 lab=LRST_B}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=l74 lab=VSS}

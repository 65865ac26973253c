v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=X}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=XS}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=Z}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=VCLAMP}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=IDLE}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
T {0.4 of the bias diode, 4 uA} -40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {wide, length balances tail and ceiling} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VCLAMP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=NM}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {wide, length balances tail and ceiling} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=XS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=GC}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {long load for gain} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=NM}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=NM}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {long load for gain} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 lab=GC}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=NM}
C {devices/lab_pin.sym} 20 280 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 lab=VSS}
T {wide lvt, gate stays under the ceiling} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 250 0 0 {name=M6 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 lab=GC}
C {devices/lab_pin.sym} 320 280 0 0 {name=l23 lab=X}
C {devices/lab_pin.sym} 320 250 0 0 {name=l24 lab=VSS}
T {lvt unit, area for matching, headroom} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=M7 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} 620 280 0 0 {name=l27 lab=PG}
C {devices/lab_pin.sym} 620 250 0 0 {name=l28 lab=VDD}
T {lvt unit, area for matching, headroom} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=M8 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 880 250 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 920 280 0 0 {name=l31 lab=PG}
C {devices/lab_pin.sym} 920 250 0 0 {name=l32 lab=VDD}
T {lvt unit, area for matching, headroom} -40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M9 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 lab=PG}
C {devices/lab_pin.sym} 20 530 0 0 {name=l35 lab=Z}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=VDD}
T {lvt unit, area for matching, headroom} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=M10 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l38 lab=PG}
C {devices/lab_pin.sym} 320 530 0 0 {name=l39 lab=Z}
C {devices/lab_pin.sym} 320 500 0 0 {name=l40 lab=VDD}
T {replica cell, holds i_on when idle} 560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M11 L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l41 lab=X}
C {devices/lab_pin.sym} 580 500 0 0 {name=l42 lab=IDLE}
C {devices/lab_pin.sym} 620 530 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l44 lab=VSS}
T {about 21 kohm, zero near the crossing} -40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 850 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 850 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 0 820 0 0 {name=l46 lab=GC}
C {devices/lab_pin.sym} 0 880 0 0 {name=l47 lab=ZC}
T {about 170 fF, dominant pole} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 850 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 820 0 0 {name=l48 lab=ZC}
C {devices/lab_pin.sym} 200 880 0 0 {name=l49 lab=VSS}
C {devices/capa.sym} 400 850 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 820 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 400 880 0 0 {name=l51 lab=VSS}
C {devices/capa.sym} 600 850 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 820 0 0 {name=l52 lab=GC}
C {devices/lab_pin.sym} 600 880 0 0 {name=l53 lab=VSS}
C {devices/capa.sym} 800 850 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 820 0 0 {name=l54 lab=PG}
C {devices/lab_pin.sym} 800 880 0 0 {name=l55 lab=VSS}
C {devices/capa.sym} 1000 850 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 820 0 0 {name=l56 lab=Z}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l57 lab=VSS}
C {devices/capa.sym} 1200 850 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l58 lab=TAIL}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l59 lab=VSS}
C {devices/capa.sym} 1400 850 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 820 0 0 {name=l60 lab=NM}
C {devices/lab_pin.sym} 1400 880 0 0 {name=l61 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 -180 0 1 {name=p1 lab=X}
C {devices/ipin.sym} -40 -490 0 0 {name=p2 lab=XS}
C {devices/opin.sym} 1580 -590 0 0 {name=p3 lab=Z}
C {devices/ipin.sym} -40 -550 0 0 {name=p4 lab=VCLAMP}
C {devices/ipin.sym} -40 -640 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -40 -110 0 0 {name=p6 lab=IDLE}
C {devices/iopin.sym} -40 -720 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -40 -40 0 1 {name=p8 lab=VSS}
T {0.4 of the bias diode, 4 uA} 360 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -640 0 0 {name=M1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input pair, wide, length balances tail and ceiling
each drawn as two W=10 halves, ABBA, which LVS merges} 420 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -550 0 0 {name=M2 L=0.3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -550 0 0 {name=M3 L=0.3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long load for gain} 210 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -400 0 1 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -400 0 0 {name=M5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide lvt, gate stays under the ceiling
drawn as four fingers of 5 um} 1000 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -460 0 0 {name=M6 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt units, area for matching, headroom} 1080 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -640 0 0 {name=M7 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -640 0 0 {name=M8 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -640 0 0 {name=M9 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -640 0 0 {name=M10 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {replica cell, holds i_on when idle} 820 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -110 0 0 {name=M11 L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 21 kohm, zero near the crossing} 680 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -430 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 170 fF, dominant pole} 680 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -320 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
N -40 -720 260 -720 {lab=VDD}
N 260 -720 1120 -720 {lab=VDD}
N 1120 -720 1240 -720 {lab=VDD}
N 1240 -720 1360 -720 {lab=VDD}
N 1360 -720 1480 -720 {lab=VDD}
N 260 -720 260 -670 {lab=VDD}
N 1120 -720 1120 -670 {lab=VDD}
N 1240 -720 1240 -670 {lab=VDD}
N 1360 -720 1360 -670 {lab=VDD}
N 1480 -720 1480 -670 {lab=VDD}
N 260 -640 260 -670 {lab=VDD}
N 1120 -640 1120 -670 {lab=VDD}
N 1240 -640 1240 -670 {lab=VDD}
N 1360 -640 1360 -670 {lab=VDD}
N 1480 -640 1480 -670 {lab=VDD}
N 160 -550 260 -550 {lab=VDD}
C {devices/lab_pin.sym} 260 -550 0 1 {name=l1 lab=VDD}
N 400 -550 500 -550 {lab=VDD}
C {devices/lab_pin.sym} 500 -550 0 1 {name=l2 lab=VDD}
N -40 -40 720 -40 {lab=VSS}
N 720 -80 720 -40 {lab=VSS}
N 720 -110 720 -80 {lab=VSS}
N 100 -260 160 -260 {lab=VSS}
N 160 -260 400 -260 {lab=VSS}
N 400 -260 560 -260 {lab=VSS}
C {devices/lab_pin.sym} 100 -260 0 0 {name=l3 lab=VSS}
N 160 -370 160 -260 {lab=VSS}
N 400 -370 400 -260 {lab=VSS}
N 560 -290 560 -260 {lab=VSS}
N 160 -400 160 -370 {lab=VSS}
N 400 -400 400 -370 {lab=VSS}
C {devices/lab_pin.sym} 540 -430 0 0 {name=l4 lab=VSS}
N 980 -460 1080 -460 {lab=VSS}
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l5 lab=VSS}
N -40 -640 220 -640 {lab=VBP}
N 260 -610 260 -580 {lab=TAIL}
N 160 -580 260 -580 {lab=TAIL}
N 260 -580 400 -580 {lab=TAIL}
C {devices/lab_wire.sym} 260 -580 0 0 {name=l6 lab=TAIL}
N -40 -550 120 -550 {lab=VCLAMP}
N -40 -490 340 -490 {lab=XS}
N 340 -490 340 -550 {lab=XS}
N 340 -550 360 -550 {lab=XS}
N 160 -520 160 -460 {lab=NM}
N 160 -460 160 -430 {lab=NM}
N 160 -460 260 -460 {lab=NM}
N 260 -460 260 -400 {lab=NM}
N 200 -400 260 -400 {lab=NM}
N 260 -400 360 -400 {lab=NM}
C {devices/lab_wire.sym} 260 -460 0 0 {name=l7 lab=NM}
N 400 -520 400 -460 {lab=GC}
N 400 -460 400 -430 {lab=GC}
N 400 -460 560 -460 {lab=GC}
N 560 -460 940 -460 {lab=GC}
C {devices/lab_wire.sym} 940 -460 0 0 {name=l8 lab=GC}
N 560 -400 560 -380 {lab=ZC}
N 560 -380 560 -350 {lab=ZC}
C {devices/lab_pin.sym} 560 -380 0 0 {name=l9 lab=ZC}
N -40 -180 720 -180 {lab=X}
N 720 -180 980 -180 {lab=X}
N 980 -180 980 -430 {lab=X}
N 720 -180 720 -140 {lab=X}
N -40 -110 680 -110 {lab=IDLE}
N 980 -560 1080 -560 {lab=PG}
N 1080 -560 1120 -560 {lab=PG}
N 1120 -560 1200 -560 {lab=PG}
N 1200 -560 1240 -560 {lab=PG}
N 1240 -560 1320 -560 {lab=PG}
N 1320 -560 1440 -560 {lab=PG}
N 980 -490 980 -560 {lab=PG}
N 1080 -640 1080 -560 {lab=PG}
N 1200 -640 1200 -560 {lab=PG}
N 1320 -640 1320 -560 {lab=PG}
N 1440 -640 1440 -560 {lab=PG}
N 1120 -610 1120 -560 {lab=PG}
N 1240 -610 1240 -560 {lab=PG}
C {devices/lab_wire.sym} 980 -560 0 0 {name=l10 lab=PG}
N 1360 -610 1360 -590 {lab=Z}
N 1360 -590 1480 -590 {lab=Z}
N 1480 -590 1580 -590 {lab=Z}
N 1480 -610 1480 -590 {lab=Z}

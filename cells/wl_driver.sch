v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=pPA lab=PA}
C {devices/ipin.sym} -400 -170 0 0 {name=pPB lab=PB}
C {devices/ipin.sym} -400 -140 0 0 {name=pWLEN lab=WLEN}
C {devices/opin.sym} -400 -110 0 0 {name=pWL lab=WL}
C {devices/iopin.sym} -400 -80 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -400 -50 0 0 {name=pVSS lab=VSS}
T {nand3 of the two predecoded lines and WLEN, then three inverters tapered by about 2.5 into the wordline} -400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=lMPAd lab=NB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=lMPAg lab=PA}
C {devices/lab_pin.sym} 20 -230 0 1 {name=lMPAs lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=lMPAb lab=VDD}
T {parallel pull-ups, near min width} 60 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -200 0 0 {name=MPB L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -170 0 1 {name=lMPBd lab=NB}
C {devices/lab_pin.sym} 100 -200 0 0 {name=lMPBg lab=PB}
C {devices/lab_pin.sym} 140 -230 0 1 {name=lMPBs lab=VDD}
C {devices/lab_pin.sym} 140 -200 0 1 {name=lMPBb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MPE L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -170 0 1 {name=lMPEd lab=NB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=lMPEg lab=WLEN}
C {devices/lab_pin.sym} 260 -230 0 1 {name=lMPEs lab=VDD}
C {devices/lab_pin.sym} 260 -200 0 1 {name=lMPEb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=lMNAd lab=NB}
C {devices/lab_pin.sym} -20 -60 0 0 {name=lMNAg lab=PA}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMNAs lab=N1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=lMNAb lab=VSS}
T {stack of three, twice min width for the fall} 60 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=lMNBd lab=N1}
C {devices/lab_pin.sym} -20 40 0 0 {name=lMNBg lab=PB}
C {devices/lab_pin.sym} 20 70 0 1 {name=lMNBs lab=N2}
C {devices/lab_pin.sym} 20 40 0 1 {name=lMNBb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNE L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=lMNEd lab=N2}
C {devices/lab_pin.sym} -20 140 0 0 {name=lMNEg lab=WLEN}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMNEs lab=VSS}
C {devices/lab_pin.sym} 20 140 0 1 {name=lMNEb lab=VSS}
T {WLEN at the bottom, it moves last} 60 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=lMP1d lab=W1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=lMP1g lab=NB}
C {devices/lab_pin.sym} 420 -230 0 1 {name=lMP1s lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=lMP1b lab=VDD}
T {first stage, small load on the nand} 460 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=lMN1d lab=W1}
C {devices/lab_pin.sym} 380 -60 0 0 {name=lMN1g lab=NB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMN1s lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=lMN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP2 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=lMP2d lab=W2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=lMP2g lab=W1}
C {devices/lab_pin.sym} 620 -230 0 1 {name=lMP2s lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=lMP2b lab=VDD}
T {taper 2.5} 660 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MN2 L=0.15 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=lMN2d lab=W2}
C {devices/lab_pin.sym} 580 -60 0 0 {name=lMN2g lab=W1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMN2s lab=VSS}
C {devices/lab_pin.sym} 620 -60 0 1 {name=lMN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP3 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=lMP3d lab=WL}
C {devices/lab_pin.sym} 780 -200 0 0 {name=lMP3g lab=W2}
C {devices/lab_pin.sym} 820 -230 0 1 {name=lMP3s lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 1 {name=lMP3b lab=VDD}
T {drives 16 cell gates, about 27 fF with the poly} 860 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MN3 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=lMN3d lab=WL}
C {devices/lab_pin.sym} 780 -60 0 0 {name=lMN3g lab=W2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMN3s lab=VSS}
C {devices/lab_pin.sym} 820 -60 0 1 {name=lMN3b lab=VSS}
T {estimated wire loads} 1000 -180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -100 0 0 {name=CwNB m=1 value=0.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=lCwNBa lab=NB}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=lCwNBb lab=VSS}
C {devices/capa.sym} 1100 -100 0 0 {name=CwW1 m=1 value=0.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=lCwW1a lab=W1}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=lCwW1b lab=VSS}
C {devices/capa.sym} 1200 -100 0 0 {name=CwW2 m=1 value=0.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=lCwW2a lab=W2}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=lCwW2b lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_ref lab=ref}
C {devices/ipin.sym} -400 60 0 0 {name=p_fb lab=fb}
C {devices/opin.sym} -400 120 0 0 {name=p_refd lab=refd}
C {devices/opin.sym} -400 180 0 0 {name=p_fbd lab=fbd}
C {devices/iopin.sym} -400 240 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p_vss lab=vss}
T {Detector input buffers} -400 -220 0 0 0.5 0.5 {}
T {Two equal two-inverter chains, so the detector's replicas switch on buffered copies of fb and ref.} -400 -150 0 0 0.3 0.3 {}
T {The ring's fb then carries the same load in every cycle, whatever the detector's replicas do in the window.} -400 -110 0 0 0.3 0.3 {}
T {fb chain} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MF1P W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMF1Pd lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=lMF1Ps lab=fbi}
C {devices/lab_pin.sym} 20 60 0 1 {name=lMF1Pb lab=vdd}
C {devices/lab_pin.sym} -20 60 0 0 {name=lMF1Pg lab=fb}
T {first stage small: fb sees about 3 fF} 70 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MF1N W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=lMF1Nd lab=fbi}
C {devices/lab_pin.sym} 20 190 0 1 {name=lMF1Ns lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=lMF1Nb lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=lMF1Ng lab=fb}
T {p twice n for equal edges} 70 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MF2P W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=lMF2Pd lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=lMF2Ps lab=fbd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lMF2Pb lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMF2Pg lab=fbi}
T {drives both replicas' fb gates, about 65 fF} 70 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MF2N W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMF2Nd lab=fbd}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMF2Ns lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMF2Nb lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMF2Ng lab=fbi}
T {fbd edge near 60 ps at tt} 70 385 0 0 0.2 0.2 {}
T {fb dummy: the mux's fb devices as an inverter, the load that the ring's window replica and nf trim were set for} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MFDP1 W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=lMFDP1d lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lMFDP1s lab=fbx}
C {devices/lab_pin.sym} 20 600 0 1 {name=lMFDP1b lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMFDP1g lab=fb}
T {as the mux's M3} 70 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MFDP2 W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=lMFDP2d lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=lMFDP2s lab=fbx}
C {devices/lab_pin.sym} 20 700 0 1 {name=lMFDP2b lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=lMFDP2g lab=fb}
T {as the mux's M11} 70 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MFDN1 W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=lMFDN1d lab=fbx}
C {devices/lab_pin.sym} 20 830 0 1 {name=lMFDN1s lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=lMFDN1b lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=lMFDN1g lab=fb}
T {as the mux's M4} 70 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MFDN2 W=3 L=0.3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=lMFDN2d lab=fbx}
C {devices/lab_pin.sym} 20 930 0 1 {name=lMFDN2s lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=lMFDN2b lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=lMFDN2g lab=fb}
T {as the mux's M12} 70 885 0 0 0.2 0.2 {}
T {ref chain, the same sizes} 600 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MR1P W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMR1Pd lab=vdd}
C {devices/lab_pin.sym} 620 90 0 1 {name=lMR1Ps lab=refi}
C {devices/lab_pin.sym} 620 60 0 1 {name=lMR1Pb lab=vdd}
C {devices/lab_pin.sym} 580 60 0 0 {name=lMR1Pg lab=ref}
T {as MF1P} 670 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MR1N W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=lMR1Nd lab=refi}
C {devices/lab_pin.sym} 620 190 0 1 {name=lMR1Ns lab=vss}
C {devices/lab_pin.sym} 620 160 0 1 {name=lMR1Nb lab=vss}
C {devices/lab_pin.sym} 580 160 0 0 {name=lMR1Ng lab=ref}
T {as MF1N} 670 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MR2P W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=lMR2Pd lab=vdd}
C {devices/lab_pin.sym} 620 330 0 1 {name=lMR2Ps lab=refd}
C {devices/lab_pin.sym} 620 300 0 1 {name=lMR2Pb lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=lMR2Pg lab=refi}
T {as MF2P} 670 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR2N W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=lMR2Nd lab=refd}
C {devices/lab_pin.sym} 620 430 0 1 {name=lMR2Ns lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=lMR2Nb lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=lMR2Ng lab=refi}
T {as MF2N} 670 385 0 0 0.2 0.2 {}
T {refd dummy: the replicas' fb devices as an inverter, so both chains drive equal loads} 1200 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 60 0 0 {name=MDP W=24 L=0.35 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lMDPd lab=vdd}
C {devices/lab_pin.sym} 1220 90 0 1 {name=lMDPs lab=refx}
C {devices/lab_pin.sym} 1220 60 0 1 {name=lMDPb lab=vdd}
C {devices/lab_pin.sym} 1180 60 0 0 {name=lMDPg lab=refd}
T {4 + 8 um of PMOS in each of two replicas} 1270 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=MDN W=9 L=0.3 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=lMDNd lab=refx}
C {devices/lab_pin.sym} 1220 190 0 1 {name=lMDNs lab=vss}
C {devices/lab_pin.sym} 1220 160 0 1 {name=lMDNb lab=vss}
C {devices/lab_pin.sym} 1180 160 0 0 {name=lMDNg lab=refd}
T {1.5 + 3 um of NMOS in each of two replicas} 1270 145 0 0 0.2 0.2 {}
T {wire loads, estimated at 0.12 fF/um of met1 and met2} 0 1060 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1140 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1110 0 1 {name=lCw1a lab=fbi}
C {devices/lab_pin.sym} 0 1170 0 1 {name=lCw1b lab=vss}
C {devices/capa.sym} 150 1140 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 150 1110 0 1 {name=lCw2a lab=fbd}
C {devices/lab_pin.sym} 150 1170 0 1 {name=lCw2b lab=vss}
C {devices/capa.sym} 300 1140 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1110 0 1 {name=lCw3a lab=refi}
C {devices/lab_pin.sym} 300 1170 0 1 {name=lCw3b lab=vss}
C {devices/capa.sym} 450 1140 0 0 {name=Cw4 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 1110 0 1 {name=lCw4a lab=refd}
C {devices/lab_pin.sym} 450 1170 0 1 {name=lCw4b lab=vss}
C {devices/capa.sym} 600 1140 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1110 0 1 {name=lCw5a lab=refx}
C {devices/lab_pin.sym} 600 1170 0 1 {name=lCw5b lab=vss}
C {devices/capa.sym} 750 1140 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 1110 0 1 {name=lCw6a lab=fbx}
C {devices/lab_pin.sym} 750 1170 0 1 {name=lCw6b lab=vss}

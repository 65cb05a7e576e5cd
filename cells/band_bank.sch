v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p_node lab=node}
C {devices/ipin.sym} -300 40 0 0 {name=p_band3 lab=band3}
C {devices/ipin.sym} -300 80 0 0 {name=p_band2 lab=band2}
C {devices/ipin.sym} -300 120 0 0 {name=p_band1 lab=band1}
C {devices/ipin.sym} -300 160 0 0 {name=p_band0 lab=band0}
C {devices/iopin.sym} -300 200 0 0 {name=p_vss lab=vss}
T {Binary bank: unit 7.6 fF, a high bit grounds its capacitors through the nfet} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=C1 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=node}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=b0}
T {1 unit(s), 7.6 fF} 15 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=b0}
C {devices/lab_pin.sym} -40 0 0 0 {name=l4 lab=band0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 0 0 0 {name=l6 lab=vss}
T {switch scaled with its bit, R C
below 8 ps} 10 36 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -120 0 0 {name=C2 model=cap_mim_m3_1 W=1.8 L=1.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 350 -150 0 0 {name=l7 lab=node}
C {devices/lab_pin.sym} 350 -90 0 0 {name=l8 lab=b1}
T {2 unit(s), 15.2 fF} 365 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l9 lab=b1}
C {devices/lab_pin.sym} 310 0 0 0 {name=l10 lab=band1}
C {devices/lab_pin.sym} 350 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 350 0 0 0 {name=l12 lab=vss}
T {scaled with its bit} 360 36 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -120 0 0 {name=C3 model=cap_mim_m3_1 W=1.8 L=1.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l13 lab=node}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l14 lab=b2}
T {4 unit(s), 30.4 fF} 715 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l15 lab=b2}
C {devices/lab_pin.sym} 660 0 0 0 {name=l16 lab=band2}
C {devices/lab_pin.sym} 700 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 lab=vss}
T {scaled with its bit} 710 36 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -120 0 0 {name=C4 model=cap_mim_m3_1 W=1.8 L=1.8 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -150 0 0 {name=l19 lab=node}
C {devices/lab_pin.sym} 1050 -90 0 0 {name=l20 lab=b3}
T {8 unit(s), 60.8 fF} 1065 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 0 0 0 {name=M4 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.08631 nrs=0.08631 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l21 lab=b3}
C {devices/lab_pin.sym} 1010 0 0 0 {name=l22 lab=band3}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1050 0 0 0 {name=l24 lab=vss}
T {scaled with its bit} 1060 36 0 0 0.16 0.16 {}
C {devices/capa.sym} 1500 -120 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l25 lab=node}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l26 lab=vss}
T {bank top plate wiring, about 20 um} 1515 -84 0 0 0.16 0.16 {}

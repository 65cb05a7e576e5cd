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
T {Binary bank: unit 25 fF (3.4 um MIM, large enough that band 15 stays below 540 MHz at ff_cold beside the wide mux), a high bit grounds its capacitors through the nfet} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=C1 model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=node}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=b0}
T {1 unit(s), 25 fF} 15 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M1 W=0.76 L=0.15 nf=1 mult=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 nrd=0.3816 nrs=0.3816 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=b0}
C {devices/lab_pin.sym} -40 0 0 0 {name=l4 lab=band0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 0 0 0 {name=l6 lab=vss}
T {switch scaled with its bit, R C
about 28 ps (53 ps at ss_hot)} 10 36 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -120 0 0 {name=C2 model=cap_mim_m3_1 W=3.4 L=3.4 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 350 -150 0 0 {name=l7 lab=node}
C {devices/lab_pin.sym} 350 -90 0 0 {name=l8 lab=b1}
T {2 unit(s), 50 fF} 365 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 0 0 0 {name=M2 W=1.52 L=0.15 nf=1 mult=1 ad=0.4408 as=0.4408 pd=3.62 ps=3.62 nrd=0.1908 nrs=0.1908 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l9 lab=b1}
C {devices/lab_pin.sym} 310 0 0 0 {name=l10 lab=band1}
C {devices/lab_pin.sym} 350 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 350 0 0 0 {name=l12 lab=vss}
T {scaled with its bit, drawn as 2 x 0.76
round one drain to halve the junction
on the floating plate} 360 36 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -120 0 0 {name=C3 model=cap_mim_m3_1 W=3.4 L=3.4 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l13 lab=node}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l14 lab=b2}
T {4 unit(s), 100 fF} 715 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3 W=3.04 L=0.15 nf=1 mult=1 ad=0.8816 as=0.8816 pd=6.66 ps=6.66 nrd=0.0954 nrs=0.0954 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l15 lab=b2}
C {devices/lab_pin.sym} 660 0 0 0 {name=l16 lab=band2}
C {devices/lab_pin.sym} 700 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 lab=vss}
T {scaled with its bit, drawn as 2 x 1.52
round one drain to halve the junction
on the floating plate} 710 36 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -120 0 0 {name=C4 model=cap_mim_m3_1 W=3.4 L=3.4 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -150 0 0 {name=l19 lab=node}
C {devices/lab_pin.sym} 1050 -90 0 0 {name=l20 lab=b3}
T {8 unit(s), 200 fF} 1065 -84 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 0 0 0 {name=M4 W=6.06 L=0.15 nf=1 mult=1 ad=1.7574 as=1.7574 pd=12.7 ps=12.7 nrd=0.0479 nrs=0.0479 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l21 lab=b3}
C {devices/lab_pin.sym} 1010 0 0 0 {name=l22 lab=band3}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1050 0 0 0 {name=l24 lab=vss}
T {scaled with its bit} 1060 36 0 0 0.16 0.16 {}
C {devices/capa.sym} 1500 -120 0 0 {name=Cw1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l25 lab=node}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l26 lab=vss}
T {bank top plate wiring, about 30 um} 1515 -84 0 0 0.16 0.16 {}

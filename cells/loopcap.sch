v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_vctrl lab=vctrl}
C {devices/iopin.sym} -200 40 0 0 {name=p_vss lab=vss}
T {Loop capacitor, 1.23 pF of MIM in three equal plates} -200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=14.18 L=14.18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=vss}
T {14.18 x 14.18 um: 2 fF/um2 on (W+0.15)(L+0.15)
gives 0.411 pF a plate at tt. With the pump 50 fF
and the ring 0.2 pF, vctrl sees 1.49 pF, so codes 0 to 31
reach g = 0.215 at every corner. Bottom plates to vss} 150 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C2 model=cap_mim_m3_1 W=14.18 L=14.18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 1 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} 100 230 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=C3 model=cap_mim_m3_1 W=14.18 L=14.18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 1 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 100 430 0 1 {name=l6 lab=vss}

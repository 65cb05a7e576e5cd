v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_vctrl lab=vctrl}
C {devices/iopin.sym} -200 40 0 0 {name=p_vss lab=vss}
T {Loop capacitor, 0.84 pF of MIM in two equal plates} -200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=vss}
T {14.35 x 14.35 um: 2 fF/um2 on (W+0.15)(L+0.15)
gives 0.42 pF a plate at tt. With the pump 49 fF
and the ring 0.2 pF, vctrl sees 1.1 pF, which centres
g = 0.215 in codes 0 to 31 at every corner.
Bottom plates to vss} 150 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C2 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 1 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} 100 230 0 1 {name=l4 lab=vss}

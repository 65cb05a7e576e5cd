v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p_vctrl lab=vctrl}
C {devices/iopin.sym} -200 40 0 0 {name=p_vss lab=vss}
T {Loop capacitor, 0.5 pF of MIM} -200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=vss}
T {15.66 x 15.66 um: 2 fF/um2 on
(W+0.15)(L+0.15) gives 0.500 pF at tt.
Bottom plate to vss} 150 -45 0 0 0.2 0.2 {}

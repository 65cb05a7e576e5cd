v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p_in lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -300 80 0 0 {name=p_vctrl lab=vctrl}
C {devices/ipin.sym} -300 120 0 0 {name=p_vpc lab=vpc}
C {devices/ipin.sym} -300 160 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -300 200 0 0 {name=p_vbp lab=vbp}
C {devices/iopin.sym} -300 240 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p_vss lab=vss}
T {Main half: damped inverter straight to the rails, so the swing stays rail to rail} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 120 -480 0 0 {name=R1 W=3 L=3.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l2 lab=smp}
T {Rs about 64 ohm: the gm Rs that
the damping sweep chose} 135 -444 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -360 0 0 {name=M1 W=9.6 L=0.15 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0.03021 nrs=0.03021 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l5 lab=smp}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l6 lab=vdd}
T {standard Vt at minimum length: more
current per fF of gate than lvt at 0.35;
1.6 times the nfet centres ck's duty} 130 -324 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -160 0 0 {name=M2 W=6 L=0.3 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l8 lab=in}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l9 lab=smn}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l10 lab=vss}
T {L = 0.3 for flicker; lvt for speed
at ss_hot} 130 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_po.sym} 120 -40 0 0 {name=R2 W=3 L=3.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l11 lab=smn}
C {devices/lab_pin.sym} 120 -10 0 0 {name=l12 lab=vss}
T {same Rs as R1} 135 -4 0 0 0.16 0.16 {}
T {Tuning half: damped inverter, starved by vctrl (n side) and vpc (p side), plus the fixed share} 700 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -560 0 0 {name=M3 W=54 L=0.5 nf=1 mult=1 ad=15.66 as=15.66 pd=108.6 ps=108.6 nrd=0.00537 nrs=0.00537 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l14 lab=vpc}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l16 lab=vdd}
T {vpc starving: mirror of the
generator in ring.spice, 64 times
its width, so both sides starve
alike} 1030 -524 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -560 0 0 {name=M4 W=9 L=1 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l17 lab=vp}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l20 lab=vdd}
T {fixed share: mirror of vbp, 22 uA} 1430 -524 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_po.sym} 1020 -400 0 0 {name=R3 W=2.25 L=3.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l21 lab=vp}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l22 lab=stp}
T {Rs about 86 ohm: gm Rs as the
main half} 1035 -364 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M5 W=14.4 L=0.15 nf=1 mult=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 nrd=0.02014 nrs=0.02014 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l24 lab=in}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l25 lab=stp}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l26 lab=vdd}
T {tuning half, 1.5 times the main
half: sets a fine range of about
-20% to +25% about vmid} 1030 -264 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -160 0 0 {name=M6 W=9 L=0.3 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -190 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l28 lab=in}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l29 lab=stn}
C {devices/lab_pin.sym} 1020 -160 0 0 {name=l30 lab=vss}
T {L = 0.3 for flicker} 1030 -124 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_po.sym} 1020 -40 0 0 {name=R4 W=2.25 L=3.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l31 lab=stn}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l32 lab=vn}
T {same Rs as R3} 1035 -4 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M7 W=27 L=0.5 nf=1 mult=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 nrd=0.01074 nrs=0.01074 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l33 lab=vn}
C {devices/lab_pin.sym} 980 100 0 0 {name=l34 lab=vctrl}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l36 lab=vss}
T {vctrl starving; standard Vt keeps
the steep part of the tuning curve
above vmid} 1030 136 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M8 W=4.5 L=1 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.06444 nrs=0.06444 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l37 lab=vn}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l40 lab=vss}
T {fixed share: mirror of vbn, 22 uA} 1430 136 0 0 0.16 0.16 {}
C {devices/capa.sym} 1800 -400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l41 lab=vp}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l42 lab=vdd}
T {vp wire, about 15 um of met1} 1815 -364 0 0 0.16 0.16 {}
C {devices/capa.sym} 1800 0 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l43 lab=vn}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l44 lab=vss}
T {vn wire, about 15 um of met1} 1815 36 0 0 0.16 0.16 {}

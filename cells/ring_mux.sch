v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_ref lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p_sel lab=sel}
C {devices/ipin.sym} -400 80 0 0 {name=p_fb lab=fb}
C {devices/ipin.sym} -400 120 0 0 {name=p_ring_en lab=ring_en}
C {devices/ipin.sym} -400 160 0 0 {name=p_vctrl lab=vctrl}
C {devices/ipin.sym} -400 200 0 0 {name=p_vpc lab=vpc}
C {devices/ipin.sym} -400 240 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -400 280 0 0 {name=p_vbp lab=vbp}
C {devices/opin.sym} -400 320 0 0 {name=p_n0 lab=n0}
C {devices/opin.sym} -400 360 0 0 {name=p_won lab=won}
C {devices/opin.sym} -400 400 0 0 {name=p_late lab=late}
C {devices/iopin.sym} -400 440 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p_vss lab=vss}
T {Capture flip-flop: clock ref, data sel, output inj, cleared while sel is low (frozen, copied by the detector)} 0 -1360 0 0 0.3 0.3 {}
T {L = 0.15 throughout: its setup and clock-to-Q come out of the select window} 0 -1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1040 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1070 0 0 {name=l1 lab=refb}
C {devices/lab_pin.sym} -20 -1040 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -1010 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -1040 0 0 {name=l4 lab=vss}
T {clock inverter} 30 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l5 lab=refb}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -1040 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -1070 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 300 -1040 0 0 {name=l10 lab=refb}
C {devices/lab_pin.sym} 340 -1010 0 0 {name=l11 lab=sel}
C {devices/lab_pin.sym} 340 -1040 0 0 {name=l12 lab=vss}
T {master gate, open while ref is low} 350 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -1200 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -1170 0 0 {name=l13 lab=m}
C {devices/lab_pin.sym} 300 -1200 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 340 -1230 0 0 {name=l15 lab=sel}
C {devices/lab_pin.sym} 340 -1200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 -1040 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -1070 0 0 {name=l17 lab=mb}
C {devices/lab_pin.sym} 620 -1040 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 660 -1010 0 0 {name=l19 lab=x1}
C {devices/lab_pin.sym} 660 -1040 0 0 {name=l20 lab=vss}
T {master NAND with sel: clears the
master; sized for clock-to-Q} 670 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -1040 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1070 0 0 {name=l21 lab=x1}
C {devices/lab_pin.sym} 940 -1040 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 980 -1010 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 980 -1040 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -1200 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -1170 0 0 {name=l25 lab=mb}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l26 lab=m}
C {devices/lab_pin.sym} 660 -1230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 660 -1200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -1200 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1170 0 0 {name=l29 lab=mb}
C {devices/lab_pin.sym} 940 -1200 0 0 {name=l30 lab=sel}
C {devices/lab_pin.sym} 980 -1230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -1040 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -1070 0 0 {name=l33 lab=mf}
C {devices/lab_pin.sym} 1260 -1040 0 0 {name=l34 lab=mb}
C {devices/lab_pin.sym} 1300 -1010 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1300 -1040 0 0 {name=l36 lab=vss}
T {weak master keeper} 1310 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1200 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -1170 0 0 {name=l37 lab=mf}
C {devices/lab_pin.sym} 1260 -1200 0 0 {name=l38 lab=mb}
C {devices/lab_pin.sym} 1300 -1230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1300 -1200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1040 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1070 0 0 {name=l41 lab=m}
C {devices/lab_pin.sym} 1580 -1040 0 0 {name=l42 lab=ref}
C {devices/lab_pin.sym} 1620 -1010 0 0 {name=l43 lab=mf}
C {devices/lab_pin.sym} 1620 -1040 0 0 {name=l44 lab=vss}
T {keeper gate, closed while ref is
low} 1630 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1200 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1170 0 0 {name=l45 lab=m}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=l46 lab=refb}
C {devices/lab_pin.sym} 1620 -1230 0 0 {name=l47 lab=mf}
C {devices/lab_pin.sym} 1620 -1200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -1040 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -1070 0 0 {name=l49 lab=s}
C {devices/lab_pin.sym} 1900 -1040 0 0 {name=l50 lab=ref}
C {devices/lab_pin.sym} 1940 -1010 0 0 {name=l51 lab=mb}
C {devices/lab_pin.sym} 1940 -1040 0 0 {name=l52 lab=vss}
T {slave gate, open while ref is
high; sized for the clear} 1950 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -1200 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -1170 0 0 {name=l53 lab=s}
C {devices/lab_pin.sym} 1900 -1200 0 0 {name=l54 lab=refb}
C {devices/lab_pin.sym} 1940 -1230 0 0 {name=l55 lab=mb}
C {devices/lab_pin.sym} 1940 -1200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -1040 0 0 {name=M15 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -1070 0 0 {name=l57 lab=inj}
C {devices/lab_pin.sym} 2220 -1040 0 0 {name=l58 lab=s}
C {devices/lab_pin.sym} 2260 -1010 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2260 -1040 0 0 {name=l60 lab=vss}
T {inj driver, about 60 fF of mux and
sampler gates} 2270 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -1200 0 0 {name=M16 W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -1170 0 0 {name=l61 lab=inj}
C {devices/lab_pin.sym} 2220 -1200 0 0 {name=l62 lab=s}
C {devices/lab_pin.sym} 2260 -1230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2260 -1200 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -1040 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1070 0 0 {name=l65 lab=sf}
C {devices/lab_pin.sym} 2540 -1040 0 0 {name=l66 lab=inj}
C {devices/lab_pin.sym} 2580 -1010 0 0 {name=l67 lab=x2}
C {devices/lab_pin.sym} 2580 -1040 0 0 {name=l68 lab=vss}
T {slave keeper NAND with sel: clears
inj} 2590 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -1040 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -1070 0 0 {name=l69 lab=x2}
C {devices/lab_pin.sym} 2860 -1040 0 0 {name=l70 lab=sel}
C {devices/lab_pin.sym} 2900 -1010 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2900 -1040 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -1200 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1170 0 0 {name=l73 lab=sf}
C {devices/lab_pin.sym} 2540 -1200 0 0 {name=l74 lab=inj}
C {devices/lab_pin.sym} 2580 -1230 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2580 -1200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -1200 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -1170 0 0 {name=l77 lab=sf}
C {devices/lab_pin.sym} 2860 -1200 0 0 {name=l78 lab=sel}
C {devices/lab_pin.sym} 2900 -1230 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2900 -1200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -1040 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1070 0 0 {name=l81 lab=s}
C {devices/lab_pin.sym} 3180 -1040 0 0 {name=l82 lab=refb}
C {devices/lab_pin.sym} 3220 -1010 0 0 {name=l83 lab=sf}
C {devices/lab_pin.sym} 3220 -1040 0 0 {name=l84 lab=vss}
T {keeper gate, closed while ref is
high} 3230 -1004 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1200 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1170 0 0 {name=l85 lab=s}
C {devices/lab_pin.sym} 3180 -1200 0 0 {name=l86 lab=ref}
C {devices/lab_pin.sym} 3220 -1230 0 0 {name=l87 lab=sf}
C {devices/lab_pin.sym} 3220 -1200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -1400 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 -1370 0 0 {name=l89 lab=s}
C {devices/lab_pin.sym} 3500 -1400 0 0 {name=l90 lab=sel}
C {devices/lab_pin.sym} 3540 -1430 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3540 -1400 0 0 {name=l92 lab=vdd}
T {direct clear: pulls s high as sel
falls, so inj drops within a sixth
of T} 3550 -1364 0 0 0.16 0.16 {}
C {devices/capa.sym} 3520 -1140 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3520 -1170 0 0 {name=l93 lab=inj}
C {devices/lab_pin.sym} 3520 -1110 0 0 {name=l94 lab=vss}
T {inj wire to the mux inputs, about
25 um} 3535 -1104 0 0 0.16 0.16 {}
T {Mux stage: n0 = NOR(fb, inj), damped and starved like ring_stage, with the stop input (fb and inj gates frozen)} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -540 0 0 {name=M30 W=28 L=0.35 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l95 lab=vq}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l96 lab=enb}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l98 lab=vdd}
T {stop header, wide so that it adds
little to Rs} 30 -504 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_po.sym} 20 -420 0 0 {name=R1 W=1 L=3.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l99 lab=vq}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l100 lab=smp}
T {same Rs as ring_stage} 35 -384 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M31 W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l101 lab=xm}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l102 lab=inj}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l103 lab=smp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l104 lab=vdd}
T {inj above fb, since fb switches
last} 30 -264 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=M32 W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l105 lab=n0}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l106 lab=fb}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l107 lab=xm}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l108 lab=vdd}
T {stack of two at the stage width:
n0 carries the lightest load} 30 -144 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=M33 W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l109 lab=n0}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l110 lab=fb}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l111 lab=smn}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l112 lab=vss}
T {fb and inj pull down alike, so the
first rising edge wins} 30 -4 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -40 0 0 {name=M34 W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l113 lab=n0}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l114 lab=inj}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l115 lab=smn}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l116 lab=vss}
T {same as M33} 350 -4 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_po.sym} 20 80 0 0 {name=R2 W=1 L=3.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l117 lab=smn}
C {devices/lab_pin.sym} 20 110 0 0 {name=l118 lab=vss}
T {same Rs} 35 116 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -540 0 0 {name=M35 W=42 L=0.5 nf=1 mult=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 nrd=0.006905 nrs=0.006905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l119 lab=vpt}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l120 lab=vpc}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l121 lab=vq}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l122 lab=vdd}
T {vpc starving, 1.75 times
ring_stage: the stacked pull-up
needs it for a duty near 50%} 930 -504 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -540 0 0 {name=M36 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -510 0 0 {name=l123 lab=vpt}
C {devices/lab_pin.sym} 1200 -540 0 0 {name=l124 lab=vbp}
C {devices/lab_pin.sym} 1240 -570 0 0 {name=l125 lab=vq}
C {devices/lab_pin.sym} 1240 -540 0 0 {name=l126 lab=vdd}
T {fixed share, 10 uA} 1250 -504 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_po.sym} 920 -420 0 0 {name=R3 W=1 L=3.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l127 lab=vpt}
C {devices/lab_pin.sym} 920 -390 0 0 {name=l128 lab=stp}
T {same Rs} 935 -384 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M37 W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l129 lab=xt}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l130 lab=inj}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l131 lab=stp}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l132 lab=vdd}
T {tuning half} 930 -264 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -180 0 0 {name=M38 W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l133 lab=n0}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l134 lab=fb}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l135 lab=xt}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l136 lab=vdd}
T {tuning half} 930 -144 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -40 0 0 {name=M39 W=3 L=0.3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l137 lab=n0}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l138 lab=fb}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l139 lab=stn}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l140 lab=vss}
T {tuning half} 930 -4 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -40 0 0 {name=M40 W=3 L=0.3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -70 0 0 {name=l141 lab=n0}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l142 lab=inj}
C {devices/lab_pin.sym} 1240 -10 0 0 {name=l143 lab=stn}
C {devices/lab_pin.sym} 1240 -40 0 0 {name=l144 lab=vss}
T {tuning half} 1250 -4 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_po.sym} 920 80 0 0 {name=R4 W=1 L=3.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 50 0 0 {name=l145 lab=stn}
C {devices/lab_pin.sym} 920 110 0 0 {name=l146 lab=vnt}
T {same Rs} 935 116 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M41 W=9 L=0.5 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 0 {name=l147 lab=vnt}
C {devices/lab_pin.sym} 880 220 0 0 {name=l148 lab=vctrl}
C {devices/lab_pin.sym} 920 250 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 920 220 0 0 {name=l150 lab=vss}
T {vctrl starving, as ring_stage} 930 256 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 220 0 0 {name=M42 W=1.5 L=1 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l151 lab=vnt}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l152 lab=vbn}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l154 lab=vss}
T {fixed share} 1250 256 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -40 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l155 lab=n0}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l156 lab=enb}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1820 -40 0 0 {name=l158 lab=vss}
T {stop: holds n0 low while ring_en
is low} 1830 -4 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M44 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l159 lab=enb}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l160 lab=ring_en}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l162 lab=vss}
T {ring_en inverter, drives the 28 um
header gate} 1830 -264 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -440 0 0 {name=M45 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -410 0 0 {name=l163 lab=enb}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=l164 lab=ring_en}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1820 -440 0 0 {name=l166 lab=vdd}
T {Sampler inputs (frozen loads on fb and inj)} 2200 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=M46 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l167 lab=fbb}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l168 lab=fb}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l170 lab=vss}
T {fb sense inverter, the only
sampler load on fb: switches near
vdd/2 even on a slow fb edge} 2230 -264 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -440 0 0 {name=M47 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -410 0 0 {name=l171 lab=fbb}
C {devices/lab_pin.sym} 2180 -440 0 0 {name=l172 lab=fb}
C {devices/lab_pin.sym} 2220 -470 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2220 -440 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=M48 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l175 lab=injb}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l176 lab=inj}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l178 lab=vss}
T {inj sense inverter, the only
sampler load on inj, equal to the
fb one} 2630 -264 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -440 0 0 {name=M49 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -410 0 0 {name=l179 lab=injb}
C {devices/lab_pin.sym} 2580 -440 0 0 {name=l180 lab=inj}
C {devices/lab_pin.sym} 2620 -470 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2620 -440 0 0 {name=l182 lab=vdd}
C {devices/capa.sym} 3000 -40 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l183 lab=vq}
C {devices/lab_pin.sym} 3000 -10 0 0 {name=l184 lab=vdd}
T {vq wire, about 15 um} 3015 -4 0 0 0.16 0.16 {}
T {Arbiter: NAND mutex on fb and inj through equal inverters (arb_a stays high when inj came first)} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l185 lab=fbd}
C {devices/lab_pin.sym} -20 760 0 0 {name=l186 lab=fbb}
C {devices/lab_pin.sym} 20 790 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 20 760 0 0 {name=l188 lab=vss}
T {second fb inverter, equal to the
inj one} 30 796 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M51 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l189 lab=fbd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l190 lab=fbb}
C {devices/lab_pin.sym} 20 570 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 760 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 730 0 0 {name=l193 lab=injd}
C {devices/lab_pin.sym} 300 760 0 0 {name=l194 lab=injb}
C {devices/lab_pin.sym} 340 790 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 340 760 0 0 {name=l196 lab=vss}
T {second inj inverter} 350 796 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=M53 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 0 {name=l197 lab=injd}
C {devices/lab_pin.sym} 300 600 0 0 {name=l198 lab=injb}
C {devices/lab_pin.sym} 340 570 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 340 600 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 2060 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2030 0 0 {name=l201 lab=injm}
C {devices/lab_pin.sym} 300 2060 0 0 {name=l202 lab=injd}
C {devices/lab_pin.sym} 340 2090 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 340 2060 0 0 {name=l204 lab=vss}
T {inj delay for the fb edge slope} 350 2096 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1900 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1930 0 0 {name=l205 lab=injm}
C {devices/lab_pin.sym} 300 1900 0 0 {name=l206 lab=injd}
C {devices/lab_pin.sym} 340 1870 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 340 1900 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 2060 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2030 0 0 {name=l209 lab=inje}
C {devices/lab_pin.sym} 620 2060 0 0 {name=l210 lab=injm}
C {devices/lab_pin.sym} 660 2090 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 660 2060 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1900 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1930 0 0 {name=l213 lab=inje}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l214 lab=injm}
C {devices/lab_pin.sym} 660 1870 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 660 1900 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=M58 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 730 0 0 {name=l217 lab=arb_a}
C {devices/lab_pin.sym} 680 760 0 0 {name=l218 lab=fbd}
C {devices/lab_pin.sym} 720 790 0 0 {name=l219 lab=arb_a_x}
C {devices/lab_pin.sym} 720 760 0 0 {name=l220 lab=vss}
T {mutex half, both halves alike} 730 796 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 760 0 0 {name=M59 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 730 0 0 {name=l221 lab=arb_a_x}
C {devices/lab_pin.sym} 1000 760 0 0 {name=l222 lab=arb_b}
C {devices/lab_pin.sym} 1040 790 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l225 lab=arb_a}
C {devices/lab_pin.sym} 680 600 0 0 {name=l226 lab=fbd}
C {devices/lab_pin.sym} 720 570 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 720 600 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 600 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l229 lab=arb_a}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l230 lab=arb_b}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l233 lab=arb_b}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l234 lab=inje}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l235 lab=arb_b_x}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l236 lab=vss}
T {same as the fb half} 1430 796 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 760 0 0 {name=M63 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 730 0 0 {name=l237 lab=arb_b_x}
C {devices/lab_pin.sym} 1700 760 0 0 {name=l238 lab=arb_a}
C {devices/lab_pin.sym} 1740 790 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1740 760 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M64 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l241 lab=arb_b}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l242 lab=inje}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 600 0 0 {name=M65 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l245 lab=arb_b}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l246 lab=arb_a}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l249 lab=fbq}
C {devices/lab_pin.sym} 2080 760 0 0 {name=l250 lab=fbd}
C {devices/lab_pin.sym} 2120 790 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2120 760 0 0 {name=l252 lab=vss}
T {dummy: loads fbd as the clock
chain loads injd} 2130 796 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M67 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l253 lab=fbq}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l254 lab=fbd}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l256 lab=vdd}
T {Sampling clocks: late at about 3% of T after inj, won later, once the arbiter has settled} 2500 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 760 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 730 0 0 {name=l257 lab=cklb}
C {devices/lab_pin.sym} 2480 760 0 0 {name=l258 lab=injd}
C {devices/lab_pin.sym} 2520 790 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 2520 760 0 0 {name=l260 lab=vss}
T {late clock} 2530 796 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=M69 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l261 lab=cklb}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l262 lab=injd}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2820 760 0 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 730 0 0 {name=l265 lab=ckl}
C {devices/lab_pin.sym} 2800 760 0 0 {name=l266 lab=cklb}
C {devices/lab_pin.sym} 2840 790 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 2840 760 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2820 600 0 0 {name=M71 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 630 0 0 {name=l269 lab=ckl}
C {devices/lab_pin.sym} 2800 600 0 0 {name=l270 lab=cklb}
C {devices/lab_pin.sym} 2840 570 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 2840 600 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 680 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 650 0 0 {name=l273 lab=cklb}
C {devices/lab_pin.sym} 3200 710 0 0 {name=l274 lab=vss}
T {trims the late delay} 3215 716 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 760 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 730 0 0 {name=l275 lab=w1}
C {devices/lab_pin.sym} 3480 760 0 0 {name=l276 lab=ckl}
C {devices/lab_pin.sym} 3520 790 0 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 3520 760 0 0 {name=l278 lab=vss}
T {won clock delay} 3530 796 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 600 0 0 {name=M73 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 630 0 0 {name=l279 lab=w1}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l280 lab=ckl}
C {devices/lab_pin.sym} 3520 570 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 3520 600 0 0 {name=l282 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3820 760 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 730 0 0 {name=l283 lab=w2}
C {devices/lab_pin.sym} 3800 760 0 0 {name=l284 lab=w1}
C {devices/lab_pin.sym} 3840 790 0 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 3840 760 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3820 600 0 0 {name=M75 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 630 0 0 {name=l287 lab=w2}
C {devices/lab_pin.sym} 3800 600 0 0 {name=l288 lab=w1}
C {devices/lab_pin.sym} 3840 570 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 3840 600 0 0 {name=l290 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4140 760 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4160 730 0 0 {name=l291 lab=ckwb}
C {devices/lab_pin.sym} 4120 760 0 0 {name=l292 lab=w2}
C {devices/lab_pin.sym} 4160 790 0 0 {name=l293 lab=vss}
C {devices/lab_pin.sym} 4160 760 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4140 600 0 0 {name=M77 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4160 630 0 0 {name=l295 lab=ckwb}
C {devices/lab_pin.sym} 4120 600 0 0 {name=l296 lab=w2}
C {devices/lab_pin.sym} 4160 570 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 4160 600 0 0 {name=l298 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4460 760 0 0 {name=M78 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 730 0 0 {name=l299 lab=ckw}
C {devices/lab_pin.sym} 4440 760 0 0 {name=l300 lab=ckwb}
C {devices/lab_pin.sym} 4480 790 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 4480 760 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4460 600 0 0 {name=M79 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 630 0 0 {name=l303 lab=ckw}
C {devices/lab_pin.sym} 4440 600 0 0 {name=l304 lab=ckwb}
C {devices/lab_pin.sym} 4480 570 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 4480 600 0 0 {name=l306 lab=vdd}
T {won sampler: holds the arbiter's verdict until the next window} 0 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=M80 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l307 lab=wm}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l308 lab=ckwb}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l309 lab=arb_a}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l310 lab=vss}
T {master gate, open while the clock
is low} 30 1296 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M81 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l311 lab=wm}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l312 lab=ckw}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l313 lab=arb_a}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l314 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1260 0 0 {name=M82 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l315 lab=wmb}
C {devices/lab_pin.sym} 300 1260 0 0 {name=l316 lab=wm}
C {devices/lab_pin.sym} 340 1290 0 0 {name=l317 lab=vss}
C {devices/lab_pin.sym} 340 1260 0 0 {name=l318 lab=vss}
T {master inverter} 350 1296 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=M83 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l319 lab=wmb}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l320 lab=wm}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l322 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1260 0 0 {name=M84 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l323 lab=wmf}
C {devices/lab_pin.sym} 620 1260 0 0 {name=l324 lab=wmb}
C {devices/lab_pin.sym} 660 1290 0 0 {name=l325 lab=vss}
C {devices/lab_pin.sym} 660 1260 0 0 {name=l326 lab=vss}
T {weak keeper} 670 1296 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1100 0 0 {name=M85 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1130 0 0 {name=l327 lab=wmf}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l328 lab=wmb}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l330 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1260 0 0 {name=M86 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l331 lab=wm}
C {devices/lab_pin.sym} 940 1260 0 0 {name=l332 lab=ckw}
C {devices/lab_pin.sym} 980 1290 0 0 {name=l333 lab=wmf}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l334 lab=vss}
T {keeper gate} 990 1296 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=M87 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1130 0 0 {name=l335 lab=wm}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l336 lab=ckwb}
C {devices/lab_pin.sym} 980 1070 0 0 {name=l337 lab=wmf}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l338 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1260 0 0 {name=M88 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l339 lab=ws}
C {devices/lab_pin.sym} 1260 1260 0 0 {name=l340 lab=ckw}
C {devices/lab_pin.sym} 1300 1290 0 0 {name=l341 lab=wmb}
C {devices/lab_pin.sym} 1300 1260 0 0 {name=l342 lab=vss}
T {slave gate, open while the clock
is high} 1310 1296 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1100 0 0 {name=M89 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l343 lab=ws}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l344 lab=ckwb}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l345 lab=wmb}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=l346 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1260 0 0 {name=M90 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l347 lab=won}
C {devices/lab_pin.sym} 1580 1260 0 0 {name=l348 lab=ws}
C {devices/lab_pin.sym} 1620 1290 0 0 {name=l349 lab=vss}
C {devices/lab_pin.sym} 1620 1260 0 0 {name=l350 lab=vss}
T {output inverter} 1630 1296 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=M91 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l351 lab=won}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l352 lab=ws}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l354 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1260 0 0 {name=M92 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l355 lab=wsf}
C {devices/lab_pin.sym} 1900 1260 0 0 {name=l356 lab=won}
C {devices/lab_pin.sym} 1940 1290 0 0 {name=l357 lab=vss}
C {devices/lab_pin.sym} 1940 1260 0 0 {name=l358 lab=vss}
T {weak keeper} 1950 1296 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1100 0 0 {name=M93 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1130 0 0 {name=l359 lab=wsf}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l360 lab=won}
C {devices/lab_pin.sym} 1940 1070 0 0 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 1940 1100 0 0 {name=l362 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1260 0 0 {name=M94 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1230 0 0 {name=l363 lab=ws}
C {devices/lab_pin.sym} 2220 1260 0 0 {name=l364 lab=ckwb}
C {devices/lab_pin.sym} 2260 1290 0 0 {name=l365 lab=wsf}
C {devices/lab_pin.sym} 2260 1260 0 0 {name=l366 lab=vss}
T {keeper gate} 2270 1296 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1100 0 0 {name=M95 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l367 lab=ws}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l368 lab=ckw}
C {devices/lab_pin.sym} 2260 1070 0 0 {name=l369 lab=wsf}
C {devices/lab_pin.sym} 2260 1100 0 0 {name=l370 lab=vdd}
T {late sampler: fb still low about 3% of T after inj} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=M96 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l371 lab=lm}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l372 lab=cklb}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l373 lab=fbb}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l374 lab=vss}
T {master gate, open while the clock
is low} 30 1696 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M97 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l375 lab=lm}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l376 lab=ckl}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l377 lab=fbb}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l378 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1660 0 0 {name=M98 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1630 0 0 {name=l379 lab=lmb}
C {devices/lab_pin.sym} 300 1660 0 0 {name=l380 lab=lm}
C {devices/lab_pin.sym} 340 1690 0 0 {name=l381 lab=vss}
C {devices/lab_pin.sym} 340 1660 0 0 {name=l382 lab=vss}
T {master inverter} 350 1696 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1500 0 0 {name=M99 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l383 lab=lmb}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l384 lab=lm}
C {devices/lab_pin.sym} 340 1470 0 0 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l386 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1660 0 0 {name=M100 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1630 0 0 {name=l387 lab=lmf}
C {devices/lab_pin.sym} 620 1660 0 0 {name=l388 lab=lmb}
C {devices/lab_pin.sym} 660 1690 0 0 {name=l389 lab=vss}
C {devices/lab_pin.sym} 660 1660 0 0 {name=l390 lab=vss}
T {weak keeper} 670 1696 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1500 0 0 {name=M101 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l391 lab=lmf}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l392 lab=lmb}
C {devices/lab_pin.sym} 660 1470 0 0 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 660 1500 0 0 {name=l394 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1660 0 0 {name=M102 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l395 lab=lm}
C {devices/lab_pin.sym} 940 1660 0 0 {name=l396 lab=ckl}
C {devices/lab_pin.sym} 980 1690 0 0 {name=l397 lab=lmf}
C {devices/lab_pin.sym} 980 1660 0 0 {name=l398 lab=vss}
T {keeper gate} 990 1696 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1500 0 0 {name=M103 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l399 lab=lm}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l400 lab=cklb}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l401 lab=lmf}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l402 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1660 0 0 {name=M104 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l403 lab=ls}
C {devices/lab_pin.sym} 1260 1660 0 0 {name=l404 lab=ckl}
C {devices/lab_pin.sym} 1300 1690 0 0 {name=l405 lab=lmb}
C {devices/lab_pin.sym} 1300 1660 0 0 {name=l406 lab=vss}
T {slave gate, open while the clock
is high} 1310 1696 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1500 0 0 {name=M105 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l407 lab=ls}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l408 lab=cklb}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l409 lab=lmb}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l410 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1660 0 0 {name=M106 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l411 lab=late}
C {devices/lab_pin.sym} 1580 1660 0 0 {name=l412 lab=ls}
C {devices/lab_pin.sym} 1620 1690 0 0 {name=l413 lab=vss}
C {devices/lab_pin.sym} 1620 1660 0 0 {name=l414 lab=vss}
T {output inverter} 1630 1696 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M107 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l415 lab=late}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l416 lab=ls}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l417 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l418 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1660 0 0 {name=M108 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1630 0 0 {name=l419 lab=lsf}
C {devices/lab_pin.sym} 1900 1660 0 0 {name=l420 lab=late}
C {devices/lab_pin.sym} 1940 1690 0 0 {name=l421 lab=vss}
C {devices/lab_pin.sym} 1940 1660 0 0 {name=l422 lab=vss}
T {weak keeper} 1950 1696 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1500 0 0 {name=M109 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1530 0 0 {name=l423 lab=lsf}
C {devices/lab_pin.sym} 1900 1500 0 0 {name=l424 lab=late}
C {devices/lab_pin.sym} 1940 1470 0 0 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 1940 1500 0 0 {name=l426 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1660 0 0 {name=M110 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1630 0 0 {name=l427 lab=ls}
C {devices/lab_pin.sym} 2220 1660 0 0 {name=l428 lab=cklb}
C {devices/lab_pin.sym} 2260 1690 0 0 {name=l429 lab=lsf}
C {devices/lab_pin.sym} 2260 1660 0 0 {name=l430 lab=vss}
T {keeper gate} 2270 1696 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1500 0 0 {name=M111 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1530 0 0 {name=l431 lab=ls}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l432 lab=ckl}
C {devices/lab_pin.sym} 2260 1470 0 0 {name=l433 lab=lsf}
C {devices/lab_pin.sym} 2260 1500 0 0 {name=l434 lab=vdd}

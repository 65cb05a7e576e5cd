v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p_up lab=up}
C {devices/ipin.sym} -600 40 0 0 {name=p_upb lab=upb}
C {devices/ipin.sym} -600 80 0 0 {name=p_dn lab=dn}
C {devices/ipin.sym} -600 120 0 0 {name=p_dnb lab=dnb}
C {devices/ipin.sym} -600 160 0 0 {name=p_cp_gain4 lab=cp_gain4}
C {devices/ipin.sym} -600 200 0 0 {name=p_cp_gain3 lab=cp_gain3}
C {devices/ipin.sym} -600 240 0 0 {name=p_cp_gain2 lab=cp_gain2}
C {devices/ipin.sym} -600 280 0 0 {name=p_cp_gain1 lab=cp_gain1}
C {devices/ipin.sym} -600 320 0 0 {name=p_cp_gain0 lab=cp_gain0}
C {devices/ipin.sym} -600 360 0 0 {name=p_trickle lab=trickle}
C {devices/ipin.sym} -600 400 0 0 {name=p_preset lab=preset}
C {devices/ipin.sym} -600 440 0 0 {name=p_vmid lab=vmid}
C {devices/ipin.sym} -600 480 0 0 {name=p_ibias lab=ibias}
C {devices/iopin.sym} -600 520 0 0 {name=p_vctrl lab=vctrl}
C {devices/iopin.sym} -600 560 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 600 0 0 {name=p_vss lab=vss}
T {unit reference: copies of ibias into the vbp diode, 29 always, 14, 35 and 17 more by cp_gain3, cp_gain4 and both} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNB W=1 L=4 nf=1 mult=80 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 190 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l4 lab=ibias}
T {diode for the 7 uA of ibias, 0.087 uA a device, L 4 for the ratios} 70 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=MNP0 W=1 L=4 nf=1 mult=29 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 lab=rf0a}
C {devices/lab_pin.sym} 260 190 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 260 160 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l8 lab=ibias}
T {2.5 uA into the vbp diode} 310 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=MNP0C W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l9 lab=rf0b}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l10 lab=rf0a}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 -400 0 0 {name=MNP0T W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l14 lab=rf0b}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l16 lab=vdd}
T {always on: same drain level as the switched copies} 310 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MNP3 W=1 L=4 nf=1 mult=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 130 0 1 {name=l17 lab=rf3a}
C {devices/lab_pin.sym} 500 190 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 500 160 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 460 160 0 0 {name=l20 lab=ibias}
T {14 more with cp_gain3: the unit rises by 43/29} 550 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=MNP3C W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l21 lab=rf3b}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l22 lab=rf3a}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l24 lab=cp_gain3}
T {W 1 L 0.3 switches carry at most 3.5 uA} 550 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -400 0 0 {name=MNP3T W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l26 lab=rf3b}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l28 lab=trickle_b}
T {switches at the drain find their own source level} 550 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=MNP4 W=1 L=4 nf=1 mult=35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 1 {name=l29 lab=rf4a}
C {devices/lab_pin.sym} 740 190 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 740 160 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 700 160 0 0 {name=l32 lab=ibias}
T {35 more with cp_gain4: 64/29} 790 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 0 {name=MNP4C W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l33 lab=rf4b}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l34 lab=rf4a}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l36 lab=cp_gain4}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MNP4T W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l38 lab=rf4b}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l40 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 960 160 0 0 {name=MNP5 W=1 L=4 nf=1 mult=17 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 130 0 1 {name=l41 lab=rf5a}
C {devices/lab_pin.sym} 980 190 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 980 160 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 940 160 0 0 {name=l44 lab=ibias}
T {17 more with both: 95/29, the product of the two} 1030 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -160 0 0 {name=MNP5C W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l45 lab=rf5b}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l46 lab=rf5a}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l48 lab=cp_gain3}
C {sky130_fd_pr/nfet_01v8.sym} 960 -400 0 0 {name=MNP5D W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -430 0 1 {name=l49 lab=rf5c}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l50 lab=rf5b}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l52 lab=cp_gain4}
C {sky130_fd_pr/nfet_01v8.sym} 960 -640 0 0 {name=MNP5T W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -670 0 1 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 980 -610 0 1 {name=l54 lab=rf5c}
C {devices/lab_pin.sym} 980 -640 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 940 -640 0 0 {name=l56 lab=trickle_b}
T {trickle keeps the lowest unit} 1030 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPD W=2 L=2 nf=1 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l60 lab=vbp}
T {P device W 1 L 1 throughout: 0.1 to 0.35 uA each} 1270 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 160 0 0 {name=MNPF W=1 L=4 nf=1 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l61 lab=vbf}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l64 lab=ibias}
T {0.7 uA for the amplifier tails} 1510 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -400 0 0 {name=MPF W=1 L=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -370 0 1 {name=l65 lab=vbf}
C {devices/lab_pin.sym} 1460 -430 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l68 lab=vbf}
T {vbf stays fixed whatever the code: 0.35 uA a device} 1510 -445 0 0 0.2 0.2 {}
T {up source: 17 units always, 4, 2, 1 on cp_gain2 to cp_gain0, a unit is 4 devices on vbp. One unit alone with trickle. The replica follows the code and ignores trickle} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPMU17 W=2 L=2 nf=1 mult=68 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l69 lab=pm17a}
C {devices/lab_pin.sym} 20 570 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l72 lab=vbp}
T {68 devices: 17 units} 70 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MPMS17 W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l73 lab=pm}
C {devices/lab_pin.sym} 20 890 0 1 {name=l74 lab=pm17a}
C {devices/lab_pin.sym} 20 920 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} -20 920 0 0 {name=l76 lab=trickle}
T {static switches, W in step with the leg} 70 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=MPMU2 W=2 L=2 nf=1 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 1 {name=l77 lab=pm2a}
C {devices/lab_pin.sym} 260 570 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 260 600 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l80 lab=vbp}
T {4 units} 310 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 760 0 0 {name=MPMC2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 790 0 1 {name=l81 lab=pm2b}
C {devices/lab_pin.sym} 260 730 0 1 {name=l82 lab=pm2a}
C {devices/lab_pin.sym} 260 760 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 220 760 0 0 {name=l84 lab=cp_gain2_b}
C {sky130_fd_pr/pfet_01v8.sym} 240 920 0 0 {name=MPMS2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 950 0 1 {name=l85 lab=pm}
C {devices/lab_pin.sym} 260 890 0 1 {name=l86 lab=pm2b}
C {devices/lab_pin.sym} 260 920 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 220 920 0 0 {name=l88 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MPMU1 W=2 L=2 nf=1 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 630 0 1 {name=l89 lab=pm1a}
C {devices/lab_pin.sym} 500 570 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 500 600 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 460 600 0 0 {name=l92 lab=vbp}
T {2 units} 550 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 760 0 0 {name=MPMC1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 790 0 1 {name=l93 lab=pm1b}
C {devices/lab_pin.sym} 500 730 0 1 {name=l94 lab=pm1a}
C {devices/lab_pin.sym} 500 760 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 460 760 0 0 {name=l96 lab=cp_gain1_b}
C {sky130_fd_pr/pfet_01v8.sym} 480 920 0 0 {name=MPMS1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 950 0 1 {name=l97 lab=pm}
C {devices/lab_pin.sym} 500 890 0 1 {name=l98 lab=pm1b}
C {devices/lab_pin.sym} 500 920 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 460 920 0 0 {name=l100 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MPMU0 W=2 L=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l101 lab=pm0a}
C {devices/lab_pin.sym} 740 570 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 740 600 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 700 600 0 0 {name=l104 lab=vbp}
T {1 units} 790 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 760 0 0 {name=MPMC0 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 790 0 1 {name=l105 lab=pm0b}
C {devices/lab_pin.sym} 740 730 0 1 {name=l106 lab=pm0a}
C {devices/lab_pin.sym} 740 760 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 700 760 0 0 {name=l108 lab=cp_gain0_b}
C {sky130_fd_pr/pfet_01v8.sym} 720 920 0 0 {name=MPMS0 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 950 0 1 {name=l109 lab=pm}
C {devices/lab_pin.sym} 740 890 0 1 {name=l110 lab=pm0b}
C {devices/lab_pin.sym} 740 920 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 700 920 0 0 {name=l112 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MPMUT W=2 L=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l113 lab=pmta}
C {devices/lab_pin.sym} 980 570 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 940 600 0 0 {name=l116 lab=vbp}
T {trickle unit} 1030 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 920 0 0 {name=MPMST W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 950 0 1 {name=l117 lab=pm}
C {devices/lab_pin.sym} 980 890 0 1 {name=l118 lab=pmta}
C {devices/lab_pin.sym} 980 920 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 940 920 0 0 {name=l120 lab=trickle_b}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=MPRU17 W=2 L=2 nf=1 mult=68 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l121 lab=pr17a}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l124 lab=vbp}
T {replica of the same legs} 1510 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 920 0 0 {name=MPRS17 W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 950 0 1 {name=l125 lab=pr}
C {devices/lab_pin.sym} 1460 890 0 1 {name=l126 lab=pr17a}
C {devices/lab_pin.sym} 1460 920 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1420 920 0 0 {name=l128 lab=vss}
T {always on, matches the trickle switch} 1510 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=MPRU2 W=2 L=2 nf=1 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l129 lab=pr2a}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l132 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1680 760 0 0 {name=MPRC2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 790 0 1 {name=l133 lab=pr2b}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l134 lab=pr2a}
C {devices/lab_pin.sym} 1700 760 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1660 760 0 0 {name=l136 lab=cp_gain2_b}
C {sky130_fd_pr/pfet_01v8.sym} 1680 920 0 0 {name=MPRS2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 950 0 1 {name=l137 lab=pr}
C {devices/lab_pin.sym} 1700 890 0 1 {name=l138 lab=pr2b}
C {devices/lab_pin.sym} 1700 920 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1660 920 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=MPRU1 W=2 L=2 nf=1 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l141 lab=pr1a}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l144 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1920 760 0 0 {name=MPRC1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 790 0 1 {name=l145 lab=pr1b}
C {devices/lab_pin.sym} 1940 730 0 1 {name=l146 lab=pr1a}
C {devices/lab_pin.sym} 1940 760 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1900 760 0 0 {name=l148 lab=cp_gain1_b}
C {sky130_fd_pr/pfet_01v8.sym} 1920 920 0 0 {name=MPRS1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 950 0 1 {name=l149 lab=pr}
C {devices/lab_pin.sym} 1940 890 0 1 {name=l150 lab=pr1b}
C {devices/lab_pin.sym} 1940 920 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1900 920 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 600 0 0 {name=MPRU0 W=2 L=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 630 0 1 {name=l153 lab=pr0a}
C {devices/lab_pin.sym} 2180 570 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l156 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2160 760 0 0 {name=MPRC0 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 790 0 1 {name=l157 lab=pr0b}
C {devices/lab_pin.sym} 2180 730 0 1 {name=l158 lab=pr0a}
C {devices/lab_pin.sym} 2180 760 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2140 760 0 0 {name=l160 lab=cp_gain0_b}
C {sky130_fd_pr/pfet_01v8.sym} 2160 920 0 0 {name=MPRS0 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 950 0 1 {name=l161 lab=pr}
C {devices/lab_pin.sym} 2180 890 0 1 {name=l162 lab=pr0b}
C {devices/lab_pin.sym} 2180 920 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2140 920 0 0 {name=l164 lab=vss}
T {current steering switches, replica switches always on} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSU W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l165 lab=vctrl}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l166 lab=pm}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l168 lab=upb}
T {minimum L for short windows} 70 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=MSUI W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l169 lab=vx}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l170 lab=pm}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l172 lab=up}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=MSD W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l173 lab=vctrl}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l174 lab=nm}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l176 lab=dn}
T {half the width of MSU for a like drop} 550 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=MSDI W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l177 lab=vx}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l178 lab=nm}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l180 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=MSRP W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l181 lab=vrep}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l182 lab=pr}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l184 lab=vss}
T {copies of MSU and MSD, always on} 1030 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MSRN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l185 lab=vrep}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l186 lab=nr}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l188 lab=vdd}
T {down sink, same legs, a unit is one device on vng from the matching amplifier. Replica to the right} 0 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=MNMU17 W=0.5 L=1 nf=1 mult=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l189 lab=nm17b}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} -20 2020 0 0 {name=l192 lab=vng}
T {W 0.5 L 1 unit keeps the load on vng near 0.2 pF} 70 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MNMS17 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l193 lab=nm}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l194 lab=nm17b}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l196 lab=trickle_b}
T {static switches, W in step with the leg} 70 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2020 0 0 {name=MNMU2 W=0.5 L=1 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1990 0 1 {name=l197 lab=nm2b}
C {devices/lab_pin.sym} 260 2050 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 260 2020 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 220 2020 0 0 {name=l200 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 240 1860 0 0 {name=MNMC2 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1830 0 1 {name=l201 lab=nm2a}
C {devices/lab_pin.sym} 260 1890 0 1 {name=l202 lab=nm2b}
C {devices/lab_pin.sym} 260 1860 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 220 1860 0 0 {name=l204 lab=cp_gain2}
C {sky130_fd_pr/nfet_01v8.sym} 240 1700 0 0 {name=MNMS2 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1670 0 1 {name=l205 lab=nm}
C {devices/lab_pin.sym} 260 1730 0 1 {name=l206 lab=nm2a}
C {devices/lab_pin.sym} 260 1700 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l208 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 480 2020 0 0 {name=MNMU1 W=0.5 L=1 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1990 0 1 {name=l209 lab=nm1b}
C {devices/lab_pin.sym} 500 2050 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 500 2020 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 460 2020 0 0 {name=l212 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 480 1860 0 0 {name=MNMC1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1830 0 1 {name=l213 lab=nm1a}
C {devices/lab_pin.sym} 500 1890 0 1 {name=l214 lab=nm1b}
C {devices/lab_pin.sym} 500 1860 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 460 1860 0 0 {name=l216 lab=cp_gain1}
C {sky130_fd_pr/nfet_01v8.sym} 480 1700 0 0 {name=MNMS1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1670 0 1 {name=l217 lab=nm}
C {devices/lab_pin.sym} 500 1730 0 1 {name=l218 lab=nm1a}
C {devices/lab_pin.sym} 500 1700 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 460 1700 0 0 {name=l220 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 720 2020 0 0 {name=MNMU0 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1990 0 1 {name=l221 lab=nm0b}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 740 2020 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 700 2020 0 0 {name=l224 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 720 1860 0 0 {name=MNMC0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l225 lab=nm0a}
C {devices/lab_pin.sym} 740 1890 0 1 {name=l226 lab=nm0b}
C {devices/lab_pin.sym} 740 1860 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 700 1860 0 0 {name=l228 lab=cp_gain0}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=MNMS0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1670 0 1 {name=l229 lab=nm}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l230 lab=nm0a}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l232 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 960 2020 0 0 {name=MNMUT W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1990 0 1 {name=l233 lab=nmta}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 980 2020 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 940 2020 0 0 {name=l236 lab=vng}
T {trickle unit} 1030 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1700 0 0 {name=MNMST W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1670 0 1 {name=l237 lab=nm}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l238 lab=nmta}
C {devices/lab_pin.sym} 980 1700 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 940 1700 0 0 {name=l240 lab=trickle}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2020 0 0 {name=MNRU17 W=0.5 L=1 nf=1 mult=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1990 0 1 {name=l241 lab=nr17b}
C {devices/lab_pin.sym} 1460 2050 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1460 2020 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1420 2020 0 0 {name=l244 lab=vng}
T {replica of the same legs, switches always on} 1510 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1700 0 0 {name=MNRS17 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1670 0 1 {name=l245 lab=nr}
C {devices/lab_pin.sym} 1460 1730 0 1 {name=l246 lab=nr17b}
C {devices/lab_pin.sym} 1460 1700 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2020 0 0 {name=MNRU2 W=0.5 L=1 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1990 0 1 {name=l249 lab=nr2b}
C {devices/lab_pin.sym} 1700 2050 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 1700 2020 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1660 2020 0 0 {name=l252 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1860 0 0 {name=MNRC2 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l253 lab=nr2a}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l254 lab=nr2b}
C {devices/lab_pin.sym} 1700 1860 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1660 1860 0 0 {name=l256 lab=cp_gain2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1700 0 0 {name=MNRS2 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1670 0 1 {name=l257 lab=nr}
C {devices/lab_pin.sym} 1700 1730 0 1 {name=l258 lab=nr2a}
C {devices/lab_pin.sym} 1700 1700 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1660 1700 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2020 0 0 {name=MNRU1 W=0.5 L=1 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1990 0 1 {name=l261 lab=nr1b}
C {devices/lab_pin.sym} 1940 2050 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1940 2020 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1900 2020 0 0 {name=l264 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1860 0 0 {name=MNRC1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l265 lab=nr1a}
C {devices/lab_pin.sym} 1940 1890 0 1 {name=l266 lab=nr1b}
C {devices/lab_pin.sym} 1940 1860 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 1900 1860 0 0 {name=l268 lab=cp_gain1}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1700 0 0 {name=MNRS1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1670 0 1 {name=l269 lab=nr}
C {devices/lab_pin.sym} 1940 1730 0 1 {name=l270 lab=nr1a}
C {devices/lab_pin.sym} 1940 1700 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1900 1700 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2020 0 0 {name=MNRU0 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1990 0 1 {name=l273 lab=nr0b}
C {devices/lab_pin.sym} 2180 2050 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 2180 2020 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2140 2020 0 0 {name=l276 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1860 0 0 {name=MNRC0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1830 0 1 {name=l277 lab=nr0a}
C {devices/lab_pin.sym} 2180 1890 0 1 {name=l278 lab=nr0b}
C {devices/lab_pin.sym} 2180 1860 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2140 1860 0 0 {name=l280 lab=cp_gain0}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1700 0 0 {name=MNRS0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1670 0 1 {name=l281 lab=nr}
C {devices/lab_pin.sym} 2180 1730 0 1 {name=l282 lab=nr0a}
C {devices/lab_pin.sym} 2180 1700 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 2140 1700 0 0 {name=l284 lab=vdd}
T {matching amplifier: drives vng until vrep equals vctrl} 3600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=MA1T W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l285 lab=ta}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l288 lab=vbf}
T {0.35 uA tail from vbf: slews vrep at 0.7 mV/ns} 3670 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 -240 0 0 {name=MA1A W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3860 -210 0 1 {name=l289 lab=oa}
C {devices/lab_pin.sym} 3860 -270 0 1 {name=l290 lab=ta}
C {devices/lab_pin.sym} 3860 -240 0 1 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 3820 -240 0 0 {name=l292 lab=vrep}
T {lvt pair, wide for low Vsg up to vctrl 1.25 V} 3910 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 -240 0 0 {name=MA1B W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4100 -210 0 1 {name=l293 lab=vng}
C {devices/lab_pin.sym} 4100 -270 0 1 {name=l294 lab=ta}
C {devices/lab_pin.sym} 4100 -240 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 4060 -240 0 0 {name=l296 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 3840 80 0 0 {name=MA1L W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 50 0 1 {name=l297 lab=oa}
C {devices/lab_pin.sym} 3860 110 0 1 {name=l298 lab=vss}
C {devices/lab_pin.sym} 3860 80 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 3820 80 0 0 {name=l300 lab=oa}
T {mirror load, L 1} 3910 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 80 0 0 {name=MA1M W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4100 50 0 1 {name=l301 lab=vng}
C {devices/lab_pin.sym} 4100 110 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} 4100 80 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 4060 80 0 0 {name=l304 lab=oa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 80 0 0 {name=CC model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4320 50 0 1 {name=l305 lab=vrep}
C {devices/lab_pin.sym} 4320 110 0 1 {name=l306 lab=vng}
T {0.5 pF Miller cap} 4370 35 0 0 0.2 0.2 {}
T {idle buffer: holds vx at vctrl} 3600 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=MA2T W=1 L=1 nf=1 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l307 lab=tb}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l308 lab=vdd}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l310 lab=vbf}
T {5.6 uA tail to recover vx after a window} 3670 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 760 0 0 {name=MA2A W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3860 790 0 1 {name=l311 lab=ob}
C {devices/lab_pin.sym} 3860 730 0 1 {name=l312 lab=tb}
C {devices/lab_pin.sym} 3860 760 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 3820 760 0 0 {name=l314 lab=vctrl}
T {same pair as the matching amplifier} 3910 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 760 0 0 {name=MA2B W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4100 790 0 1 {name=l315 lab=vx}
C {devices/lab_pin.sym} 4100 730 0 1 {name=l316 lab=tb}
C {devices/lab_pin.sym} 4100 760 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 4060 760 0 0 {name=l318 lab=vx}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1080 0 0 {name=MA2L W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 1050 0 1 {name=l319 lab=ob}
C {devices/lab_pin.sym} 3860 1110 0 1 {name=l320 lab=vss}
C {devices/lab_pin.sym} 3860 1080 0 1 {name=l321 lab=vss}
C {devices/lab_pin.sym} 3820 1080 0 0 {name=l322 lab=ob}
T {mirror load, L 1} 3910 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1080 0 0 {name=MA2M W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4100 1050 0 1 {name=l323 lab=vx}
C {devices/lab_pin.sym} 4100 1110 0 1 {name=l324 lab=vss}
C {devices/lab_pin.sym} 4100 1080 0 1 {name=l325 lab=vss}
C {devices/lab_pin.sym} 4060 1080 0 0 {name=l326 lab=ob}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 1080 0 0 {name=CX model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1050 0 1 {name=l327 lab=vx}
C {devices/lab_pin.sym} 4320 1110 0 1 {name=l328 lab=vss}
T {0.5 pF absorbs a one-sided window} 4370 1035 0 0 0.2 0.2 {}
T {preset switch and control inverters} 0 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2660 0 0 {name=MTN W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l329 lab=vctrl}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l330 lab=vmid}
C {devices/lab_pin.sym} 20 2660 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} -20 2660 0 0 {name=l332 lab=preset}
T {transmission gate of about 1 kohm} 70 2615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2500 0 0 {name=MTP W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2530 0 1 {name=l333 lab=vctrl}
C {devices/lab_pin.sym} 260 2470 0 1 {name=l334 lab=vmid}
C {devices/lab_pin.sym} 260 2500 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l336 lab=preset_b}
C {sky130_fd_pr/pfet_01v8.sym} 720 2500 0 0 {name=MIP0 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2530 0 1 {name=l337 lab=preset_b}
C {devices/lab_pin.sym} 740 2470 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 740 2500 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 700 2500 0 0 {name=l340 lab=preset}
C {sky130_fd_pr/nfet_01v8.sym} 720 2660 0 0 {name=MIN0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2630 0 1 {name=l341 lab=preset_b}
C {devices/lab_pin.sym} 740 2690 0 1 {name=l342 lab=vss}
C {devices/lab_pin.sym} 740 2660 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 700 2660 0 0 {name=l344 lab=preset}
T {static inverter at 0.3 um length} 790 2615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2500 0 0 {name=MIP1 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2530 0 1 {name=l345 lab=trickle_b}
C {devices/lab_pin.sym} 980 2470 0 1 {name=l346 lab=vdd}
C {devices/lab_pin.sym} 980 2500 0 1 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 940 2500 0 0 {name=l348 lab=trickle}
C {sky130_fd_pr/nfet_01v8.sym} 960 2660 0 0 {name=MIN1 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l349 lab=trickle_b}
C {devices/lab_pin.sym} 980 2690 0 1 {name=l350 lab=vss}
C {devices/lab_pin.sym} 980 2660 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 940 2660 0 0 {name=l352 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=MIP2 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l353 lab=cp_gain2_b}
C {devices/lab_pin.sym} 1220 2470 0 1 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 1220 2500 0 1 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l356 lab=cp_gain2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2660 0 0 {name=MIN2 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l357 lab=cp_gain2_b}
C {devices/lab_pin.sym} 1220 2690 0 1 {name=l358 lab=vss}
C {devices/lab_pin.sym} 1220 2660 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1180 2660 0 0 {name=l360 lab=cp_gain2}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2500 0 0 {name=MIP3 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2530 0 1 {name=l361 lab=cp_gain1_b}
C {devices/lab_pin.sym} 1460 2470 0 1 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 1460 2500 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 1420 2500 0 0 {name=l364 lab=cp_gain1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2660 0 0 {name=MIN3 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2630 0 1 {name=l365 lab=cp_gain1_b}
C {devices/lab_pin.sym} 1460 2690 0 1 {name=l366 lab=vss}
C {devices/lab_pin.sym} 1460 2660 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 1420 2660 0 0 {name=l368 lab=cp_gain1}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2500 0 0 {name=MIP4 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2530 0 1 {name=l369 lab=cp_gain0_b}
C {devices/lab_pin.sym} 1700 2470 0 1 {name=l370 lab=vdd}
C {devices/lab_pin.sym} 1700 2500 0 1 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 1660 2500 0 0 {name=l372 lab=cp_gain0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2660 0 0 {name=MIN4 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2630 0 1 {name=l373 lab=cp_gain0_b}
C {devices/lab_pin.sym} 1700 2690 0 1 {name=l374 lab=vss}
C {devices/lab_pin.sym} 1700 2660 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 1660 2660 0 0 {name=l376 lab=cp_gain0}
C {devices/capa.sym} 0 2900 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2870 0 1 {name=l377 lab=vctrl}
C {devices/lab_pin.sym} 0 2930 0 1 {name=l378 lab=vss}
T {10 fF: vctrl runs to the loop capacitor} 50 2855 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 2900 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 240 2870 0 1 {name=l379 lab=vx}
C {devices/lab_pin.sym} 240 2930 0 1 {name=l380 lab=vss}
C {devices/capa.sym} 480 2900 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 480 2870 0 1 {name=l381 lab=vbp}
C {devices/lab_pin.sym} 480 2930 0 1 {name=l382 lab=vss}
T {10 fF: vbp spans both P arrays} 530 2855 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2900 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 2870 0 1 {name=l383 lab=vng}
C {devices/lab_pin.sym} 720 2930 0 1 {name=l384 lab=vss}
T {10 fF: vng spans both N arrays} 770 2855 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 2900 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 960 2870 0 1 {name=l385 lab=pm}
C {devices/lab_pin.sym} 960 2930 0 1 {name=l386 lab=vss}
C {devices/capa.sym} 1200 2900 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 2870 0 1 {name=l387 lab=nm}
C {devices/lab_pin.sym} 1200 2930 0 1 {name=l388 lab=vss}
C {devices/capa.sym} 1440 2900 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1440 2870 0 1 {name=l389 lab=vbf}
C {devices/lab_pin.sym} 1440 2930 0 1 {name=l390 lab=vss}

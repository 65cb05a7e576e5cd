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
T {bias from ibias: one P unit carries 1 uA} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNB W=1 L=1 nf=1 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 190 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l4 lab=ibias}
T {diode for the 10 uA of ibias} 70 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=MNP W=1 L=1 nf=1 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 260 190 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 260 160 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l8 lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPB W=2 L=1 nf=1 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vbp}
T {10 P units: the unit is 1 uA} 310 -45 0 0 0.2 0.2 {}
T {up source: I_unit (16 + cp_gain), or one unit with trickle. The replica to the right follows the code and ignores trickle} 480 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPMU16F W=2 L=1 nf=1 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l13 lab=pm16fa}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l16 lab=vbp}
T {W 2 L 1 unit: 0.1 V saturation, leaves
headroom at vctrl 1.25 V} 550 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 320 0 0 {name=MPMS16F W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 350 0 1 {name=l17 lab=pm}
C {devices/lab_pin.sym} 500 290 0 1 {name=l18 lab=pm16fa}
C {devices/lab_pin.sym} 500 320 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 460 320 0 0 {name=l20 lab=trickle}
T {static switches, W/L in step with the
leg weight} 550 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPMU4 W=2 L=1 nf=1 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l21 lab=pm4a}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l24 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 720 160 0 0 {name=MPMC4 W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 1 {name=l25 lab=pm4b}
C {devices/lab_pin.sym} 740 130 0 1 {name=l26 lab=pm4a}
C {devices/lab_pin.sym} 740 160 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 700 160 0 0 {name=l28 lab=cp_gain4_b}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=MPMS4 W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 1 {name=l29 lab=pm}
C {devices/lab_pin.sym} 740 290 0 1 {name=l30 lab=pm4b}
C {devices/lab_pin.sym} 740 320 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 700 320 0 0 {name=l32 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPMU3 W=2 L=1 nf=1 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l33 lab=pm3a}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l36 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 960 160 0 0 {name=MPMC3 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l37 lab=pm3b}
C {devices/lab_pin.sym} 980 130 0 1 {name=l38 lab=pm3a}
C {devices/lab_pin.sym} 980 160 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 940 160 0 0 {name=l40 lab=cp_gain3_b}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=MPMS3 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 350 0 1 {name=l41 lab=pm}
C {devices/lab_pin.sym} 980 290 0 1 {name=l42 lab=pm3b}
C {devices/lab_pin.sym} 980 320 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 940 320 0 0 {name=l44 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPMU2 W=2 L=1 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l45 lab=pm2a}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l48 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MPMC2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l49 lab=pm2b}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l50 lab=pm2a}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l52 lab=cp_gain2_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MPMS2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l53 lab=pm}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l54 lab=pm2b}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l56 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPMU1 W=2 L=1 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l57 lab=pm1a}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l60 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1440 160 0 0 {name=MPMC1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l61 lab=pm1b}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l62 lab=pm1a}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l64 lab=cp_gain1_b}
C {sky130_fd_pr/pfet_01v8.sym} 1440 320 0 0 {name=MPMS1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l65 lab=pm}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l66 lab=pm1b}
C {devices/lab_pin.sym} 1460 320 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l68 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPMU0 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l69 lab=pm0a}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l72 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1680 160 0 0 {name=MPMC0 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l73 lab=pm0b}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l74 lab=pm0a}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l76 lab=cp_gain0_b}
C {sky130_fd_pr/pfet_01v8.sym} 1680 320 0 0 {name=MPMS0 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l77 lab=pm}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l78 lab=pm0b}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l80 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MPMUT W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l81 lab=pmta}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l84 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1920 320 0 0 {name=MPMST W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 350 0 1 {name=l85 lab=pm}
C {devices/lab_pin.sym} 1940 290 0 1 {name=l86 lab=pmta}
C {devices/lab_pin.sym} 1940 320 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l88 lab=trickle_b}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPRU16F W=2 L=1 nf=1 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l89 lab=pr16fa}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l92 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2400 320 0 0 {name=MPRS16F W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l93 lab=pr}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l94 lab=pr16fa}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=MPRU4 W=2 L=1 nf=1 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 30 0 1 {name=l97 lab=pr4a}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l100 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2640 160 0 0 {name=MPRC4 W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 190 0 1 {name=l101 lab=pr4b}
C {devices/lab_pin.sym} 2660 130 0 1 {name=l102 lab=pr4a}
C {devices/lab_pin.sym} 2660 160 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l104 lab=cp_gain4_b}
C {sky130_fd_pr/pfet_01v8.sym} 2640 320 0 0 {name=MPRS4 W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 350 0 1 {name=l105 lab=pr}
C {devices/lab_pin.sym} 2660 290 0 1 {name=l106 lab=pr4b}
C {devices/lab_pin.sym} 2660 320 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2620 320 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MPRU3 W=2 L=1 nf=1 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l109 lab=pr3a}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l112 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2880 160 0 0 {name=MPRC3 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 190 0 1 {name=l113 lab=pr3b}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l114 lab=pr3a}
C {devices/lab_pin.sym} 2900 160 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2860 160 0 0 {name=l116 lab=cp_gain3_b}
C {sky130_fd_pr/pfet_01v8.sym} 2880 320 0 0 {name=MPRS3 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 350 0 1 {name=l117 lab=pr}
C {devices/lab_pin.sym} 2900 290 0 1 {name=l118 lab=pr3b}
C {devices/lab_pin.sym} 2900 320 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2860 320 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 0 0 0 {name=MPRU2 W=2 L=1 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 30 0 1 {name=l121 lab=pr2a}
C {devices/lab_pin.sym} 3140 -30 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l124 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 3120 160 0 0 {name=MPRC2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 190 0 1 {name=l125 lab=pr2b}
C {devices/lab_pin.sym} 3140 130 0 1 {name=l126 lab=pr2a}
C {devices/lab_pin.sym} 3140 160 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 3100 160 0 0 {name=l128 lab=cp_gain2_b}
C {sky130_fd_pr/pfet_01v8.sym} 3120 320 0 0 {name=MPRS2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 350 0 1 {name=l129 lab=pr}
C {devices/lab_pin.sym} 3140 290 0 1 {name=l130 lab=pr2b}
C {devices/lab_pin.sym} 3140 320 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3100 320 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=MPRU1 W=2 L=1 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l133 lab=pr1a}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l136 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 3360 160 0 0 {name=MPRC1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 190 0 1 {name=l137 lab=pr1b}
C {devices/lab_pin.sym} 3380 130 0 1 {name=l138 lab=pr1a}
C {devices/lab_pin.sym} 3380 160 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 3340 160 0 0 {name=l140 lab=cp_gain1_b}
C {sky130_fd_pr/pfet_01v8.sym} 3360 320 0 0 {name=MPRS1 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 350 0 1 {name=l141 lab=pr}
C {devices/lab_pin.sym} 3380 290 0 1 {name=l142 lab=pr1b}
C {devices/lab_pin.sym} 3380 320 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 3340 320 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPRU0 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l145 lab=pr0a}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l148 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 3600 160 0 0 {name=MPRC0 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l149 lab=pr0b}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l150 lab=pr0a}
C {devices/lab_pin.sym} 3620 160 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l152 lab=cp_gain0_b}
C {sky130_fd_pr/pfet_01v8.sym} 3600 320 0 0 {name=MPRS0 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 350 0 1 {name=l153 lab=pr}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l154 lab=pr0b}
C {devices/lab_pin.sym} 3620 320 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l156 lab=vss}
T {current steering switches, replica switches always on} 480 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 640 0 0 {name=MSU W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 670 0 1 {name=l157 lab=vctrl}
C {devices/lab_pin.sym} 500 610 0 1 {name=l158 lab=pm}
C {devices/lab_pin.sym} 500 640 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 460 640 0 0 {name=l160 lab=upb}
T {minimum L for short windows, W 4 drops
85 mV at 47 uA and vctrl 1.25 V} 550 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MSUI W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l161 lab=vx}
C {devices/lab_pin.sym} 740 610 0 1 {name=l162 lab=pm}
C {devices/lab_pin.sym} 740 640 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 700 640 0 0 {name=l164 lab=up}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=MSD W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 1 {name=l165 lab=vctrl}
C {devices/lab_pin.sym} 500 830 0 1 {name=l166 lab=nm}
C {devices/lab_pin.sym} 500 800 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 460 800 0 0 {name=l168 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MSDI W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l169 lab=vx}
C {devices/lab_pin.sym} 740 830 0 1 {name=l170 lab=nm}
C {devices/lab_pin.sym} 740 800 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 700 800 0 0 {name=l172 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 2400 640 0 0 {name=MSRP W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l173 lab=vrep}
C {devices/lab_pin.sym} 2420 610 0 1 {name=l174 lab=pr}
C {devices/lab_pin.sym} 2420 640 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MSRN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l177 lab=vrep}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l178 lab=nr}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l180 lab=vdd}
T {down sink, same code, gate vng from the matching amplifier. Replica to the right} 480 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1120 0 0 {name=MNMS16F W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1090 0 1 {name=l181 lab=nm}
C {devices/lab_pin.sym} 500 1150 0 1 {name=l182 lab=nm16fa}
C {devices/lab_pin.sym} 500 1120 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 460 1120 0 0 {name=l184 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 480 1440 0 0 {name=MNMU16F W=0.5 L=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1410 0 1 {name=l185 lab=nm16fa}
C {devices/lab_pin.sym} 500 1470 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 500 1440 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 460 1440 0 0 {name=l188 lab=vng}
T {W 0.5 L 0.5 unit keeps the gate load on
vng near 0.25 pF} 550 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1120 0 0 {name=MNMS4 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1090 0 1 {name=l189 lab=nm}
C {devices/lab_pin.sym} 740 1150 0 1 {name=l190 lab=nm4a}
C {devices/lab_pin.sym} 740 1120 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 700 1120 0 0 {name=l192 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 720 1280 0 0 {name=MNMC4 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1250 0 1 {name=l193 lab=nm4a}
C {devices/lab_pin.sym} 740 1310 0 1 {name=l194 lab=nm4b}
C {devices/lab_pin.sym} 740 1280 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 700 1280 0 0 {name=l196 lab=cp_gain4}
C {sky130_fd_pr/nfet_01v8.sym} 720 1440 0 0 {name=MNMU4 W=0.5 L=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1410 0 1 {name=l197 lab=nm4b}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 740 1440 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 700 1440 0 0 {name=l200 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 960 1120 0 0 {name=MNMS3 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1090 0 1 {name=l201 lab=nm}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l202 lab=nm3a}
C {devices/lab_pin.sym} 980 1120 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 940 1120 0 0 {name=l204 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 960 1280 0 0 {name=MNMC3 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1250 0 1 {name=l205 lab=nm3a}
C {devices/lab_pin.sym} 980 1310 0 1 {name=l206 lab=nm3b}
C {devices/lab_pin.sym} 980 1280 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 940 1280 0 0 {name=l208 lab=cp_gain3}
C {sky130_fd_pr/nfet_01v8.sym} 960 1440 0 0 {name=MNMU3 W=0.5 L=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1410 0 1 {name=l209 lab=nm3b}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 980 1440 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l212 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNMS2 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l213 lab=nm}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l214 lab=nm2a}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l216 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=MNMC2 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l217 lab=nm2a}
C {devices/lab_pin.sym} 1220 1310 0 1 {name=l218 lab=nm2b}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1180 1280 0 0 {name=l220 lab=cp_gain2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MNMU2 W=0.5 L=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l221 lab=nm2b}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l224 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1120 0 0 {name=MNMS1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1090 0 1 {name=l225 lab=nm}
C {devices/lab_pin.sym} 1460 1150 0 1 {name=l226 lab=nm1a}
C {devices/lab_pin.sym} 1460 1120 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1420 1120 0 0 {name=l228 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1280 0 0 {name=MNMC1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1250 0 1 {name=l229 lab=nm1a}
C {devices/lab_pin.sym} 1460 1310 0 1 {name=l230 lab=nm1b}
C {devices/lab_pin.sym} 1460 1280 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1420 1280 0 0 {name=l232 lab=cp_gain1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1440 0 0 {name=MNMU1 W=0.5 L=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1410 0 1 {name=l233 lab=nm1b}
C {devices/lab_pin.sym} 1460 1470 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1460 1440 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1420 1440 0 0 {name=l236 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1120 0 0 {name=MNMS0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1090 0 1 {name=l237 lab=nm}
C {devices/lab_pin.sym} 1700 1150 0 1 {name=l238 lab=nm0a}
C {devices/lab_pin.sym} 1700 1120 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1660 1120 0 0 {name=l240 lab=trickle_b}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1280 0 0 {name=MNMC0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l241 lab=nm0a}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l242 lab=nm0b}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l244 lab=cp_gain0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=MNMU0 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1410 0 1 {name=l245 lab=nm0b}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1700 1440 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l248 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1120 0 0 {name=MNMST W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1090 0 1 {name=l249 lab=nm}
C {devices/lab_pin.sym} 1940 1150 0 1 {name=l250 lab=nmta}
C {devices/lab_pin.sym} 1940 1120 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l252 lab=trickle}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1440 0 0 {name=MNMUT W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1410 0 1 {name=l253 lab=nmta}
C {devices/lab_pin.sym} 1940 1470 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1940 1440 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l256 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1120 0 0 {name=MNRS16F W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1090 0 1 {name=l257 lab=nr}
C {devices/lab_pin.sym} 2420 1150 0 1 {name=l258 lab=nr16fa}
C {devices/lab_pin.sym} 2420 1120 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1440 0 0 {name=MNRU16F W=0.5 L=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1410 0 1 {name=l261 lab=nr16fa}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 2420 1440 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 2380 1440 0 0 {name=l264 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1120 0 0 {name=MNRS4 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1090 0 1 {name=l265 lab=nr}
C {devices/lab_pin.sym} 2660 1150 0 1 {name=l266 lab=nr4a}
C {devices/lab_pin.sym} 2660 1120 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 2620 1120 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1280 0 0 {name=MNRC4 W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1250 0 1 {name=l269 lab=nr4a}
C {devices/lab_pin.sym} 2660 1310 0 1 {name=l270 lab=nr4b}
C {devices/lab_pin.sym} 2660 1280 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 2620 1280 0 0 {name=l272 lab=cp_gain4}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1440 0 0 {name=MNRU4 W=0.5 L=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1410 0 1 {name=l273 lab=nr4b}
C {devices/lab_pin.sym} 2660 1470 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 2660 1440 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2620 1440 0 0 {name=l276 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1120 0 0 {name=MNRS3 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1090 0 1 {name=l277 lab=nr}
C {devices/lab_pin.sym} 2900 1150 0 1 {name=l278 lab=nr3a}
C {devices/lab_pin.sym} 2900 1120 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2860 1120 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1280 0 0 {name=MNRC3 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1250 0 1 {name=l281 lab=nr3a}
C {devices/lab_pin.sym} 2900 1310 0 1 {name=l282 lab=nr3b}
C {devices/lab_pin.sym} 2900 1280 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 2860 1280 0 0 {name=l284 lab=cp_gain3}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1440 0 0 {name=MNRU3 W=0.5 L=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1410 0 1 {name=l285 lab=nr3b}
C {devices/lab_pin.sym} 2900 1470 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 2900 1440 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 2860 1440 0 0 {name=l288 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1120 0 0 {name=MNRS2 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 1090 0 1 {name=l289 lab=nr}
C {devices/lab_pin.sym} 3140 1150 0 1 {name=l290 lab=nr2a}
C {devices/lab_pin.sym} 3140 1120 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 3100 1120 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1280 0 0 {name=MNRC2 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 1250 0 1 {name=l293 lab=nr2a}
C {devices/lab_pin.sym} 3140 1310 0 1 {name=l294 lab=nr2b}
C {devices/lab_pin.sym} 3140 1280 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 3100 1280 0 0 {name=l296 lab=cp_gain2}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1440 0 0 {name=MNRU2 W=0.5 L=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 1410 0 1 {name=l297 lab=nr2b}
C {devices/lab_pin.sym} 3140 1470 0 1 {name=l298 lab=vss}
C {devices/lab_pin.sym} 3140 1440 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 3100 1440 0 0 {name=l300 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1120 0 0 {name=MNRS1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1090 0 1 {name=l301 lab=nr}
C {devices/lab_pin.sym} 3380 1150 0 1 {name=l302 lab=nr1a}
C {devices/lab_pin.sym} 3380 1120 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 3340 1120 0 0 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1280 0 0 {name=MNRC1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1250 0 1 {name=l305 lab=nr1a}
C {devices/lab_pin.sym} 3380 1310 0 1 {name=l306 lab=nr1b}
C {devices/lab_pin.sym} 3380 1280 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 3340 1280 0 0 {name=l308 lab=cp_gain1}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1440 0 0 {name=MNRU1 W=0.5 L=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1410 0 1 {name=l309 lab=nr1b}
C {devices/lab_pin.sym} 3380 1470 0 1 {name=l310 lab=vss}
C {devices/lab_pin.sym} 3380 1440 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 3340 1440 0 0 {name=l312 lab=vng}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1120 0 0 {name=MNRS0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1090 0 1 {name=l313 lab=nr}
C {devices/lab_pin.sym} 3620 1150 0 1 {name=l314 lab=nr0a}
C {devices/lab_pin.sym} 3620 1120 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 3580 1120 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1280 0 0 {name=MNRC0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1250 0 1 {name=l317 lab=nr0a}
C {devices/lab_pin.sym} 3620 1310 0 1 {name=l318 lab=nr0b}
C {devices/lab_pin.sym} 3620 1280 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 3580 1280 0 0 {name=l320 lab=cp_gain0}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1440 0 0 {name=MNRU0 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1410 0 1 {name=l321 lab=nr0b}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l324 lab=vng}
T {matching amplifier: drives vng until vrep equals vctrl} 4320 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 160 0 0 {name=MA1T W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4340 190 0 1 {name=l325 lab=ta}
C {devices/lab_pin.sym} 4340 130 0 1 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 4340 160 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 4300 160 0 0 {name=l328 lab=vbp}
T {half a unit, 0.5 uA: slews vrep at 1
mV/ns, keeps the pair gm far below that
of 16 N units} 4390 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 480 0 0 {name=MA1A W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4340 510 0 1 {name=l329 lab=oa}
C {devices/lab_pin.sym} 4340 450 0 1 {name=l330 lab=ta}
C {devices/lab_pin.sym} 4340 480 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 4300 480 0 0 {name=l332 lab=vrep}
T {lvt pair, wide for low Vsg: the tail
keeps 0.13 V at vctrl 1.25 V, 1.71 V,
125 C} 4390 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 480 0 0 {name=MA1B W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 510 0 1 {name=l333 lab=vng}
C {devices/lab_pin.sym} 4580 450 0 1 {name=l334 lab=ta}
C {devices/lab_pin.sym} 4580 480 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 4540 480 0 0 {name=l336 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 4320 800 0 0 {name=MA1L W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4340 770 0 1 {name=l337 lab=oa}
C {devices/lab_pin.sym} 4340 830 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} 4340 800 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 4300 800 0 0 {name=l340 lab=oa}
C {sky130_fd_pr/nfet_01v8.sym} 4560 800 0 0 {name=MA1M W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 770 0 1 {name=l341 lab=vng}
C {devices/lab_pin.sym} 4580 830 0 1 {name=l342 lab=vss}
C {devices/lab_pin.sym} 4580 800 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 4540 800 0 0 {name=l344 lab=oa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 640 0 0 {name=CC model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 610 0 1 {name=l345 lab=vrep}
C {devices/lab_pin.sym} 4800 670 0 1 {name=l346 lab=vng}
T {0.5 pF Miller cap: unity gain 1.4 to 2.9
MHz with about 87 degrees of margin} 4850 595 0 0 0.2 0.2 {}
T {idle buffer: holds vx at vctrl} 4320 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 1120 0 0 {name=MA2T W=2 L=1 nf=1 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4340 1150 0 1 {name=l347 lab=tb}
C {devices/lab_pin.sym} 4340 1090 0 1 {name=l348 lab=vdd}
C {devices/lab_pin.sym} 4340 1120 0 1 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 4300 1120 0 0 {name=l350 lab=vbp}
T {8 uA tail to recover vx after a
one-sided window} 4390 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 1440 0 0 {name=MA2A W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4340 1470 0 1 {name=l351 lab=ob}
C {devices/lab_pin.sym} 4340 1410 0 1 {name=l352 lab=tb}
C {devices/lab_pin.sym} 4340 1440 0 1 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 4300 1440 0 0 {name=l354 lab=vctrl}
T {same pair as the matching amplifier: vx
stays within 15 mV of vctrl up to 1.25 V} 4390 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 1440 0 0 {name=MA2B W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 1470 0 1 {name=l355 lab=vx}
C {devices/lab_pin.sym} 4580 1410 0 1 {name=l356 lab=tb}
C {devices/lab_pin.sym} 4580 1440 0 1 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 4540 1440 0 0 {name=l358 lab=vx}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1760 0 0 {name=MA2L W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4340 1730 0 1 {name=l359 lab=ob}
C {devices/lab_pin.sym} 4340 1790 0 1 {name=l360 lab=vss}
C {devices/lab_pin.sym} 4340 1760 0 1 {name=l361 lab=vss}
C {devices/lab_pin.sym} 4300 1760 0 0 {name=l362 lab=ob}
C {sky130_fd_pr/nfet_01v8.sym} 4560 1760 0 0 {name=MA2M W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 1730 0 1 {name=l363 lab=vx}
C {devices/lab_pin.sym} 4580 1790 0 1 {name=l364 lab=vss}
C {devices/lab_pin.sym} 4580 1760 0 1 {name=l365 lab=vss}
C {devices/lab_pin.sym} 4540 1760 0 0 {name=l366 lab=ob}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 1760 0 0 {name=CX model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 1730 0 1 {name=l367 lab=vx}
C {devices/lab_pin.sym} 4800 1790 0 1 {name=l368 lab=vss}
T {0.5 pF holds vx within 0.12 V through a
one-sided 47 uA window} 4850 1715 0 0 0.2 0.2 {}
T {preset switch and control inverters} 0 1860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MTN W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l369 lab=vctrl}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l370 lab=vmid}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l372 lab=preset}
T {transmission gate of about 1 kohm:
behind the 20 kohm of vmid, 0.5 pF
settles to 1 mV in 50 to 85 ns} 70 2195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2080 0 0 {name=MTP W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2110 0 1 {name=l373 lab=vctrl}
C {devices/lab_pin.sym} 260 2050 0 1 {name=l374 lab=vmid}
C {devices/lab_pin.sym} 260 2080 0 1 {name=l375 lab=vdd}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l376 lab=preset_b}
C {sky130_fd_pr/pfet_01v8.sym} 960 2080 0 0 {name=MIP0 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2110 0 1 {name=l377 lab=preset_b}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l378 lab=vdd}
C {devices/lab_pin.sym} 980 2080 0 1 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 940 2080 0 0 {name=l380 lab=preset}
C {sky130_fd_pr/nfet_01v8.sym} 960 2240 0 0 {name=MIN0 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2210 0 1 {name=l381 lab=preset_b}
C {devices/lab_pin.sym} 980 2270 0 1 {name=l382 lab=vss}
C {devices/lab_pin.sym} 980 2240 0 1 {name=l383 lab=vss}
C {devices/lab_pin.sym} 940 2240 0 0 {name=l384 lab=preset}
T {static inverter at 0.3 um length} 1030 2195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=MIP1 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l385 lab=trickle_b}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l386 lab=vdd}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l388 lab=trickle}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2240 0 0 {name=MIN1 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2210 0 1 {name=l389 lab=trickle_b}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l390 lab=vss}
C {devices/lab_pin.sym} 1220 2240 0 1 {name=l391 lab=vss}
C {devices/lab_pin.sym} 1180 2240 0 0 {name=l392 lab=trickle}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2080 0 0 {name=MIP2 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2110 0 1 {name=l393 lab=cp_gain4_b}
C {devices/lab_pin.sym} 1460 2050 0 1 {name=l394 lab=vdd}
C {devices/lab_pin.sym} 1460 2080 0 1 {name=l395 lab=vdd}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l396 lab=cp_gain4}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2240 0 0 {name=MIN2 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2210 0 1 {name=l397 lab=cp_gain4_b}
C {devices/lab_pin.sym} 1460 2270 0 1 {name=l398 lab=vss}
C {devices/lab_pin.sym} 1460 2240 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 1420 2240 0 0 {name=l400 lab=cp_gain4}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2080 0 0 {name=MIP3 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2110 0 1 {name=l401 lab=cp_gain3_b}
C {devices/lab_pin.sym} 1700 2050 0 1 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 1700 2080 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 1660 2080 0 0 {name=l404 lab=cp_gain3}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2240 0 0 {name=MIN3 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2210 0 1 {name=l405 lab=cp_gain3_b}
C {devices/lab_pin.sym} 1700 2270 0 1 {name=l406 lab=vss}
C {devices/lab_pin.sym} 1700 2240 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 1660 2240 0 0 {name=l408 lab=cp_gain3}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2080 0 0 {name=MIP4 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2110 0 1 {name=l409 lab=cp_gain2_b}
C {devices/lab_pin.sym} 1940 2050 0 1 {name=l410 lab=vdd}
C {devices/lab_pin.sym} 1940 2080 0 1 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 1900 2080 0 0 {name=l412 lab=cp_gain2}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2240 0 0 {name=MIN4 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2210 0 1 {name=l413 lab=cp_gain2_b}
C {devices/lab_pin.sym} 1940 2270 0 1 {name=l414 lab=vss}
C {devices/lab_pin.sym} 1940 2240 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 1900 2240 0 0 {name=l416 lab=cp_gain2}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2080 0 0 {name=MIP5 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2110 0 1 {name=l417 lab=cp_gain1_b}
C {devices/lab_pin.sym} 2180 2050 0 1 {name=l418 lab=vdd}
C {devices/lab_pin.sym} 2180 2080 0 1 {name=l419 lab=vdd}
C {devices/lab_pin.sym} 2140 2080 0 0 {name=l420 lab=cp_gain1}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2240 0 0 {name=MIN5 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2210 0 1 {name=l421 lab=cp_gain1_b}
C {devices/lab_pin.sym} 2180 2270 0 1 {name=l422 lab=vss}
C {devices/lab_pin.sym} 2180 2240 0 1 {name=l423 lab=vss}
C {devices/lab_pin.sym} 2140 2240 0 0 {name=l424 lab=cp_gain1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2080 0 0 {name=MIP6 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2110 0 1 {name=l425 lab=cp_gain0_b}
C {devices/lab_pin.sym} 2420 2050 0 1 {name=l426 lab=vdd}
C {devices/lab_pin.sym} 2420 2080 0 1 {name=l427 lab=vdd}
C {devices/lab_pin.sym} 2380 2080 0 0 {name=l428 lab=cp_gain0}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2240 0 0 {name=MIN6 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2210 0 1 {name=l429 lab=cp_gain0_b}
C {devices/lab_pin.sym} 2420 2270 0 1 {name=l430 lab=vss}
C {devices/lab_pin.sym} 2420 2240 0 1 {name=l431 lab=vss}
C {devices/lab_pin.sym} 2380 2240 0 0 {name=l432 lab=cp_gain0}
C {devices/capa.sym} 2640 2080 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2640 2050 0 1 {name=l433 lab=vctrl}
C {devices/lab_pin.sym} 2640 2110 0 1 {name=l434 lab=vss}
T {10 fF: vctrl runs to the loop capacitor
and the ring} 2690 2035 0 0 0.2 0.2 {}
C {devices/capa.sym} 2880 2080 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2880 2050 0 1 {name=l435 lab=vx}
C {devices/lab_pin.sym} 2880 2110 0 1 {name=l436 lab=vss}
T {3 fF} 2930 2035 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 2080 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 2050 0 1 {name=l437 lab=vbp}
C {devices/lab_pin.sym} 3120 2110 0 1 {name=l438 lab=vss}
T {10 fF: vbp spans both P arrays} 3170 2035 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 2080 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3360 2050 0 1 {name=l439 lab=vng}
C {devices/lab_pin.sym} 3360 2110 0 1 {name=l440 lab=vss}
T {10 fF: vng spans both N arrays} 3410 2035 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 2080 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3600 2050 0 1 {name=l441 lab=pm}
C {devices/lab_pin.sym} 3600 2110 0 1 {name=l442 lab=vss}
T {5 fF} 3650 2035 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 2080 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3840 2050 0 1 {name=l443 lab=nm}
C {devices/lab_pin.sym} 3840 2110 0 1 {name=l444 lab=vss}
T {5 fF} 3890 2035 0 0 0.2 0.2 {}

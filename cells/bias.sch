v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p_bias_en lab=bias_en}
C {devices/opin.sym} -600 40 0 0 {name=p_ibias lab=ibias}
C {devices/opin.sym} -600 80 0 0 {name=p_vbn lab=vbn}
C {devices/opin.sym} -600 120 0 0 {name=p_vbp lab=vbp}
C {devices/opin.sym} -600 160 0 0 {name=p_vmid lab=vmid}
C {devices/iopin.sym} -600 200 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 240 0 0 {name=p_vss lab=vss}
T {constant-gm core, K = 4} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l1 lab=vgn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l4 lab=vpg}
T {lvt: with the 1 V threshold of pfet_01v8
the core started only near full supply
at ff_cold} 70 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 160 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 1 {name=l5 lab=vpg}
C {devices/lab_pin.sym} 260 130 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 260 160 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 160 0 0 {name=l8 lab=vpg}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 lab=vgn}
C {devices/lab_pin.sym} 20 510 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l12 lab=vgn}
T {W 2 L 1 at 10 uA} 70 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=MN2 W=2 L=1 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 1 {name=l13 lab=vpg}
C {devices/lab_pin.sym} 260 510 0 1 {name=l14 lab=rs}
C {devices/lab_pin.sym} 260 480 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 480 0 0 {name=l16 lab=vgn}
T {four times MN1} 310 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 800 0 0 {name=R1 L=8.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 770 0 1 {name=l17 lab=rs}
C {devices/lab_pin.sym} 240 830 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l19 lab=vss}
T {about 9.5 kohm: gm of MN1 is near 1/R,
and 10 uA flows at tt} 290 755 0 0 0.2 0.2 {}
T {start-up: pulls vpg low while vgn is low} 720 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 160 0 0 {name=MS1 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 1 {name=l20 lab=st}
C {devices/lab_pin.sym} 740 130 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 740 160 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 700 160 0 0 {name=l23 lab=bias_enb}
T {weak pull-up, L 16 keeps it below 1 uA
once the core runs} 790 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 1 {name=l24 lab=st}
C {devices/lab_pin.sym} 740 510 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 740 480 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 700 480 0 0 {name=l27 lab=vgn}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l28 lab=vpg}
C {devices/lab_pin.sym} 980 350 0 1 {name=l29 lab=vgn}
C {devices/lab_pin.sym} 980 320 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 940 320 0 0 {name=l31 lab=st}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=MS4 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 610 0 1 {name=l32 lab=st}
C {devices/lab_pin.sym} 980 670 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 980 640 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 940 640 0 0 {name=l35 lab=bias_enb}
T {bias_en low: core off, vbn and vmid low, vbp high} 1440 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 160 0 0 {name=MEP W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l36 lab=bias_enb}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l39 lab=bias_en}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=MEN W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l40 lab=bias_enb}
C {devices/lab_pin.sym} 1460 510 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1460 480 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l43 lab=bias_en}
T {static inverter at 0.3 um length} 1510 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 160 0 0 {name=MKP W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l44 lab=vpg}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l47 lab=bias_en}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MKN W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l48 lab=vgn}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l51 lab=bias_enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 160 0 0 {name=MON W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l59 lab=vpg}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=MBN W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l63 lab=vbn}
T {vbn diode, W 2 L 1} 2470 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 480 0 0 {name=MOP W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 450 0 1 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 2660 510 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2660 480 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l67 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 2640 160 0 0 {name=MBP W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 190 0 1 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 2660 130 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2660 160 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l71 lab=vbp}
T {vbp diode, W 4 L 1} 2710 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 480 0 0 {name=MZN W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 450 0 1 {name=l72 lab=vbn}
C {devices/lab_pin.sym} 2900 510 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2900 480 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2860 480 0 0 {name=l75 lab=bias_enb}
C {sky130_fd_pr/pfet_01v8.sym} 2880 160 0 0 {name=MZP W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 190 0 1 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2900 160 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2860 160 0 0 {name=l79 lab=bias_en}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 480 0 0 {name=CN model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 450 0 1 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l81 lab=vss}
T {0.5 pF filters ring kickback on vbn} 3170 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 160 0 0 {name=CP model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 130 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 3120 190 0 1 {name=l83 lab=vbp}
T {0.5 pF on vbp to vdd} 3170 115 0 0 0.2 0.2 {}
T {vmid divider: 9 of 19 equal units} 3600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 160 0 0 {name=MDP W=10 L=0.3 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l84 lab=dtop}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3620 160 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l87 lab=bias_enb}
T {about 700 ohm, under 1% of the divider} 3670 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 160 0 0 {name=RD1 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 130 0 1 {name=l88 lab=dtop}
C {devices/lab_pin.sym} 3840 190 0 1 {name=l89 lab=d1}
C {devices/lab_pin.sym} 3820 160 0 0 {name=l90 lab=vss}
T {units of about 4.2 kohm: 80 kohm in all,
20 kohm seen from vmid} 3890 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 480 0 0 {name=RD2 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 450 0 1 {name=l91 lab=d1}
C {devices/lab_pin.sym} 3840 510 0 1 {name=l92 lab=d2}
C {devices/lab_pin.sym} 3820 480 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 800 0 0 {name=RD3 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 770 0 1 {name=l94 lab=d2}
C {devices/lab_pin.sym} 3840 830 0 1 {name=l95 lab=d3}
C {devices/lab_pin.sym} 3820 800 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 1120 0 0 {name=RD4 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 1090 0 1 {name=l97 lab=d3}
C {devices/lab_pin.sym} 3840 1150 0 1 {name=l98 lab=d4}
C {devices/lab_pin.sym} 3820 1120 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 1440 0 0 {name=RD5 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 1410 0 1 {name=l100 lab=d4}
C {devices/lab_pin.sym} 3840 1470 0 1 {name=l101 lab=d5}
C {devices/lab_pin.sym} 3820 1440 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 1760 0 0 {name=RD6 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 1730 0 1 {name=l103 lab=d5}
C {devices/lab_pin.sym} 3840 1790 0 1 {name=l104 lab=d6}
C {devices/lab_pin.sym} 3820 1760 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4080 160 0 0 {name=RD7 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4080 130 0 1 {name=l106 lab=d6}
C {devices/lab_pin.sym} 4080 190 0 1 {name=l107 lab=d7}
C {devices/lab_pin.sym} 4060 160 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4080 480 0 0 {name=RD8 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4080 450 0 1 {name=l109 lab=d7}
C {devices/lab_pin.sym} 4080 510 0 1 {name=l110 lab=d8}
C {devices/lab_pin.sym} 4060 480 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4080 800 0 0 {name=RD9 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4080 770 0 1 {name=l112 lab=d8}
C {devices/lab_pin.sym} 4080 830 0 1 {name=l113 lab=d9}
C {devices/lab_pin.sym} 4060 800 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4080 1120 0 0 {name=RD10 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4080 1090 0 1 {name=l115 lab=d9}
C {devices/lab_pin.sym} 4080 1150 0 1 {name=l116 lab=vmid}
C {devices/lab_pin.sym} 4060 1120 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4080 1440 0 0 {name=RD11 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4080 1410 0 1 {name=l118 lab=vmid}
C {devices/lab_pin.sym} 4080 1470 0 1 {name=l119 lab=e1}
C {devices/lab_pin.sym} 4060 1440 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4080 1760 0 0 {name=RD12 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4080 1730 0 1 {name=l121 lab=e1}
C {devices/lab_pin.sym} 4080 1790 0 1 {name=l122 lab=e2}
C {devices/lab_pin.sym} 4060 1760 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 160 0 0 {name=RD13 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 130 0 1 {name=l124 lab=e2}
C {devices/lab_pin.sym} 4320 190 0 1 {name=l125 lab=e3}
C {devices/lab_pin.sym} 4300 160 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 480 0 0 {name=RD14 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 450 0 1 {name=l127 lab=e3}
C {devices/lab_pin.sym} 4320 510 0 1 {name=l128 lab=e4}
C {devices/lab_pin.sym} 4300 480 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 800 0 0 {name=RD15 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 770 0 1 {name=l130 lab=e4}
C {devices/lab_pin.sym} 4320 830 0 1 {name=l131 lab=e5}
C {devices/lab_pin.sym} 4300 800 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 1120 0 0 {name=RD16 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 1090 0 1 {name=l133 lab=e5}
C {devices/lab_pin.sym} 4320 1150 0 1 {name=l134 lab=e6}
C {devices/lab_pin.sym} 4300 1120 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 1440 0 0 {name=RD17 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 1410 0 1 {name=l136 lab=e6}
C {devices/lab_pin.sym} 4320 1470 0 1 {name=l137 lab=e7}
C {devices/lab_pin.sym} 4300 1440 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 1760 0 0 {name=RD18 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 1730 0 1 {name=l139 lab=e7}
C {devices/lab_pin.sym} 4320 1790 0 1 {name=l140 lab=e8}
C {devices/lab_pin.sym} 4300 1760 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4560 160 0 0 {name=RD19 L=2.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4560 130 0 1 {name=l142 lab=e8}
C {devices/lab_pin.sym} 4560 190 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 4540 160 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 0 1280 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l145 lab=vbn}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l146 lab=vss}
T {20 fF: vbn and vbp run to the ring} 50 1235 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 1280 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 240 1250 0 1 {name=l147 lab=vbp}
C {devices/lab_pin.sym} 240 1310 0 1 {name=l148 lab=vss}
T {20 fF} 290 1235 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1280 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 480 1250 0 1 {name=l149 lab=ibias}
C {devices/lab_pin.sym} 480 1310 0 1 {name=l150 lab=vss}
T {10 fF: ibias and vmid run to the pump} 530 1235 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1280 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l151 lab=vmid}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l152 lab=vss}
T {10 fF} 770 1235 0 0 0.2 0.2 {}
T {outputs: vbn and vbp 10 uA each, ibias from the sum below} 2160 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 160 0 0 {name=MOI W=4.25 L=1 nf=1 mult=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 nrd=0.0682 nrs=0.0682 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l200 lab=ibias}
C {devices/lab_pin.sym} 2180 130 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 2140 160 0 0 {name=l203 lab=vpg}
T {PTAT copy, 10.6 uA into ibias: 4.25 over 4 tunes the tempco} 2230 115 0 0 0.2 0.2 {}
T {ibias = PTAT copy less the current of MX, that is a PTAT part plus Vgs(MX)/RX} 0 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2300 0 0 {name=MXF W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l204 lab=ctd}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l207 lab=vpg}
T {10 uA PTAT feed of MX and RX} 70 2255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2620 0 0 {name=MX W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2590 0 1 {name=l208 lab=ctd}
C {devices/lab_pin.sym} 260 2650 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 260 2620 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 220 2620 0 0 {name=l211 lab=ctd}
T {its Vgs falls with temperature, so RX takes less} 310 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 2620 0 0 {name=RX1 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 2590 0 1 {name=l212 lab=ctd}
C {devices/lab_pin.sym} 480 2650 0 1 {name=l213 lab=ctr1}
C {devices/lab_pin.sym} 460 2620 0 0 {name=l214 lab=vss}
T {four of L 25 in series, 114 kohm: Vgs over RX is the CTAT current} 530 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 2620 0 0 {name=RX2 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 2590 0 1 {name=l215 lab=ctr1}
C {devices/lab_pin.sym} 720 2650 0 1 {name=l216 lab=ctr2}
C {devices/lab_pin.sym} 700 2620 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 2620 0 0 {name=RX3 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2590 0 1 {name=l218 lab=ctr2}
C {devices/lab_pin.sym} 960 2650 0 1 {name=l219 lab=ctr3}
C {devices/lab_pin.sym} 940 2620 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2620 0 0 {name=RX4 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2590 0 1 {name=l221 lab=ctr3}
C {devices/lab_pin.sym} 1200 2650 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1180 2620 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2620 0 0 {name=MXO W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2590 0 1 {name=l224 lab=ibias}
C {devices/lab_pin.sym} 1460 2650 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 1460 2620 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1420 2620 0 0 {name=l227 lab=ctd}
T {takes the MX current, feed less Vgs over RX, out of ibias} 1510 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2620 0 0 {name=MXK W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2590 0 1 {name=l228 lab=ctd}
C {devices/lab_pin.sym} 1700 2650 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1700 2620 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1660 2620 0 0 {name=l231 lab=bias_enb}
T {bias_en low: ctd low} 1750 2575 0 0 0.2 0.2 {}

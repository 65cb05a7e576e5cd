v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_ck lab=ck}
C {devices/ipin.sym} -400 60 0 0 {name=p_gate_en lab=gate_en}
C {devices/ipin.sym} -400 120 0 0 {name=p_ring_en lab=ring_en}
C {devices/opin.sym} -400 180 0 0 {name=p_out lab=out}
C {devices/opin.sym} -400 240 0 0 {name=p_parked lab=parked}
C {devices/iopin.sym} -400 300 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p_vss lab=vss}
T {Output gate} -400 -220 0 0 0.5 0.5 {}
T {The flops and the latch are static and cleared while ring_en is low (lx and parked high, out low).} -400 -150 0 0 0.3 0.3 {}
T {The latch is clocked by ck and cb, one stage ahead of the flops, so it closes before q2 can move.} -400 -110 0 0 0.3 0.3 {}
T {clear and clock buffers} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPR1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1 lab=rst}
C {devices/lab_pin.sym} 20 570 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l4 lab=ring_en}
T {logic unit p, 2x n} 70 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l5 lab=rst}
C {devices/lab_pin.sym} 20 790 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 760 0 0 {name=l8 lab=ring_en}
T {logic unit n, minimum width} 70 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 600 0 0 {name=MPR2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 630 0 1 {name=l9 lab=rn}
C {devices/lab_pin.sym} 460 570 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 460 600 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l12 lab=rst}
T {logic unit p, 2x n} 510 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 760 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 730 0 1 {name=l13 lab=rn}
C {devices/lab_pin.sym} 460 790 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 460 760 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 760 0 0 {name=l16 lab=rst}
T {logic unit n, minimum width} 510 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MPC1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 1 {name=l17 lab=cb}
C {devices/lab_pin.sym} 900 570 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 900 600 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 860 600 0 0 {name=l20 lab=ck}
T {unit, small load on ck} 950 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 760 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 730 0 1 {name=l21 lab=cb}
C {devices/lab_pin.sym} 900 790 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 900 760 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 860 760 0 0 {name=l24 lab=ck}
T {unit, small load on ck} 950 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 600 0 0 {name=MPC2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 630 0 1 {name=l25 lab=cd}
C {devices/lab_pin.sym} 1340 570 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l28 lab=cb}
T {logic unit p, 2x n} 1390 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 760 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 730 0 1 {name=l29 lab=cd}
C {devices/lab_pin.sym} 1340 790 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1340 760 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1300 760 0 0 {name=l32 lab=cb}
T {logic unit n, minimum width} 1390 715 0 0 0.2 0.2 {}
T {synchroniser flop 1, rising edge, cleared to 0} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l33 lab=gate_en}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l34 lab=m1}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l36 lab=cb}
T {pass gate n, unit} 70 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l37 lab=m1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l38 lab=gate_en}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l40 lab=cd}
T {pass gate p, unit} 70 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1300 0 0 {name=MPM1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1330 0 1 {name=l41 lab=mx1}
C {devices/lab_pin.sym} 460 1270 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 460 1300 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l44 lab=m1}
T {logic unit p, 2x n} 510 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1300 0 0 {name=MPM1B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1330 0 1 {name=l45 lab=mx1}
C {devices/lab_pin.sym} 760 1270 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 760 1300 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l48 lab=rn}
T {logic unit p, 2x n} 810 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1460 0 0 {name=MNM1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l49 lab=mx1}
C {devices/lab_pin.sym} 460 1490 0 1 {name=l50 lab=mx1_s}
C {devices/lab_pin.sym} 460 1460 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 420 1460 0 0 {name=l52 lab=m1}
T {stacked pair, 2x unit} 510 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1620 0 0 {name=MNM1B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1590 0 1 {name=l53 lab=mx1_s}
C {devices/lab_pin.sym} 460 1650 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 460 1620 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l56 lab=rn}
T {stacked pair, 2x unit} 510 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1300 0 0 {name=MPK1 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l57 lab=mf1}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l60 lab=mx1}
T {keeper, 2x length, weak} 1170 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1460 0 0 {name=MNK1 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l61 lab=mf1}
C {devices/lab_pin.sym} 1120 1490 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1120 1460 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1080 1460 0 0 {name=l64 lab=mx1}
T {keeper, 2x length, weak} 1170 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1300 0 0 {name=MNF1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1270 0 1 {name=l65 lab=mf1}
C {devices/lab_pin.sym} 1560 1330 0 1 {name=l66 lab=m1}
C {devices/lab_pin.sym} 1560 1300 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l68 lab=cd}
T {pass gate n, unit} 1610 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1460 0 0 {name=MPF1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1490 0 1 {name=l69 lab=m1}
C {devices/lab_pin.sym} 1560 1430 0 1 {name=l70 lab=mf1}
C {devices/lab_pin.sym} 1560 1460 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1520 1460 0 0 {name=l72 lab=cb}
T {pass gate p, unit} 1610 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1300 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l73 lab=mx1}
C {devices/lab_pin.sym} 2000 1330 0 1 {name=l74 lab=s1}
C {devices/lab_pin.sym} 2000 1300 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1960 1300 0 0 {name=l76 lab=cd}
T {pass gate n, unit} 2050 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1460 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1490 0 1 {name=l77 lab=s1}
C {devices/lab_pin.sym} 2000 1430 0 1 {name=l78 lab=mx1}
C {devices/lab_pin.sym} 2000 1460 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1960 1460 0 0 {name=l80 lab=cb}
T {pass gate p, unit} 2050 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1300 0 0 {name=MPQ1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1330 0 1 {name=l81 lab=q1}
C {devices/lab_pin.sym} 2440 1270 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2440 1300 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2400 1300 0 0 {name=l84 lab=s1}
T {logic unit p, 2x n} 2490 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1460 0 0 {name=MNQ1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1430 0 1 {name=l85 lab=q1}
C {devices/lab_pin.sym} 2440 1490 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2440 1460 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2400 1460 0 0 {name=l88 lab=s1}
T {logic unit n, minimum width} 2490 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 1300 0 0 {name=MPT1A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 1330 0 1 {name=l89 lab=sf1}
C {devices/lab_pin.sym} 2880 1270 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2880 1300 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2840 1300 0 0 {name=l92 lab=q1}
T {keeper with clear, minimum} 2930 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 1300 0 0 {name=MPT1B W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1330 0 1 {name=l93 lab=sf1}
C {devices/lab_pin.sym} 3180 1270 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 3180 1300 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 3140 1300 0 0 {name=l96 lab=rn}
T {keeper with clear, minimum} 3230 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1460 0 0 {name=MNT1A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 1430 0 1 {name=l97 lab=sf1}
C {devices/lab_pin.sym} 2880 1490 0 1 {name=l98 lab=sf1_s}
C {devices/lab_pin.sym} 2880 1460 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2840 1460 0 0 {name=l100 lab=q1}
T {keeper with clear, minimum} 2930 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1620 0 0 {name=MNT1B W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 1590 0 1 {name=l101 lab=sf1_s}
C {devices/lab_pin.sym} 2880 1650 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 2880 1620 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2840 1620 0 0 {name=l104 lab=rn}
T {keeper with clear, minimum} 2930 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1300 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 1270 0 1 {name=l105 lab=sf1}
C {devices/lab_pin.sym} 3540 1330 0 1 {name=l106 lab=s1}
C {devices/lab_pin.sym} 3540 1300 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3500 1300 0 0 {name=l108 lab=cb}
T {pass gate n, unit} 3590 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 1460 0 0 {name=MPG1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 1490 0 1 {name=l109 lab=s1}
C {devices/lab_pin.sym} 3540 1430 0 1 {name=l110 lab=sf1}
C {devices/lab_pin.sym} 3540 1460 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3500 1460 0 0 {name=l112 lab=cd}
T {pass gate p, unit} 3590 1415 0 0 0.2 0.2 {}
T {synchroniser flop 2, rising edge, cleared to 0} 0 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l113 lab=q1}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l114 lab=m2}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l116 lab=cb}
T {pass gate n, unit} 70 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l117 lab=m2}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l118 lab=q1}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l120 lab=cd}
T {pass gate p, unit} 70 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2000 0 0 {name=MPM2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2030 0 1 {name=l121 lab=mx2}
C {devices/lab_pin.sym} 460 1970 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 460 2000 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l124 lab=m2}
T {logic unit p, 2x n} 510 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 2000 0 0 {name=MPM2B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 2030 0 1 {name=l125 lab=mx2}
C {devices/lab_pin.sym} 760 1970 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 760 2000 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 720 2000 0 0 {name=l128 lab=rn}
T {logic unit p, 2x n} 810 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2160 0 0 {name=MNM2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2130 0 1 {name=l129 lab=mx2}
C {devices/lab_pin.sym} 460 2190 0 1 {name=l130 lab=mx2_s}
C {devices/lab_pin.sym} 460 2160 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 420 2160 0 0 {name=l132 lab=m2}
T {stacked pair, 2x unit} 510 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2320 0 0 {name=MNM2B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2290 0 1 {name=l133 lab=mx2_s}
C {devices/lab_pin.sym} 460 2350 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 460 2320 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 420 2320 0 0 {name=l136 lab=rn}
T {stacked pair, 2x unit} 510 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2000 0 0 {name=MPK2 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l137 lab=mf2}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l140 lab=mx2}
T {keeper, 2x length, weak} 1170 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2160 0 0 {name=MNK2 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2130 0 1 {name=l141 lab=mf2}
C {devices/lab_pin.sym} 1120 2190 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1120 2160 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1080 2160 0 0 {name=l144 lab=mx2}
T {keeper, 2x length, weak} 1170 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2000 0 0 {name=MNF2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1970 0 1 {name=l145 lab=mf2}
C {devices/lab_pin.sym} 1560 2030 0 1 {name=l146 lab=m2}
C {devices/lab_pin.sym} 1560 2000 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l148 lab=cd}
T {pass gate n, unit} 1610 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 2160 0 0 {name=MPF2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2190 0 1 {name=l149 lab=m2}
C {devices/lab_pin.sym} 1560 2130 0 1 {name=l150 lab=mf2}
C {devices/lab_pin.sym} 1560 2160 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1520 2160 0 0 {name=l152 lab=cb}
T {pass gate p, unit} 1610 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2000 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1970 0 1 {name=l153 lab=mx2}
C {devices/lab_pin.sym} 2000 2030 0 1 {name=l154 lab=s2}
C {devices/lab_pin.sym} 2000 2000 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1960 2000 0 0 {name=l156 lab=cd}
T {pass gate n, unit} 2050 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2160 0 0 {name=MPS2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2190 0 1 {name=l157 lab=s2}
C {devices/lab_pin.sym} 2000 2130 0 1 {name=l158 lab=mx2}
C {devices/lab_pin.sym} 2000 2160 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1960 2160 0 0 {name=l160 lab=cb}
T {pass gate p, unit} 2050 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 2000 0 0 {name=MPQ2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2030 0 1 {name=l161 lab=q2}
C {devices/lab_pin.sym} 2440 1970 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2440 2000 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2400 2000 0 0 {name=l164 lab=s2}
T {logic unit p, 2x n} 2490 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2160 0 0 {name=MNQ2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2130 0 1 {name=l165 lab=q2}
C {devices/lab_pin.sym} 2440 2190 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2440 2160 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2400 2160 0 0 {name=l168 lab=s2}
T {logic unit n, minimum width} 2490 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 2000 0 0 {name=MPT2A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 2030 0 1 {name=l169 lab=sf2}
C {devices/lab_pin.sym} 2880 1970 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 2880 2000 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2840 2000 0 0 {name=l172 lab=q2}
T {keeper with clear, minimum} 2930 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 2000 0 0 {name=MPT2B W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 2030 0 1 {name=l173 lab=sf2}
C {devices/lab_pin.sym} 3180 1970 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 3180 2000 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 3140 2000 0 0 {name=l176 lab=rn}
T {keeper with clear, minimum} 3230 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 2160 0 0 {name=MNT2A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 2130 0 1 {name=l177 lab=sf2}
C {devices/lab_pin.sym} 2880 2190 0 1 {name=l178 lab=sf2_s}
C {devices/lab_pin.sym} 2880 2160 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2840 2160 0 0 {name=l180 lab=q2}
T {keeper with clear, minimum} 2930 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 2320 0 0 {name=MNT2B W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 2290 0 1 {name=l181 lab=sf2_s}
C {devices/lab_pin.sym} 2880 2350 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2880 2320 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2840 2320 0 0 {name=l184 lab=rn}
T {keeper with clear, minimum} 2930 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 2000 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 1970 0 1 {name=l185 lab=sf2}
C {devices/lab_pin.sym} 3540 2030 0 1 {name=l186 lab=s2}
C {devices/lab_pin.sym} 3540 2000 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 3500 2000 0 0 {name=l188 lab=cb}
T {pass gate n, unit} 3590 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 2160 0 0 {name=MPG2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 2190 0 1 {name=l189 lab=s2}
C {devices/lab_pin.sym} 3540 2130 0 1 {name=l190 lab=sf2}
C {devices/lab_pin.sym} 3540 2160 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 3500 2160 0 0 {name=l192 lab=cd}
T {pass gate p, unit} 3590 2115 0 0 0.2 0.2 {}
T {enable latch, open while ck is low, cleared to 0} 0 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MNIL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l193 lab=q2}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l194 lab=l}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l196 lab=cb}
T {pass gate n, unit} 70 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MPIL W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l197 lab=l}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l198 lab=q2}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l200 lab=ck}
T {pass gate p, unit} 70 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2700 0 0 {name=MPMLA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2730 0 1 {name=l201 lab=lx}
C {devices/lab_pin.sym} 460 2670 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 460 2700 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l204 lab=l}
T {logic unit p, 2x n} 510 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 2700 0 0 {name=MPMLB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 2730 0 1 {name=l205 lab=lx}
C {devices/lab_pin.sym} 760 2670 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 760 2700 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 720 2700 0 0 {name=l208 lab=rn}
T {logic unit p, 2x n} 810 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2860 0 0 {name=MNMLA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2830 0 1 {name=l209 lab=lx}
C {devices/lab_pin.sym} 460 2890 0 1 {name=l210 lab=lx_s}
C {devices/lab_pin.sym} 460 2860 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 420 2860 0 0 {name=l212 lab=l}
T {stacked pair, 2x unit} 510 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 3020 0 0 {name=MNMLB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2990 0 1 {name=l213 lab=lx_s}
C {devices/lab_pin.sym} 460 3050 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 460 3020 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 420 3020 0 0 {name=l216 lab=rn}
T {stacked pair, 2x unit} 510 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2700 0 0 {name=MPKL W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2730 0 1 {name=l217 lab=lf}
C {devices/lab_pin.sym} 1120 2670 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1120 2700 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l220 lab=lx}
T {keeper, 2x length, weak} 1170 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2860 0 0 {name=MNKL W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2830 0 1 {name=l221 lab=lf}
C {devices/lab_pin.sym} 1120 2890 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1120 2860 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1080 2860 0 0 {name=l224 lab=lx}
T {keeper, 2x length, weak} 1170 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2700 0 0 {name=MNFL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2670 0 1 {name=l225 lab=lf}
C {devices/lab_pin.sym} 1560 2730 0 1 {name=l226 lab=l}
C {devices/lab_pin.sym} 1560 2700 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1520 2700 0 0 {name=l228 lab=ck}
T {pass gate n, unit} 1610 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 2860 0 0 {name=MPFL W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2890 0 1 {name=l229 lab=l}
C {devices/lab_pin.sym} 1560 2830 0 1 {name=l230 lab=lf}
C {devices/lab_pin.sym} 1560 2860 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1520 2860 0 0 {name=l232 lab=cb}
T {pass gate p, unit} 1610 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2700 0 0 {name=MPEN W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2730 0 1 {name=l233 lab=en}
C {devices/lab_pin.sym} 2000 2670 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 2000 2700 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1960 2700 0 0 {name=l236 lab=lx}
T {2x unit: settles en within 0.25 ns at 2 GHz} 2050 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2860 0 0 {name=MNEN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2830 0 1 {name=l237 lab=en}
C {devices/lab_pin.sym} 2000 2890 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2000 2860 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1960 2860 0 0 {name=l240 lab=lx}
T {2x unit: settles en within 0.25 ns at 2 GHz} 2050 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 2700 0 0 {name=MPPK W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2730 0 1 {name=l241 lab=parked}
C {devices/lab_pin.sym} 2440 2670 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 2440 2700 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2400 2700 0 0 {name=l244 lab=en}
T {unit, static flag to the controller} 2490 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2860 0 0 {name=MNPK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2830 0 1 {name=l245 lab=parked}
C {devices/lab_pin.sym} 2440 2890 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 2440 2860 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2400 2860 0 0 {name=l248 lab=en}
T {unit, static flag to the controller} 2490 2815 0 0 0.2 0.2 {}
T {AND gate and tapered buffer into 200 fF, each stage balanced for rise and fall delay} 0 3280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MPGA W=3.6 L=0.15 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l249 lab=nb}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l252 lab=ck}
T {p for equal delays} 70 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3400 0 0 {name=MPGB W=3.6 L=0.15 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3430 0 1 {name=l253 lab=nb}
C {devices/lab_pin.sym} 320 3370 0 1 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 320 3400 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l256 lab=en}
T {p for equal delays} 370 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3560 0 0 {name=MNGA W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l257 lab=nb}
C {devices/lab_pin.sym} 20 3590 0 1 {name=l258 lab=nb_s}
C {devices/lab_pin.sym} 20 3560 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} -20 3560 0 0 {name=l260 lab=ck}
T {ck beside the output} 70 3515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3720 0 0 {name=MNGB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3690 0 1 {name=l261 lab=nb_s}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 20 3720 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} -20 3720 0 0 {name=l264 lab=en}
T {ck beside the output} 70 3675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 3400 0 0 {name=MPB1 W=7 L=0.15 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 3430 0 1 {name=l265 lab=b1}
C {devices/lab_pin.sym} 680 3370 0 1 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 680 3400 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 640 3400 0 0 {name=l268 lab=nb}
T {wide p: a high threshold on nb lengthens out to re-centre its duty} 730 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 3560 0 0 {name=MNB1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 3530 0 1 {name=l269 lab=b1}
C {devices/lab_pin.sym} 680 3590 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 680 3560 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 640 3560 0 0 {name=l272 lab=nb}
T {taper 3} 730 3515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3400 0 0 {name=MPB2 W=14 L=0.15 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.02071 nrs=0.02071 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3430 0 1 {name=l273 lab=b2}
C {devices/lab_pin.sym} 1120 3370 0 1 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 1120 3400 0 1 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 1080 3400 0 0 {name=l276 lab=b1}
T {taper 3, p for equal delays} 1170 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3560 0 0 {name=MNB2 W=4.5 L=0.15 nf=2 mult=1 ad=0.6525 as=1.305 pd=5.08 ps=10.16 nrd=0.06444 nrs=0.06444 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3530 0 1 {name=l277 lab=b2}
C {devices/lab_pin.sym} 1120 3590 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 1120 3560 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1080 3560 0 0 {name=l280 lab=b1}
T {taper 3} 1170 3515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 3400 0 0 {name=MPB3 W=46 L=0.15 nf=8 mult=1 ad=6.67 as=8.337 pd=48.32 ps=60.4 nrd=0.006304 nrs=0.006304 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 3430 0 1 {name=l281 lab=out}
C {devices/lab_pin.sym} 1560 3370 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1560 3400 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1520 3400 0 0 {name=l284 lab=b2}
T {80 ps edges into 200 fF at tt} 1610 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 3560 0 0 {name=MNB3 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 3530 0 1 {name=l285 lab=out}
C {devices/lab_pin.sym} 1560 3590 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 1560 3560 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1520 3560 0 0 {name=l288 lab=b2}
T {80 ps edges into 200 fF at tt} 1610 3515 0 0 0.2 0.2 {}
T {estimated wire loads} 0 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 4000 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 3970 0 1 {name=l289 lab=ck}
C {devices/lab_pin.sym} 0 4030 0 1 {name=l290 lab=vss}
T {ck to the gate and clock buffers, 30 um} 50 3955 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 4000 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 3970 0 1 {name=l291 lab=cd}
C {devices/lab_pin.sym} 440 4030 0 1 {name=l292 lab=vss}
T {flop clock, 20 um} 490 3955 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 4000 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 3970 0 1 {name=l293 lab=cb}
C {devices/lab_pin.sym} 880 4030 0 1 {name=l294 lab=vss}
T {flop and latch clock, 20 um} 930 3955 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 4000 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 3970 0 1 {name=l295 lab=rn}
C {devices/lab_pin.sym} 1320 4030 0 1 {name=l296 lab=vss}
T {clear to five gates, 20 um} 1370 3955 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 4000 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 3970 0 1 {name=l297 lab=en}
C {devices/lab_pin.sym} 1760 4030 0 1 {name=l298 lab=vss}
T {latch to the gate, 10 um} 1810 3955 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 4000 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 3970 0 1 {name=l299 lab=b2}
C {devices/lab_pin.sym} 2200 4030 0 1 {name=l300 lab=vss}
T {into the wide last stage, 15 um} 2250 3955 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 4000 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2640 3970 0 1 {name=l301 lab=out}
C {devices/lab_pin.sym} 2640 4030 0 1 {name=l302 lab=vss}
T {last stage drains to the pin, 25 um} 2690 3955 0 0 0.2 0.2 {}

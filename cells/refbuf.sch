v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_ref_in lab=ref_in}
C {devices/opin.sym} -400 60 0 0 {name=p_ref lab=ref}
C {devices/opin.sym} -400 120 0 0 {name=p_refck lab=refck}
C {devices/iopin.sym} -400 180 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
T {Reference buffer} -400 -220 0 0 0.5 0.5 {}
T {Schmitt input, then one shared inverter and two separate two-stage drivers, so a change of the} -400 -150 0 0 0.3 0.3 {}
T {refck load reaches the ref edge only through two gate-drain overlaps.} -400 -110 0 0 0.3 0.3 {}
T {Schmitt input} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPS1 W=13 L=0.3 nf=4 mult=1 ad=1.885 as=2.827 pd=14.16 ps=21.24 nrd=0.02231 nrs=0.02231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1 lab=pa}
C {devices/lab_pin.sym} 20 570 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l4 lab=ref_in}
T {input p, 2x length for flicker, 4x n to centre the thresholds} 70 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MPS2 W=13 L=0.3 nf=4 mult=1 ad=1.885 as=2.827 pd=14.16 ps=21.24 nrd=0.02231 nrs=0.02231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 1 {name=l5 lab=sx}
C {devices/lab_pin.sym} 20 730 0 1 {name=l6 lab=pa}
C {devices/lab_pin.sym} 20 760 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 760 0 0 {name=l8 lab=ref_in}
T {input p, 2x length for flicker, 4x n to centre the thresholds} 70 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MNS2 W=3 L=0.3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l9 lab=sx}
C {devices/lab_pin.sym} 20 950 0 1 {name=l10 lab=na}
C {devices/lab_pin.sym} 20 920 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 920 0 0 {name=l12 lab=ref_in}
T {input n, 2x length for flicker} 70 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MNS1 W=3 L=0.3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l13 lab=na}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l16 lab=ref_in}
T {input n, 2x length for flicker} 70 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 760 0 0 {name=MPF W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 790 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 680 730 0 1 {name=l18 lab=pa}
C {devices/lab_pin.sym} 680 760 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 640 760 0 0 {name=l20 lab=sx}
T {minimum feedback p: sets the falling threshold, 220-340 mV of hysteresis} 730 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1080 0 0 {name=MNF W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1050 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 680 1110 0 1 {name=l22 lab=na}
C {devices/lab_pin.sym} 680 1080 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 640 1080 0 0 {name=l24 lab=sx}
T {minimum feedback n: sets the rising threshold} 730 1035 0 0 0.2 0.2 {}
T {shared inverter} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPA W=8.5 L=0.15 nf=1 mult=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 nrd=0.03412 nrs=0.03412 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l25 lab=sa}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l28 lab=sx}
T {2.4x n for equal edges} 70 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=MNA W=3.5 L=0.15 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l29 lab=sa}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l32 lab=sx}
T {fanout 3 from the Schmitt node} 70 1615 0 0 0.2 0.2 {}
T {ref driver, to the capture and replica flops} 0 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPR1 W=15 L=0.15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l33 lab=ra}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l36 lab=sa}
T {2.5x n for equal edges} 70 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MNR1 W=6 L=0.15 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l37 lab=ra}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l40 lab=sa}
T {taper 2.5} 70 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2000 0 0 {name=MPR2 W=30 L=0.15 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2030 0 1 {name=l41 lab=ref}
C {devices/lab_pin.sym} 680 1970 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 680 2000 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l44 lab=ra}
T {under 45 ps edges into 25 fF at ss_hot} 730 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2160 0 0 {name=MNR2 W=12 L=0.15 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2130 0 1 {name=l45 lab=ref}
C {devices/lab_pin.sym} 680 2190 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 680 2160 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 640 2160 0 0 {name=l48 lab=ra}
T {under 45 ps edges into 25 fF at ss_hot} 730 2115 0 0 0.2 0.2 {}
T {refck driver, to the controller} 0 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MPK1 W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l49 lab=ka}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l52 lab=sa}
T {2.5x n for equal edges} 70 2455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2660 0 0 {name=MNK1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l53 lab=ka}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 20 2660 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} -20 2660 0 0 {name=l56 lab=sa}
T {fanout 2.5 from sa, light on the shared node} 70 2615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2500 0 0 {name=MPK2 W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2530 0 1 {name=l57 lab=refck}
C {devices/lab_pin.sym} 680 2470 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 680 2500 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 640 2500 0 0 {name=l60 lab=ka}
T {95 ps edges into 50 fF at ss_hot} 730 2455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2660 0 0 {name=MNK2 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2630 0 1 {name=l61 lab=refck}
C {devices/lab_pin.sym} 680 2690 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 680 2660 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 640 2660 0 0 {name=l64 lab=ka}
T {95 ps edges into 50 fF at ss_hot} 730 2615 0 0 0.2 0.2 {}
T {estimated wire loads} 0 2880 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 3000 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l65 lab=ref_in}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l66 lab=vss}
T {pad route inside the block, 50 um} 50 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 3000 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 2970 0 1 {name=l67 lab=sx}
C {devices/lab_pin.sym} 440 3030 0 1 {name=l68 lab=vss}
T {Schmitt node, 10 um} 490 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 3000 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 2970 0 1 {name=l69 lab=sa}
C {devices/lab_pin.sym} 880 3030 0 1 {name=l70 lab=vss}
T {split to both drivers, 20 um} 930 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 3000 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 2970 0 1 {name=l71 lab=ra}
C {devices/lab_pin.sym} 1320 3030 0 1 {name=l72 lab=vss}
T {10 um} 1370 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 3000 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2970 0 1 {name=l73 lab=ka}
C {devices/lab_pin.sym} 1760 3030 0 1 {name=l74 lab=vss}
T {10 um} 1810 2955 0 0 0.2 0.2 {}

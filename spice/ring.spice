* Ledam ring oscillator

.subckt ring ref sel vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late vdd vss

* p-side fine-control bias
* The stages mirror vpc at 28.6 times XMG2, as their vctrl devices are 28.6 times
* XMG1, so that both sides starve alike.
XMG1 vpc vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMG2 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1

* mux and delay stages
xmux ref sel fb ring_en vctrl vpc vbn vbp n0 won late vdd vss ring_mux
xstage1 n0 n1 vctrl vpc vbn vbp vdd vss ring_stage
xstage2 n1 fb vctrl vpc vbn vbp vdd vss ring_stage

* band banks
xbank_n0 n0 band3 band2 band1 band0 vss band_bank
xbank_n1 n1 band3 band2 band1 band0 vss band_bank
xbank_fb fb band3 band2 band1 band0 vss band_bank
xbank_p1 p1 band3 band2 band1 band0 vss band_bank

* p1 replica: ring_stage scaled by 1.37, with the ring's starving, its own band bank and a dummy
* load that stands for the mux, detector and ck buffer gates on fb, so that p1 leads fb by the
* same share of T in every band
XMR1 p1 n1 rsp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.48 nf=1 ad=1.589 as=1.589 pd=11.54 ps=11.54
+ nrd=0.05292 nrs=0.05292 sa=0 sb=0 sd=0 mult=1 m=1
XRR1 rsp vdd sky130_fd_pr__res_generic_po W=1.37 L=3.9 m=1
XMR2 p1 n1 rsn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.74 nf=1 ad=0.7946 as=0.7946 pd=6.06 ps=6.06
+ nrd=0.1058 nrs=0.1058 sa=0 sb=0 sd=0 mult=1 m=1
XRR2 rsn vss sky130_fd_pr__res_generic_po W=1.37 L=3.9 m=1
XMR3 rvp vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32.88 nf=1 ad=9.535 as=9.535 pd=66.34 ps=66.34
+ nrd=0.00882 nrs=0.00882 sa=0 sb=0 sd=0 mult=1 m=1
XMR4 rvp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5.48 nf=1 ad=1.589 as=1.589 pd=11.54 ps=11.54
+ nrd=0.05292 nrs=0.05292 sa=0 sb=0 sd=0 mult=1 m=1
XRR3 rtp rvp sky130_fd_pr__res_generic_po W=1.37 L=3.9 m=1
XMR5 p1 n1 rtp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10.96 nf=1 ad=3.178 as=3.178 pd=22.5 ps=22.5
+ nrd=0.02646 nrs=0.02646 sa=0 sb=0 sd=0 mult=1 m=1
XMR6 p1 n1 rtn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=5.48 nf=1 ad=1.589 as=1.589 pd=11.54 ps=11.54
+ nrd=0.05292 nrs=0.05292 sa=0 sb=0 sd=0 mult=1 m=1
XRR4 rtn rvn sky130_fd_pr__res_generic_po W=1.37 L=3.9 m=1
XMR7 rvn vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16.44 nf=1 ad=4.768 as=4.768 pd=33.46 ps=33.46
+ nrd=0.01764 nrs=0.01764 sa=0 sb=0 sd=0 mult=1 m=1
XMR8 rvn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.74 nf=1 ad=0.7946 as=0.7946 pd=6.06 ps=6.06
+ nrd=0.1058 nrs=0.1058 sa=0 sb=0 sd=0 mult=1 m=1
* dummy: the gates that load fb beside its bank, each wired as an inverter like its original
XMD1 dq0 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XMD2 dq0 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XMD3 dq0 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMD4 dq0 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMD9 dq2 p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMD10 dq2 p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
XCR1 p1 vss sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1

* ck: inverting buffer from fb, for about 40 fF of counter, gate and controller flops
XMK1 ck fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMK2 ck fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1

* p2: buffered n1, for the 12 fF of selcnt's select gate
XMP1 p2b n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 p2b n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMP3 p2 p2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XMP4 p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1

* wire loads, estimated at 0.12 fF/um of met1 and met2
Cwn0 n0 vss 6f
Cwn1 n1 vss 8f
Cwfb fb vss 10f
Cwp1 p1 vss 5f
Cwck ck vss 6f
Cwp2 p2 vss 4f
Cwvpc vpc vss 10f
Cwvctrl vctrl vss 10f

.ends ring

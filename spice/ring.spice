* Ledam ring oscillator

.subckt ring ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late vdd vss

* p-side fine-control bias
* The stages mirror vpc at 28.6 times XMG2, as their vctrl devices are 28.6 times
* XMG1, so that both sides starve alike.
XMG1 vpc vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMG2 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1

* mux and delay stages
xmux ref p1 p1n pa cut fb ring_en vctrl vpc vbn vbp n0 nr nf won late vdd vss ring_mux
xstage1 n0 n1 vctrl vpc vbn vbp vdd vss ring_stage
xstage2 n1 fb vctrl vpc vbn vbp vdd vss ring_stage

* band banks, on the ring nodes, the window replica and the two mux replicas
xbank_n0 n0 band3 band2 band1 band0 vss band_bank
xbank_n1 n1 band3 band2 band1 band0 vss band_bank
xbank_fb fb band3 band2 band1 band0 vss band_bank
xbank_p1 p1 band3 band2 band1 band0 vss band_bank
xbank_nr nr band3 band2 band1 band0 vss band_bank
xbank_nf nf band3 band2 band1 band0 vss band_bank

* first stage input on each mux replica, so that nr and nf carry the load of n0
XMIR1 dnr nr vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMIR2 dnr nr vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMIR3 dnr nr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMIR4 dnr nr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1
XMIF1 dnf nf vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMIF2 dnf nf vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMIF3 dnf nf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMIF4 dnf nf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1

* window enables
XME1 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XME2 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XME7 enbb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XME8 enbb enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XME3 enab en ea vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XME4 ea acq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XME5 enab en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XME6 enab acq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* cut: n1 inverted, cuts the mux pull-up in every cycle
XMC1 cut n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMC2 cut n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1

* pa: the acq window, NOR(n1, enab)
XMA1 ax enab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMA2 pa n1 ax vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMA3 pa n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMA4 pa enab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* p1 replica: ring_stage scaled by 1.2, enabled by a pfet on enb next to p1: NOR(n1, enb)
XMR0 p1 enb yr vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
+ nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
XMR1 yr n1 rsp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
+ nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0 mult=1 m=1
XRR1 rsp vdd sky130_fd_pr__res_generic_po W=1.2 L=3.9 m=1
XMR2 p1 n1 rsn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
+ nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 mult=1 m=1
XRR2 rsn vss sky130_fd_pr__res_generic_po W=1.2 L=3.9 m=1
XMR3 rvp vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=28.8 nf=1 ad=8.352 as=8.352 pd=58.18 ps=58.18
+ nrd=0.0101 nrs=0.0101 sa=0 sb=0 sd=0 mult=1 m=1
XMR4 rvp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
+ nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0 mult=1 m=1
XRR3 rtp rvp sky130_fd_pr__res_generic_po W=1.2 L=3.9 m=1
XMR5 yr n1 rtp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9.6 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
+ nrd=0.0302 nrs=0.0302 sa=0 sb=0 sd=0 mult=1 m=1
XMR6 p1 n1 rtn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
+ nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0 mult=1 m=1
XRR4 rtn rvn sky130_fd_pr__res_generic_po W=1.2 L=3.9 m=1
XMR7 rvn vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=14.4 nf=1 ad=4.176 as=4.176 pd=29.38 ps=29.38
+ nrd=0.0201 nrs=0.0201 sa=0 sb=0 sd=0 mult=1 m=1
XMR8 rvn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
+ nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 mult=1 m=1
* fast fall, so the window closes well before n0 rises; hold low while disabled
XMR9 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMR10 p1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* dummy replica at 0.3, NOR(n1, en), without a bank: opens the dummy window in every other cycle
XMN0 p1n enbb yrN vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
XMN1 yrN n1 rspN vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
XRN1 rspN vdd sky130_fd_pr__res_generic_po W=0.3 L=3.9 m=1
XMN2 p1n n1 rsnN vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
XRN2 rsnN vss sky130_fd_pr__res_generic_po W=0.3 L=3.9 m=1
XMN3 rvpN vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
+ nrd=0.0403 nrs=0.0403 sa=0 sb=0 sd=0 mult=1 m=1
XMN4 rvpN vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
XRN3 rtpN rvpN sky130_fd_pr__res_generic_po W=0.3 L=3.9 m=1
XMN5 yrN n1 rtpN vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
+ nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 mult=1 m=1
XMN6 p1n n1 rtnN vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
XRN4 rtnN rvnN sky130_fd_pr__res_generic_po W=0.3 L=3.9 m=1
XMN7 rvnN vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
+ nrd=0.0806 nrs=0.0806 sa=0 sb=0 sd=0 mult=1 m=1
XMN8 rvnN vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
XMN10 p1n enbb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* ck: inverting buffer from fb, for about 40 fF of counter, gate and controller flops
XMK1 ck fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMK2 ck fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1

* p2: cut inverted, for the 12 fF of selcnt's select gate
XMP3 p2 cut vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XMP4 p2 cut vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1

* wire loads, estimated at 0.12 fF/um of met1 and met2
Cwn0 n0 vss 6f
Cwn1 n1 vss 8f
Cwfb fb vss 10f
Cwp1 p1 vss 5f
Cwp1n p1n vss 5f
Cwnr nr vss 6f
Cwnf nf vss 6f
Cwcut cut vss 8f
Cwpa pa vss 4f
Cwenb enb vss 4f
Cwck ck vss 6f
Cwp2 p2 vss 4f
Cwvpc vpc vss 10f
Cwvctrl vctrl vss 10f

.ends ring

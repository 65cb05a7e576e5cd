* Ledam ring oscillator

.subckt ring ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late early n0d nfd
+ vdd vss

* p-side fine-control bias
* The stages mirror vpc at 64 times XMG2, as their vctrl devices are 64 times XMG1,
* so that both sides starve alike.
XMG1 vpc vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMG2 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1

* mux and delay stages
xmux ref en p1 cut n1 fb ring_en vctrl vpc vbn vbp n0 nf won late early n0d nfd vdd vss ring_mux
xstage1 n0 n1 vctrl vpc vbn vbp vdd vss ring_stage
xstage2 n1 fb vctrl vpc vbn vbp vdd vss ring_stage

* band banks, on the ring nodes and the mux replica
xbank_n0 n0 band3 band2 band1 band0 vss band_bank
xbank_n1 n1 band3 band2 band1 band0 vss band_bank
xbank_fb fb band3 band2 band1 band0 vss band_bank
xbank_nf nf band3 band2 band1 band0 vss band_bank

* first stage copy on the mux replica, loaded like n1, so that nf carries the load of n0
xstagef nf nf1 vctrl vpc vbn vbp vdd vss ring_stage
xbank_nf1 nf1 band3 band2 band1 band0 vss band_bank
* about 60 fF of MIM standing for the gates on n1 beyond its bank; it sets nf against n0
* through the copy's Miller load (nf within 1.1 ps of n0 at tt)
XCnf1 nf1 vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1

* acq enable: NAND(en, acq); en settles about 100 ps before n1 falls, so enab has time
XME3 enab en ea vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XME4 ea acq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XME5 enab en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XME6 enab acq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* cut: n1 inverted, cuts the mux pull-up in every cycle. The wide pfet lifts cut, about 110 fF of
* pull-up gates in the mux and its replicas, before fb rises at 1 GHz at ss_hot, and the nfet
* restores the pull-up as n1 rises.
XMC1 cut n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XMC2 cut n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
+ nrd=0.02071 nrs=0.02071 sa=0 sb=0 sd=0 mult=1 m=1

* p1 replica: ring_stage scaled by 0.3 with its own bank and a fast fall. It drives the window
* devices directly in every cycle, so n1 and n0 see the same load in every cycle and W follows
* the band; en gates the reference inside the mux instead.
XMR1 p1 n1 rsp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.88 nf=1 ad=0.8352 as=0.8352 pd=6.34 ps=6.34
+ nrd=0.1007 nrs=0.1007 sa=0 sb=0 sd=0 mult=1 m=1
XRR1 rsp vdd sky130_fd_pr__res_generic_po W=0.9 L=3.9 m=1
XMR2 p1 n1 rsn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
+ nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 mult=1 m=1
XRR2 rsn vss sky130_fd_pr__res_generic_po W=0.9 L=3.9 m=1
XMR3 rvp vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16.2 nf=1 ad=4.698 as=4.698 pd=32.98 ps=32.98
+ nrd=0.0179 nrs=0.0179 sa=0 sb=0 sd=0 mult=1 m=1
XMR4 rvp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
+ nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 mult=1 m=1
XRR3 rtp rvp sky130_fd_pr__res_generic_po W=0.675 L=3.9 m=1
XMR5 p1 n1 rtp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.32 nf=1 ad=1.253 as=1.253 pd=9.22 ps=9.22
+ nrd=0.06713 nrs=0.06713 sa=0 sb=0 sd=0 mult=1 m=1
XMR6 p1 n1 rtn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
+ nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 mult=1 m=1
XRR4 rtn rvn sky130_fd_pr__res_generic_po W=0.675 L=3.9 m=1
XMR7 rvn vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
+ nrd=0.0358 nrs=0.0358 sa=0 sb=0 sd=0 mult=1 m=1
XMR8 rvn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
+ nrd=0.2148 nrs=0.2148 sa=0 sb=0 sd=0 mult=1 m=1
XMR9 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1

* acq: a third pull-up leg on the replica, enabled by enab, makes p1 rise about 0.4 of a stage
* delay earlier, so the wide window scales with the band as the narrow one does
XMRA1 p1 n1 rap vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMRA2 rap enab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ nrd=0.01813 nrs=0.01813 sa=0 sb=0 sd=0 mult=1 m=1

* the window replica's bank, the bank cell scaled with the replica, so that p1 follows fb in
* every band
XCPB0 p1 pb0 sky130_fd_pr__cap_mim_m3_1 W=2.12 L=2.12 MF=1 m=1
XMPB0 pb0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XCPB1 p1 pb1 sky130_fd_pr__cap_mim_m3_1 W=2.12 L=2.12 MF=2 m=2
XMPB1 pb1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.59 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
+ nrd=0.4915 nrs=0.4915 sa=0 sb=0 sd=0 mult=1 m=1
XCPB2 p1 pb2 sky130_fd_pr__cap_mim_m3_1 W=2.12 L=2.12 MF=4 m=4
XMPB2 pb2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
+ nrd=0.2458 nrs=0.2458 sa=0 sb=0 sd=0 mult=1 m=1
XCPB3 p1 pb3 sky130_fd_pr__cap_mim_m3_1 W=2.12 L=2.12 MF=8 m=8
XMPB3 pb3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.36 nf=1 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
+ nrd=0.1229 nrs=0.1229 sa=0 sb=0 sd=0 mult=1 m=1

* ck: n1 through two inverters, a sixth of a period ahead of fb's falling edge, so that the
* counter's en settles while n1 is high; sized for about 50 fF of counter, gate and controller
* flops with the least delay behind n1 that its load on n1 allows
* The first pull-up is lvt, whose threshold on n1 lies higher in the cold than in the heat. That
* narrows the out duty cycle's spread from ss, 1.71 V, -40 degC at 800 MHz to ss_hot at 600 MHz
* by about 2 points. Its width sets where the spread lies: 2.0 um leaves about as much margin
* below 47% (schematic ring under mismatch at tt) as above 53% (drawn ring at ff, 1.89 V, 125 degC).
XMK1 ckb n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMK2 ckb n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMK3 ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMK4 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* p2: buffered n1 for selcnt's select gate, apart from cut, whose edges set n0's
XMP1 p2b n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 p2b n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMP3 p2 p2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XMP4 p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1

* wire loads, estimated at 0.12 fF/um of met1 and met2
Cwn0 n0 vss 6f
Cwn1 n1 vss 8f
Cwfb fb vss 10f
Cwp1 p1 vss 5f
Cwpb p1 vss 2f
* p1 timing load, MIM like the bank: sets W (1.7 um gives 3.3% to 3.9% of T at tt and ss_hot)
XCP1 p1 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
Cwrap rap vss 1f
Cwnf nf vss 6f
Cwcut cut vss 8f
Cwckb ckb vss 2f
Cwck ck vss 6f
Cwp2 p2 vss 4f
Cwvpc vpc vss 10f
Cwvctrl vctrl vss 10f

.ends ring

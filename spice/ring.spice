* Ledam ring oscillator

.subckt ring ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late early n0d nfd
+ vdd vss

* p-side fine-control bias
* The stages mirror vpc at 28.6 times XMG2, as their vctrl devices are 28.6 times
* XMG1, so that both sides starve alike.
XMG1 vpc vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMG2 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1

* mux and delay stages
xmux ref en p1 pa cut n1 fb ring_en vctrl vpc vbn vbp n0 nf won late early n0d nfd vdd vss ring_mux
xstage1 n0 n1 vctrl vpc vbn vbp vdd vss ring_stage
xstage2 n1 fb vctrl vpc vbn vbp vdd vss ring_stage

* band banks, on the ring nodes, the window replica and the mux replica
xbank_n0 n0 band3 band2 band1 band0 vss band_bank
xbank_n1 n1 band3 band2 band1 band0 vss band_bank
xbank_fb fb band3 band2 band1 band0 vss band_bank
xbank_p1 p1 band3 band2 band1 band0 vss band_bank
xbank_nf nf band3 band2 band1 band0 vss band_bank

* first stage copy on the mux replica, loaded like n1, so that nf carries the load of n0
xstagef nf nf1 vctrl vpc vbn vbp vdd vss ring_stage
xbank_nf1 nf1 band3 band2 band1 band0 vss band_bank
* about 58 fF of MIM standing for the gates on n1 beyond its bank
XCnf1 nf1 vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1

* acq enable: NAND(en, acq)
XME3 enab en ea vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XME4 ea acq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XME5 enab en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XME6 enab acq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* cut: n1 inverted, cuts the mux pull-up in every cycle. The lvt pfet sets a high threshold on
* n1's slow fall, and the nfet restores the pull-up quickly as n1 rises.
XMC1 cut n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMC2 cut n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1


* pa: the acq window, NOR(n1, enab). Strong pfets and a long nfet trip it early on n1's fall,
* about a sixth of a period before p1.
XMA1 ax enab vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMA2 pa n1 ax vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMA3 pa n1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMA4 pa enab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* p1 replica: ring_stage scaled by 0.55 with its own bank and a fast fall. It drives the window
* devices in every cycle, so n1 and n0 see the same load in every cycle; en gates the reference
* inside the mux instead.
XMR1 p1 n1 rsp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
+ nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 mult=1 m=1
XRR1 rsp vdd sky130_fd_pr__res_generic_po W=0.55 L=3.9 m=1
XMR2 p1 n1 rsn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
+ nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 mult=1 m=1
XRR2 rsn vss sky130_fd_pr__res_generic_po W=0.55 L=3.9 m=1
XMR3 rvp vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=13.2 nf=1 ad=3.828 as=3.828 pd=26.98 ps=26.98
+ nrd=0.022 nrs=0.022 sa=0 sb=0 sd=0 mult=1 m=1
XMR4 rvp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
+ nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 mult=1 m=1
XRR3 rtp rvp sky130_fd_pr__res_generic_po W=0.55 L=3.9 m=1
XMR5 p1 n1 rtp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
+ nrd=0.0659 nrs=0.0659 sa=0 sb=0 sd=0 mult=1 m=1
XMR6 p1 n1 rtn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
+ nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 mult=1 m=1
XRR4 rtn rvn sky130_fd_pr__res_generic_po W=0.55 L=3.9 m=1
XMR7 rvn vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6.6 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
+ nrd=0.0439 nrs=0.0439 sa=0 sb=0 sd=0 mult=1 m=1
XMR8 rvn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
+ nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 mult=1 m=1
XMR9 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* ck: n1 through two inverters, a sixth of a period ahead of fb's falling edge, so that the
* counter's en settles well before the window replica starts to rise; for about 50 fF of
* counter, gate and controller flops
XMK1 ckb n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
+ nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 m=1
XMK2 ckb n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMK3 ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMK4 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1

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
Cwnf nf vss 6f
Cwcut cut vss 8f
Cwpa pa vss 4f
Cwckb ckb vss 2f
Cwck ck vss 6f
Cwp2 p2 vss 4f
Cwvpc vpc vss 10f
Cwvctrl vctrl vss 10f

.ends ring

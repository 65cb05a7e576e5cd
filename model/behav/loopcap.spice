* Behavioural loop capacitor

.subckt loopcap vctrl vss
.param cloop=0.5p
C1 vctrl vss {cloop}
.ends loopcap

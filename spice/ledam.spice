* Ledam top level

.subckt ledam ref_in out parked won late early div state3 state2 state1 state0 refck
+ bias_en ring_en cnt_rst_n inj_en acq cp_en preset trickle pump_up pump_dn gate_en
+ ratio1 ratio0 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 vdd vss

* bias and reference
xbias bias_en ibias vbn vbp vmid vdd vss bias
xrefbuf ref_in ref refck vdd vss refbuf

* ring and its counter
xring ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late early n0d nfd
+ vdd vss ring
xselcnt ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div state3 state2 state1 state0
+ vdd vss selcnt

* detector on the mux's n0 and nf edges, pump and loop capacitor
xpd ref n0d nfd win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd vss pd
xcp up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset vmid ibias vctrl
+ vdd vss cp
xloopcap vctrl vss loopcap

* output gate and buffer
xoutgate ck gate_en ring_en out parked vdd vss outgate
.ends ledam

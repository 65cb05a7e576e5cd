* Behavioural reference buffer

.subckt refbuf ref_in ref refck vdd vss
.param hyst=0.1 vw=0.01 tau=5p cstate=1p cnode=10f idrive=0.45m vs=0.05

* comparator with hysteresis on a normalised state node
Bx vss x I = {cstate/tau}*(0.5*(1 + tanh((v(ref_in,vss) - 0.5*v(vdd,vss)
+ + {hyst}*(v(x,vss) - 0.5))/{vw})) - v(x,vss))
Cx x vss {cstate}

* two isolated output stages
* The stages charge from vss and draw the charging share from vdd separately, as in the ring.
Bsr sr vss V = tanh((v(x,vss)*v(vdd,vss) - v(ref,vss))/{vs})
Bir vss ref I = {idrive}*v(sr)
Bqr vdd vss I = {idrive}*max(v(sr), 0)
Cr ref vss {cnode}
Bsc sc vss V = tanh((v(x,vss)*v(vdd,vss) - v(refck,vss))/{vs})
Bic vss refck I = {idrive}*v(sc)
Bqc vdd vss I = {idrive}*max(v(sc), 0)
Cc refck vss {cnode}
.ends refbuf

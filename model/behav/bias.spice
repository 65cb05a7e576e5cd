* Behavioural bias

.subckt bias bias_en ibias vbn vbp vmid vdd vss
.param vgn=0.6 vgp=0.6 vcentre=0.85 iout=10u vw=0.05

Ben en vss V = 0.5*(1 + tanh((v(bias_en,vss) - 0.5*v(vdd,vss))/{vw}))
Bvbn vbn vss V = v(en)*{vgn}
Bvbp vbp vss V = v(vdd,vss) - v(en)*{vgp}
Bvmid vmid vss V = v(en)*{vcentre}

* reference current sourced into the pump's input
Bib vdd ibias I = v(en)*{iout}
.ends bias

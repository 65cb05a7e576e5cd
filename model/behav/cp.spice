* Behavioural charge pump

.subckt cp up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset vmid
+ ibias vctrl vdd vss
.param iunit=1u iref=10u rsense=60k ron=1k vw=0.05 vedge=0.1

* logic levels
Blup lup vss V = 0.5*(1 + tanh((v(up,vss) - 0.5*v(vdd,vss))/{vw}))
Bldn ldn vss V = 0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd,vss))/{vw}))
Blpreset lpreset vss V = 0.5*(1 + tanh((v(preset,vss) - 0.5*v(vdd,vss))/{vw}))
Bltrickle ltrickle vss V = 0.5*(1 + tanh((v(trickle,vss) - 0.5*v(vdd,vss))/{vw}))
Blcp_gain4 lcp_gain4 vss V = 0.5*(1 + tanh((v(cp_gain4,vss) - 0.5*v(vdd,vss))/{vw}))
Blcp_gain3 lcp_gain3 vss V = 0.5*(1 + tanh((v(cp_gain3,vss) - 0.5*v(vdd,vss))/{vw}))
Blcp_gain2 lcp_gain2 vss V = 0.5*(1 + tanh((v(cp_gain2,vss) - 0.5*v(vdd,vss))/{vw}))
Blcp_gain1 lcp_gain1 vss V = 0.5*(1 + tanh((v(cp_gain1,vss) - 0.5*v(vdd,vss))/{vw}))
Blcp_gain0 lcp_gain0 vss V = 0.5*(1 + tanh((v(cp_gain0,vss) - 0.5*v(vdd,vss))/{vw}))

* sense the bias current
* The unit current follows the sensed bias, so that bias_en low stops the pump.
Rsense ibias vss {rsense}
Bscale scale vss V = max(0, v(ibias,vss)/({iref*rsense}))

* units from the gain code, or one unit with trickle
Bunits units vss V = (1 - v(ltrickle))*(16 + 16*v(lcp_gain4) + 8*v(lcp_gain3) + 4*v(lcp_gain2)
+ + 2*v(lcp_gain1) + v(lcp_gain0)) + v(ltrickle)

* switched currents, pinched off near the rails
Bup vdd vctrl I = {iunit}*v(scale)*v(units)*v(lup)*max(0, tanh((v(vdd,vctrl) - {vedge})/{vedge}))
Bdn vctrl vss I = {iunit}*v(scale)*v(units)*v(ldn)*max(0, tanh((v(vctrl,vss) - {vedge})/{vedge}))

* preset switch to vmid
Bpreset vctrl vmid I = v(lpreset)*v(vctrl,vmid)/{ron}

* switch gate loads
Cup up vss 2f
Cupb upb vss 2f
Cdn dn vss 2f
Cdnb dnb vss 2f
.ends cp

* Behavioural phase detector

.subckt pd ref fb win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd vss
.param icapture=0.9m cnode=10f vw=0.005 vs=0.05

* normalise and bridge the inputs
Bnref nref vss V = v(ref,vss)/v(vdd,vss)
Bnfb nfb vss V = v(fb,vss)/v(vdd,vss)
Bnwin nwin vss V = v(win,vss)/v(vdd,vss)
Bnt3 nt3 vss V = v(trim3,vss)/v(vdd,vss)
Bnt2 nt2 vss V = v(trim2,vss)/v(vdd,vss)
Bnt1 nt1 vss V = v(trim1,vss)/v(vdd,vss)
Bnt0 nt0 vss V = v(trim0,vss)/v(vdd,vss)
Bnpu npu vss V = v(pump_up,vss)/v(vdd,vss)
Bnpd npd vss V = v(pump_dn,vss)/v(vdd,vss)
Bnen nen vss V = v(cp_en,vss)/v(vdd,vss)
abridge [nref nfb nwin nt3 nt2 nt1 nt0 npu npd nen] [dref dfb dwin dt3 dt2 dt1 dt0 dpu dpd den]
+ pd_adc
awinb dwin dwinb pd_inv

* replica capture flip-flop and mux input
* These copy the ring's capture stage, armed by win in place of sel, so that the detector's
* zero is the tie of inj and fb at the mux. Keep icapture, cnode, vs and vw equal to the ring's.
arefb dref drefb pd_inv
alow dlow pd_low
aarmset [dwin drefb] darmset pd_and
aarm dlow dlow darmset dwinb darm NULL pd_ff
aarmout [darm] [narm] pd_dac
Bti ti vss V = v(narm)*v(vdd,vss)*0.5*(1 + tanh((v(ref,vss) - 0.5*v(vdd,vss))/{vw}))
Bsi si vss V = tanh((v(ti) - v(ri,vss))/{vs})
Bii vss ri I = {icapture}*v(si)
Bqi vdd vss I = {icapture}*max(v(si), 0)
Ci ri vss {cnode}
Bnri nri vss V = v(ri,vss)/v(vdd,vss)
arback [nri] [drinj] pd_adc

* trim delay on the reference side, 4 ps a code
xt0 drinj dt0 r1 pd_trimstage step=4e-12
xt1 r1 dt1 r2 pd_trimstage step=8e-12
xt2 r2 dt2 r3 pd_trimstage step=16e-12
xt3 r3 dt3 r4 pd_trimstage step=32e-12

* feedback side, 24 ps more than the trim chain at code 0
afbd dfb dfbd pd_fbdelay

* windowed flip-flops with a delayed reset
aupf dwin r4 NULL drst dupf NULL pd_ff
adnf dwin dfbd NULL drst ddnf NULL pd_ff
aboth [dupf ddnf] dboth pd_and
aboth_d dboth dboth_d pd_rstdelay
arst [dboth_d dwinb] drst pd_or

* forced windows and enable
aforceu [dpu dwin] dfu pd_and
aforced [dpd dwin] dfd pd_and
aupo [dupf dfu] dupo pd_or
adno [ddnf dfd] ddno pd_or
aup [dupo den] dup pd_and
adn [ddno den] ddn pd_and
aupb dup dupb pd_inv
adnb ddn ddnb pd_inv

* outputs
aout [dup dupb ddn ddnb] [nup nupb ndn ndnb] pd_dac
Bup up vss V = v(nup)*v(vdd,vss)
Bupb upb vss V = v(nupb)*v(vdd,vss)
Bdn dn vss V = v(ndn)*v(vdd,vss)
Bdnb dnb vss V = v(ndnb)*v(vdd,vss)

* A code's delay stage passes the input either through its buffer or around it, through
* an and-or pair of equal delay on both routes.
.subckt pd_trimstage in bit out step=4e-12
ad in dl pd_step
ab bit bitb pd_inv
aon [dl bit] on pd_and
aoff [in bitb] off pd_and
aout [on off] out pd_or
.model pd_step d_buffer (rise_delay={step} fall_delay={step})
.model pd_inv d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model pd_and d_and (rise_delay=1e-12 fall_delay=1e-12)
.model pd_or d_or (rise_delay=1e-12 fall_delay=1e-12)
.ends pd_trimstage

.model pd_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model pd_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
.model pd_inv d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model pd_and d_and (rise_delay=1e-12 fall_delay=1e-12)
.model pd_or d_or (rise_delay=1e-12 fall_delay=1e-12)
.model pd_low d_pulldown (load=0)
.model pd_ff d_dff (clk_delay=2e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)
.model pd_fbdelay d_buffer (rise_delay=32e-12 fall_delay=32e-12)
.model pd_rstdelay d_buffer (rise_delay=30e-12 fall_delay=1e-12)
.ends pd

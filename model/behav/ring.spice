* Behavioural ring

.subckt ring ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late vdd vss
.param fnom=800e6 kvco=0.42 vmid=0.85 bandstep=1.04 cnode=10f vw=0.005 vs=0.05
.param kshape=0.98798 plead=0.262 kbuf=4 klate=4.3 icapture=0.9m
.param inom={3*cnode*1.8*fnom*kshape}

* Every stage is a slew-limited inverter, so the period scales exactly with 1/speed. With a
* 1 ps step, kshape gives 800 MHz at band 6 and vmid, plead puts p1 3.5% of T ahead of fb,
* and klate puts the late sample 3.2% of T after inj. A coarser step moves the period by up
* to 2 ps from cycle to cycle, because vw is small.

* speed from band and vctrl, 1 at band 6 and vmid
Bspeed speed vss V = pow({bandstep}, 6 - (8*u(v(band3,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(band2,vss) - 0.5*v(vdd,vss)) + 2*u(v(band1,vss) - 0.5*v(vdd,vss))
+ + u(v(band0,vss) - 0.5*v(vdd,vss))))
+ * max(0.05, 1 + {kvco}*(v(vctrl,vss) - {vmid})) * max(v(vdd,vss), 0.5)/1.8

* Seed the operating point with speed at 1, since at 0 no stage node has a conductance.
.nodeset v(speed)=1
Bon on vss V = 0.5*(1 + tanh((v(ring_en,vss) - 0.5*v(vdd,vss))/{vw}))

* mux stage, driven by the first rising edge of fb or inj
* Each node is charged from vss by a signed current, and the charging share is drawn from
* vdd by a second source, so that the supply current stays right and the node keeps its
* conductance at the operating point.
Bt0 t0 vss V = v(on)*v(vdd,vss)*0.5*(1 - tanh((max(v(fb,vss), v(inj,vss)) - 0.5*v(vdd,vss))/{vw}))
Bs0 s0 vss V = tanh((v(t0) - v(n0,vss))/{vs})
Bi0 vss n0 I = {inom}*v(speed)*v(s0)
Bq0 vdd vss I = {inom}*v(speed)*max(v(s0), 0)
C0 n0 vss {cnode}

* first stage
Bt1 t1 vss V = v(vdd,vss)*0.5*(1 - tanh((v(n0,vss) - 0.5*v(vdd,vss))/{vw}))
Bs1 s1 vss V = tanh((v(t1) - v(n1,vss))/{vs})
Bi1 vss n1 I = {inom}*v(speed)*v(s1)
Bq1 vdd vss I = {inom}*v(speed)*max(v(s1), 0)
C1 n1 vss {cnode}

* second stage
Bt2 t2 vss V = v(vdd,vss)*0.5*(1 - tanh((v(n1,vss) - 0.5*v(vdd,vss))/{vw}))
Bs2 s2 vss V = tanh((v(t2) - v(fb,vss))/{vs})
Bi2 vss fb I = {inom}*v(speed)*v(s2)
Bq2 vdd vss I = {inom}*v(speed)*max(v(s2), 0)
C2 fb vss {cnode}

* lead phase from a faster replica of the second stage
Bsl sl vss V = tanh((v(t2) - v(p1,vss))/{vs})
Bil vss p1 I = {inom*(1+plead)}*v(speed)*v(sl)
Bql vdd vss I = {inom*(1+plead)}*v(speed)*max(v(sl), 0)
Cl p1 vss {cnode}

* output buffers
Btk tk vss V = v(vdd,vss)*0.5*(1 - tanh((v(fb,vss) - 0.5*v(vdd,vss))/{vw}))
Bsk sk vss V = tanh((v(tk) - v(ck,vss))/{vs})
Bik vss ck I = {inom*kbuf}*v(speed)*v(sk)
Bqk vdd vss I = {inom*kbuf}*v(speed)*max(v(sk), 0)
Ck ck vss {cnode}
Btb tb vss V = v(vdd,vss)*0.5*(1 + tanh((v(n1,vss) - 0.5*v(vdd,vss))/{vw}))
Bsb sb vss V = tanh((v(tb) - v(p2,vss))/{vs})
Bib vss p2 I = {inom*kbuf}*v(speed)*v(sb)
Bqb vdd vss I = {inom*kbuf}*v(speed)*max(v(sb), 0)
Cb p2 vss {cnode}

* bridge the digital inputs
Bnref nref vss V = v(ref,vss)/v(vdd,vss)
Bnen nen vss V = v(en,vss)/v(vdd,vss)
Bnacq nacq vss V = v(acq,vss)/v(vdd,vss)
Bnp1 np1 vss V = v(p1,vss)/v(vdd,vss)
Bnp2 np2 vss V = v(p2,vss)/v(vdd,vss)
Bnfb nfb vss V = v(fb,vss)/v(vdd,vss)
Bninj ninj vss V = v(inj,vss)/v(vdd,vss)
Bnld nld vss V = v(ld,vss)/v(vdd,vss)
abridge [nref nen nacq np1 np2 nfb ninj nld] [dref den dacq dp1 dp2 dfb dinj dld] ring_adc

* narrow window: en and not p2, from p1 or, with acq, from p2's fall
ap2b dp2 dp2b ring_inv
aopen [dp1 dacq] dopen ring_or
asel [den dp2b dopen] dsel ring_and
aselb dsel dselb ring_inv
arefb dref drefb ring_inv
afbb dfb dfbb ring_inv
alow dlow ring_low

* capture flip-flop
* The flip-flop is armed while sel is high and ref is low, and its output edge is taken from
* the analog ref, so that the injected edge carries no time-step jitter of a bridge.
aarmset [dsel drefb] darmset ring_and
aarm dlow dlow darmset dselb darm NULL ring_ff
aarmout [darm] [narm] ring_dac
Bti ti vss V = v(narm)*v(vdd,vss)*0.5*(1 + tanh((v(ref,vss) - 0.5*v(vdd,vss))/{vw}))
Bsi si vss V = tanh((v(ti) - v(inj,vss))/{vs})
Bii vss inj I = {icapture}*v(si)
Bqi vdd vss I = {icapture}*max(v(si), 0)
Ci inj vss {cnode}

* tracking delay of the late sampler
Bsd sd vss V = tanh((v(inj,vss) - v(ld,vss))/{vs})
Bid vss ld I = {inom*klate}*v(speed)*v(sd)
Bqd vdd vss I = {inom*klate}*v(speed)*max(v(sd), 0)
Cd ld vss {cnode}

* won and late samplers, passed on at the end of each window
* The first flops clear 20 ps after sel falls, once their result has been passed on.
aclear dselb dclear ring_clear
awon dfbb dinj NULL dclear dwon1 NULL ring_ff
alate dfbb dld NULL dclear dlate1 NULL ring_ff
awonq dwon1 dselb NULL NULL dwon NULL ring_ff
alateq dlate1 dselb NULL NULL dlate NULL ring_ff
aout [dwon dlate] [nwon nlate] ring_dac
Bwon won vss V = v(nwon)*v(vdd,vss)
Blate late vss V = v(nlate)*v(vdd,vss)

* bias inputs and the wide window, unused by the model
Rvbn vbn vss 1G
Rvbp vbp vss 1G
Rsel sel vss 1G

.model ring_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model ring_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
.model ring_inv d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model ring_and d_and (rise_delay=1e-12 fall_delay=1e-12)
.model ring_or d_or (rise_delay=1e-12 fall_delay=1e-12)
.model ring_low d_pulldown (load=0)
.model ring_clear d_buffer (rise_delay=20e-12 fall_delay=1e-12)
.model ring_ff d_dff (clk_delay=2e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)
.ends ring

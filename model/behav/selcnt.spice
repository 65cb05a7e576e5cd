* Behavioural counter and select window

.subckt selcnt ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div state3 state2 state1
+ state0 vdd vss

* normalise and bridge the inputs
Bnck nck vss V = v(ck,vss)/v(vdd,vss)
Bnp1 np1 vss V = v(p1,vss)/v(vdd,vss)
Bnp2 np2 vss V = v(p2,vss)/v(vdd,vss)
Bnr1 nr1 vss V = v(ratio1,vss)/v(vdd,vss)
Bnr0 nr0 vss V = v(ratio0,vss)/v(vdd,vss)
Bnrst nrst vss V = v(cnt_rst_n,vss)/v(vdd,vss)
Bninj ninj vss V = v(inj_en,vss)/v(vdd,vss)
Bnacq nacq vss V = v(acq,vss)/v(vdd,vss)
abridge [nck np1 np2 nr1 nr0 nrst ninj nacq] [dck dp1 dp2 dr1 dr0 drst_n dinj_en dacq] sc_adc
arst drst_n drst sc_inv

* next state and registered outputs
* Each output is decoded from the next state and registered on the same ck edge, so that
* no decoding glitch reaches win or sel.
ank0 [k0 k1 k2 dr0 dr1] next0 sc_next0
ank1 [k0 k1 k2 dr0 dr1] next1 sc_next1
ank2 [k0 k1 k2 dr0 dr1] next2 sc_next2
anwin [k0 k1 k2 dr0 dr1] nextwin sc_nextwin
andiv [k0 k1 k2 dr0 dr1] nextdiv sc_nextdiv
ans3 [k0 k1 k2 dr0 dr1] nexts3 sc_nexts3
ans2 [k0 k1 k2 dr0 dr1] nexts2 sc_nexts2
ans1 [k0 k1 k2 dr0 dr1] nexts1 sc_nexts1
ans0 [k0 k1 k2 dr0 dr1] nexts0 sc_nexts0
afk0 next0 dck NULL drst k0 NULL sc_ff
afk1 next1 dck NULL drst k1 NULL sc_ff
afk2 next2 dck NULL drst k2 NULL sc_ff
afwin nextwin dck NULL drst dwin NULL sc_ff
afdiv nextdiv dck NULL drst ddiv NULL sc_ff
afs3 nexts3 dck NULL drst ds3 NULL sc_ff
afs2 nexts2 dck NULL drst ds2 NULL sc_ff
afs1 nexts1 dck NULL drst ds1 NULL sc_ff
afs0 nexts0 dck NULL drst ds0 NULL sc_ff

* window enable and wide window
* The ring makes its own narrow window from en, p1 and acq, so p1 and acq are not used here.
ap2b dp2 dp2b sc_inv
aen [dwin dinj_en] den sc_and
asel [den dp2b] dsel sc_and

* outputs
aout [den dsel dwin ddiv ds3 ds2 ds1 ds0] [nen nsel nwin ndivo ns3o ns2o ns1o ns0o] sc_dac
Ben en vss V = v(nen)*v(vdd,vss)
Bsel sel vss V = v(nsel)*v(vdd,vss)
Bwin win vss V = v(nwin)*v(vdd,vss)
Bdiv div vss V = v(ndivo)*v(vdd,vss)
Bs3 state3 vss V = v(ns3o)*v(vdd,vss)
Bs2 state2 vss V = v(ns2o)*v(vdd,vss)
Bs1 state1 vss V = v(ns1o)*v(vdd,vss)
Bs0 state0 vss V = v(ns0o)*v(vdd,vss)

* state tables, indexed by k0 k1 k2 ratio0 ratio1 from the least significant bit
* N = 6, 7, 8 for ratio 0, 1, 2, and ratio 3 counts as 2. States are Johnson codes.
.model sc_next0 d_lut (table_values="10101000101010001010101010101010"
+ rise_delay=1e-12 fall_delay=1e-12)
.model sc_next1 d_lut (table_values="01100000011001000110011001100110"
+ rise_delay=1e-12 fall_delay=1e-12)
.model sc_next2 d_lut (table_values="00011000000111000001111000011110"
+ rise_delay=1e-12 fall_delay=1e-12)
.model sc_nextwin d_lut (table_values="00001000000001000000001000000010"
+ rise_delay=1e-12 fall_delay=1e-12)
.model sc_nextdiv d_lut (table_values="00111000000111000001111000011110"
+ rise_delay=1e-12 fall_delay=1e-12)
.model sc_nexts3 d_lut (table_values="00000000000111000001111000011110"
+ rise_delay=1e-12 fall_delay=1e-12)
.model sc_nexts2 d_lut (table_values="00111000001111000011110000111100"
+ rise_delay=1e-12 fall_delay=1e-12)
.model sc_nexts1 d_lut (table_values="01110000011110000111100001111000"
+ rise_delay=1e-12 fall_delay=1e-12)
.model sc_nexts0 d_lut (table_values="11100000111100001111000011110000"
+ rise_delay=1e-12 fall_delay=1e-12)

.model sc_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model sc_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
.model sc_inv d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model sc_or d_or (rise_delay=1e-12 fall_delay=1e-12)
.model sc_and d_and (rise_delay=1e-12 fall_delay=1e-12)
.model sc_ff d_dff (clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)
.ends selcnt

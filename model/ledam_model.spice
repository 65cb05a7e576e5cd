* Ledam loop model

* The ring is the phase integrator ledam_ring (OpenVAF), loaded with pre_osdi before this file.
* Controls and the controller's inputs are XSPICE digital nodes, refn is the buffered reference
* normalised to 0 to 1 V with linear edges of ref_edge, refd is its slope times ref_edge (1 on
* a rising edge), out is normalised likewise, and drift scales the ring's frequency (0 for
* none). Every parameter comes from the block benches at the corner through the instance line.

.subckt ledam_model refn refd out vctrl lead drift won late early parked div state3 state2 state1
+ state0 refck bias_en ring_en cnt_rst_n inj_en acq cp_en preset trickle pump_up pump_dn gate_en
+ ratio1 ratio0 band3 band2 band1 band0 trim3 trim2 trim1 trim0 cp_gain4 cp_gain3 cp_gain2
+ cp_gain1 cp_gain0
+ period0=1.25e-9 period1=50e-12 period2=0 vmid=0.85 tune_v0=0.45 tune_v1=0.65 tune_v2=0.75
+ tune_v3=0.85 tune_v4=0.95 tune_v5=1.05 tune_v6=1.25 tune_r0=-0.6 tune_r1=-0.3 tune_r2=-0.15
+ tune_r3=0 tune_r4=0.15 tune_r5=0.3 tune_r6=0.6 duty=0.5 ck_rise=0.2 stop_angle=0.35
+ start_tau=1e-9 lead_narrow=0.035 lead_acq=0.11 ref_delay=30e-12 alpha=0.9 holdoff=0
+ ref_edge=40e-12 won_tie=0
+ late_advance=20e-12 early_delay=20e-12 balance0=-20e-12 balance_step=2.5e-12
+ gain_pd=1 reset_delay=100e-12 counter_delay=100e-12 gate_delay=60e-12 c_loop=1p
+ i_trickle=0.4u vdd=1.8
+ up0=10u up1=10u up2=10u up3=10u up4=10u up5=10u up6=10u up7=10u up8=10u up9=10u up10=10u
+ up11=10u up12=10u up13=10u up14=10u up15=10u up16=10u up17=10u up18=10u up19=10u up20=10u
+ up21=10u up22=10u up23=10u up24=10u up25=10u up26=10u up27=10u up28=10u up29=10u up30=10u
+ up31=10u
+ dn0=10u dn1=10u dn2=10u dn3=10u dn4=10u dn5=10u dn6=10u dn7=10u dn8=10u dn9=10u dn10=10u
+ dn11=10u dn12=10u dn13=10u dn14=10u dn15=10u dn16=10u dn17=10u dn18=10u dn19=10u dn20=10u
+ dn21=10u dn22=10u dn23=10u dn24=10u dn25=10u dn26=10u dn27=10u dn28=10u dn29=10u dn30=10u
+ dn31=10u

* controls into the ring's analog inputs
acodes [ring_en den acq band3 band2 band1 band0 trim3 trim2 trim1 trim0]
+ [a_ring_en a_en a_acq a_band3 a_band2 a_band1 a_band0 a_trim3 a_trim2 a_trim1 a_trim0] lm_dac

* ring
nring vctrl a_band3 a_band2 a_band1 a_band0 a_trim3 a_trim2 a_trim1 a_trim0 a_ring_en a_en a_acq
+ refn refd drift ck fbd cwon clate cearly lead osc_x osc_y lm_ring
.model lm_ring ledam_ring (period0={period0} period1={period1} period2={period2} vmid={vmid}
+ tune_v0={tune_v0} tune_v1={tune_v1} tune_v2={tune_v2} tune_v3={tune_v3} tune_v4={tune_v4}
+ tune_v5={tune_v5} tune_v6={tune_v6} tune_r0={tune_r0} tune_r1={tune_r1} tune_r2={tune_r2}
+ tune_r3={tune_r3} tune_r4={tune_r4} tune_r5={tune_r5} tune_r6={tune_r6} duty={duty}
+ ck_rise={ck_rise} stop_angle={stop_angle} start_tau={start_tau} lead_narrow={lead_narrow}
+ lead_acq={lead_acq} ref_delay={ref_delay} alpha={alpha} holdoff={holdoff}
+ ref_edge={ref_edge} won_tie={won_tie} late_advance={late_advance}
+ early_delay={early_delay} balance0={balance0} balance_step={balance_step})

* ring and reference into the logic
* The logic takes these edges through bridges, which are late by up to a time step. Every
* edge whose timing the loop measures stays analog: ck into out, the reference and fbd into
* the pump.
asense [ck refn] [dck refck] lm_adc

* counter: Gray state registered on ck, next state from a table of state and ratio
* Index of a table: state0 + 2 state1 + 4 state2 + 8 state3 + 16 ratio0 + 32 ratio1. N = 6, 7, 8
* for ratio 0, 1, 2, and ratio 3 counts as 2. The window state 1000 is the last of each count.
acrst cnt_rst_n dcrst lm_inv
an3 [state0 state1 state2 state3 ratio0 ratio1] n3 lm_next3
an2 [state0 state1 state2 state3 ratio0 ratio1] n2 lm_next2
an1 [state0 state1 state2 state3 ratio0 ratio1] n1 lm_next1
an0 [state0 state1 state2 state3 ratio0 ratio1] n0 lm_next0
anwin [state0 state1 state2 state3 ratio0 ratio1] nwin lm_nextwin
af3 n3 dck NULL dcrst state3 NULL lm_count
af2 n2 dck NULL dcrst state2 NULL lm_count
af1 n1 dck NULL dcrst state1 NULL lm_count
af0 n0 dck NULL dcrst state0 NULL lm_count
afwin nwin dck NULL dcrst dwin NULL lm_count
adiv state2 div lm_buf
aen [dwin inj_en] den lm_and
adenb den denb lm_inv

* samplers, read when the window cycle ends and held until the next
asamp [cwon clate cearly] [dcwon dclate dcearly] lm_adc
asw dcwon denb NULL NULL won NULL lm_ff
asl dclate denb NULL NULL late NULL lm_ff
ase dcearly denb NULL NULL early NULL lm_ff

* detector: arming latch, set while the reference is low and cleared at the window's end
alow dlow lm_low
ahigh dhigh lm_high
arefb refck drefb lm_inv
awinb dwin dwinb lm_inv
aarm dlow dwinb drefb NULL darmed NULL lm_ff

* detector reset once both sides have risen, held until the window ends
adet [dwin darmed cp_en pump_up pump_dn trickle preset bias_en]
+ [a_win a_armed a_cp_en a_pump_up a_pump_dn a_trickle a_preset a_bias_en] lm_dac
bupside upside 0 V = min(1, max(0, v(refn))) * v(a_armed) * v(a_win)
bdnside dnside 0 V = v(fbd) * v(a_win)
aboth [upside dnside] [dupside ddnside] lm_adc
aand [dupside ddnside] dboth lm_and
abothd dboth dbothd lm_reset
arst dhigh dbothd NULL dwinb drst NULL lm_ff
arsta [drst] [a_rst] lm_dac

* pump: measured current of each gain code, one unit with trickle, and the detector's gain
again [cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0] [a_g4 a_g3 a_g2 a_g1 a_g0] lm_dac
bcode code 0 V = 16*u(v(a_g4) - 0.5) + 8*u(v(a_g3) - 0.5) + 4*u(v(a_g2) - 0.5)
+ + 2*u(v(a_g1) - 0.5) + u(v(a_g0) - 0.5)
biup iup 0 V = v(a_trickle) > 0.5 ? {i_trickle} : (
+ v(code) < 0.5 ? {up0} : v(code) < 1.5 ? {up1} : v(code) < 2.5 ? {up2} : v(code) < 3.5 ? {up3} :
+ v(code) < 4.5 ? {up4} : v(code) < 5.5 ? {up5} : v(code) < 6.5 ? {up6} : v(code) < 7.5 ? {up7} :
+ v(code) < 8.5 ? {up8} : v(code) < 9.5 ? {up9} : v(code) < 10.5 ? {up10} : v(code) < 11.5 ? {up11} :
+ v(code) < 12.5 ? {up12} : v(code) < 13.5 ? {up13} : v(code) < 14.5 ? {up14} : v(code) < 15.5 ? {up15} :
+ v(code) < 16.5 ? {up16} : v(code) < 17.5 ? {up17} : v(code) < 18.5 ? {up18} : v(code) < 19.5 ? {up19} :
+ v(code) < 20.5 ? {up20} : v(code) < 21.5 ? {up21} : v(code) < 22.5 ? {up22} : v(code) < 23.5 ? {up23} :
+ v(code) < 24.5 ? {up24} : v(code) < 25.5 ? {up25} : v(code) < 26.5 ? {up26} : v(code) < 27.5 ? {up27} :
+ v(code) < 28.5 ? {up28} : v(code) < 29.5 ? {up29} : v(code) < 30.5 ? {up30} : {up31})
bidn idn 0 V = v(a_trickle) > 0.5 ? {i_trickle} : (
+ v(code) < 0.5 ? {dn0} : v(code) < 1.5 ? {dn1} : v(code) < 2.5 ? {dn2} : v(code) < 3.5 ? {dn3} :
+ v(code) < 4.5 ? {dn4} : v(code) < 5.5 ? {dn5} : v(code) < 6.5 ? {dn6} : v(code) < 7.5 ? {dn7} :
+ v(code) < 8.5 ? {dn8} : v(code) < 9.5 ? {dn9} : v(code) < 10.5 ? {dn10} : v(code) < 11.5 ? {dn11} :
+ v(code) < 12.5 ? {dn12} : v(code) < 13.5 ? {dn13} : v(code) < 14.5 ? {dn14} : v(code) < 15.5 ? {dn15} :
+ v(code) < 16.5 ? {dn16} : v(code) < 17.5 ? {dn17} : v(code) < 18.5 ? {dn18} : v(code) < 19.5 ? {dn19} :
+ v(code) < 20.5 ? {dn20} : v(code) < 21.5 ? {dn21} : v(code) < 22.5 ? {dn22} : v(code) < 23.5 ? {dn23} :
+ v(code) < 24.5 ? {dn24} : v(code) < 25.5 ? {dn25} : v(code) < 26.5 ? {dn26} : v(code) < 27.5 ? {dn27} :
+ v(code) < 28.5 ? {dn28} : v(code) < 29.5 ? {dn29} : v(code) < 30.5 ? {dn30} : {dn31})

* Detector pulses scale by the detector's gain, forced windows do not. Both sides end on the
* same reset, so the net charge follows the two rising edges alone.
bpump 0 vctrl I = v(a_bias_en) * v(a_cp_en) * (
+ v(iup) * ({gain_pd} * v(upside) * (1 - v(a_rst)) + v(a_pump_up) * v(a_win))
+ * max(0, tanh(({vdd} - v(vctrl) - 0.1) / 0.1))
+ - v(idn) * ({gain_pd} * v(dnside) * (1 - v(a_rst)) + v(a_pump_dn) * v(a_win))
+ * max(0, tanh((v(vctrl) - 0.1) / 0.1)))
bpreset vctrl 0 I = v(a_preset) * (v(vctrl) - {vmid}) / 1k
cloop vctrl 0 {c_loop}

* output gate: two flops on ck and a latch open while ck is low, cleared while the ring stops
arung ring_en dgrst lm_inv
ackb dck dckb lm_inv
ag1 gate_en dck NULL dgrst dq1 NULL lm_gate
ag2 dq1 dck NULL dgrst dq2 NULL lm_gate
alatch dq2 dckb NULL dgrst dopen NULL lm_latch
aparked [dopen dq1 dq2] parked lm_parked
aopen [dopen] [a_open] lm_dac
bout out 0 V = v(ck) * v(a_open)

.model lm_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model lm_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
.model lm_inv d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model lm_and d_and (rise_delay=1e-12 fall_delay=1e-12)
.model lm_buf d_buffer (rise_delay=1e-12 fall_delay=1e-12)
.model lm_low d_pulldown (load=0)
.model lm_high d_pullup (load=0)
.model lm_ff d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)
.model lm_count d_dff (clk_delay={counter_delay} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model lm_gate d_dff (clk_delay={gate_delay} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model lm_latch d_dlatch (data_delay={gate_delay} enable_delay={gate_delay} set_delay=1e-12
+ reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model lm_parked d_nor (rise_delay={gate_delay} fall_delay=1e-12)
.model lm_reset d_buffer (rise_delay={reset_delay} fall_delay=1e-12)
.model lm_next3 d_lut (table_values="0000001000001010000000010000101000000001000010110000000100001011"
+ rise_delay=1e-12 fall_delay=1e-12)
.model lm_next2 d_lut (table_values="0010001000000010000100010000001000010001000000110001000100000011"
+ rise_delay=1e-12 fall_delay=1e-12)
.model lm_next1 d_lut (table_values="1010001000000000010100010000000001010001000000010101000100000001"
+ rise_delay=1e-12 fall_delay=1e-12)
.model lm_next0 d_lut (table_values="0000000000000000110100000000000011010001000000001101000100000000"
+ rise_delay=1e-12 fall_delay=1e-12)
.model lm_nextwin d_lut (table_values="0000000000001000000000000000100000000000000010000000000000001000"
+ rise_delay=1e-12 fall_delay=1e-12)
.ends ledam_model

* Behavioural output gate

.subckt outgate ck gate_en ring_en out parked vdd vss
.param idrive=7m cnode=5f vs=0.05 vw=0.05

* normalise and bridge the inputs
Bnck nck vss V = v(ck,vss)/v(vdd,vss)
Bngate ngate vss V = v(gate_en,vss)/v(vdd,vss)
Bnen nen vss V = v(ring_en,vss)/v(vdd,vss)
abridge [nck ngate nen] [dck dgate den] og_adc
arst den drst og_inv
ackb dck dckb og_inv

* two flip-flops and a latch open while ck is low, all cleared with the ring stopped
af1 dgate dck NULL drst dq1 NULL og_ff
af2 dq1 dck NULL drst dq2 NULL og_ff
alatch dq2 dckb NULL drst dopen dparked og_latch

* AND with the analog ck and drive the load
* Taking the AND on ck itself keeps the time-step jitter of a bridge off out. The driver
* charges from vss and draws the charging share from vdd separately, as in the ring.
aout [dopen dparked] [nopen nparked] og_dac
Bto to vss V = v(nopen)*v(vdd,vss)*0.5*(1 + tanh((v(ck,vss) - 0.5*v(vdd,vss))/{vw}))
Bso so vss V = tanh((v(to) - v(out,vss))/{vs})
Bio vss out I = {idrive}*v(so)
Bqo vdd vss I = {idrive}*max(v(so), 0)
Co out vss {cnode}
Bparked parked vss V = v(nparked)*v(vdd,vss)

.model og_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model og_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
.model og_inv d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model og_ff d_dff (clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)
.model og_latch d_dlatch (data_delay=2e-12 enable_delay=2e-12 set_delay=1e-12
+ reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.ends outgate

* refbuf testbench

.param vdd=1.8
.param tref=10n
.param fast={150p/0.8} slow={1n/0.8}
.option method=trap

* give cases a and b their own supplies for the current
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}

* The reference comes from 50 ohm with linear edges, given as 10-90% times. ref carries a
* stand-in for the capture and replica flops with their route (25 fF), and refck one for
* the controller's clock pin and route (50 fF).

* case a: 150 ps edges
Vina ina_src 0 pulse(0 {vdd} 5n {fast} {fast} {tref/2-fast} {tref})
Rina ina_src ina 50
xa ina refa ckoa vdda 0 refbuf
Cra refa 0 25f
Cka ckoa 0 50f

* case b: 1 ns edges
Vinb inb_src 0 pulse(0 {vdd} 5n {slow} {slow} {tref/2-slow} {tref})
Rinb inb_src inb 50
xb inb refb ckob vddb 0 refbuf
Crb refb 0 25f
Ckb ckob 0 50f

* case c: as a, with four times the refck load, to show the isolation of ref
Vinc inc_src 0 pulse(0 {vdd} 5n {fast} {fast} {tref/2-fast} {tref})
Rinc inc_src inc 50
xc inc refc ckoc vdd 0 refbuf
Crc refc 0 25f
Ckc ckoc 0 200f

* case d: as a, on a supply 50 mV low, for the supply sensitivity of the ref edge
Vddd vddd 0 {vdd-0.05}
Vind ind_src 0 pulse(0 {vdd} 5n {fast} {fast} {tref/2-fast} {tref})
Rind ind_src ind 50
xd ind refd ckod vddd 0 refbuf
Crd refd 0 25f
Ckd ckod 0 50f

* case h: a triangle of 18 mV/ns for the thresholds, slow enough that the delay to ref
* moves each by under 5 mV
Vinh inh_src 0 pwl(0 0 5n 0 105n {vdd} 205n 0)
Rinh inh_src inh 50
xh inh refh ckoh vdd 0 refbuf
Crh refh 0 25f
Ckh ckoh 0 50f

.tran 1p 205n 0 20p

.control
set num_threads=1
run

* Every figure is taken on the third and fourth reference periods (25 to 45 ns).
let half = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let t0 = 25e-9

* measure the delays from ref_in to each output, both edges
foreach c a b
  meas tran rise_$c trig v(in$c) val=$&half rise=1 td=$&t0 targ v(ref$c) val=$&half rise=1 td=$&t0
  meas tran fall_$c trig v(in$c) val=$&half fall=1 td=$&t0 targ v(ref$c) val=$&half fall=1 td=$&t0
  meas tran ckrise_$c trig v(in$c) val=$&half rise=1 td=$&t0 targ v(cko$c) val=$&half rise=1 td=$&t0
  meas tran ckfall_$c trig v(in$c) val=$&half fall=1 td=$&t0 targ v(cko$c) val=$&half fall=1 td=$&t0
end
meas tran rise_c trig v(inc) val=$&half rise=1 td=$&t0 targ v(refc) val=$&half rise=1 td=$&t0
meas tran fall_c trig v(inc) val=$&half fall=1 td=$&t0 targ v(refc) val=$&half fall=1 td=$&t0
meas tran rise_d trig v(ind) val=$&half rise=1 td=$&t0 targ v(refd) val=$&half rise=1 td=$&t0

* measure the output edges, 10-90%
foreach c a b
  meas tran tr_$c trig v(ref$c) val=$&lo rise=1 td=$&t0 targ v(ref$c) val=$&hi rise=1 td=$&t0
  meas tran tf_$c trig v(ref$c) val=$&hi fall=1 td=$&t0 targ v(ref$c) val=$&lo fall=1 td=$&t0
  meas tran cktr_$c trig v(cko$c) val=$&lo rise=1 td=$&t0 targ v(cko$c) val=$&hi rise=1 td=$&t0
  meas tran cktf_$c trig v(cko$c) val=$&hi fall=1 td=$&t0 targ v(cko$c) val=$&lo fall=1 td=$&t0
end

* measure the Schmitt node, whose edge sets how much of its noise becomes jitter
meas tran str_a trig v(xa.sx) val=$&lo rise=1 td=$&t0 targ v(xa.sx) val=$&hi rise=1 td=$&t0
meas tran stf_a trig v(xa.sx) val=$&hi fall=1 td=$&t0 targ v(xa.sx) val=$&lo fall=1 td=$&t0
meas tran str_b trig v(xb.sx) val=$&lo rise=1 td=$&t0 targ v(xb.sx) val=$&hi rise=1 td=$&t0
meas tran stf_b trig v(xb.sx) val=$&hi fall=1 td=$&t0 targ v(xb.sx) val=$&lo fall=1 td=$&t0

* measure the duty cycles
foreach c a b
  meas tran high_$c trig v(ref$c) val=$&half rise=1 td=$&t0 targ v(ref$c) val=$&half fall=1 td=$&t0
  meas tran ckhigh_$c trig v(cko$c) val=$&half rise=1 td=$&t0 targ v(cko$c) val=$&half fall=1 td=$&t0
  meas tran period_$c trig v(ref$c) val=$&half rise=1 td=$&t0 targ v(ref$c) val=$&half rise=2 td=$&t0
end

* average the supply current over two whole periods
meas tran supply_a avg i(vdda) from=25n to=45n
meas tran supply_b avg i(vddb) from=25n to=45n

* find the thresholds on the triangle
meas tran vrise find v(inh) when v(refh)=$&half rise=1
meas tran vfall find v(inh) when v(refh)=$&half fall=1

* print the figures
let delay_fast_ps = 1e12*rise_a
let delay_slow_ps = 1e12*rise_b
let delay_fall_fast_ps = 1e12*fall_a
let delay_fall_slow_ps = 1e12*fall_b
let refck_delay_fast_ps = 1e12*ckrise_a
let refck_delay_slow_ps = 1e12*ckrise_b
print delay_fast_ps delay_fall_fast_ps delay_slow_ps delay_fall_slow_ps refck_delay_fast_ps refck_delay_slow_ps
let ref_rise_fast_ps = 1e12*tr_a
let ref_fall_fast_ps = 1e12*tf_a
let ref_rise_slow_ps = 1e12*tr_b
let ref_fall_slow_ps = 1e12*tf_b
let refck_rise_ps = 1e12*cktr_a
let refck_fall_ps = 1e12*cktf_a
print ref_rise_fast_ps ref_fall_fast_ps ref_rise_slow_ps ref_fall_slow_ps refck_rise_ps refck_fall_ps
let edges = vector(4)
let edges[0] = ref_rise_fast_ps
let edges[1] = ref_fall_fast_ps
let edges[2] = ref_rise_slow_ps
let edges[3] = ref_fall_slow_ps
let ref_edge_ps = vecmax(edges)
print ref_edge_ps
let schmitt_rise_fast_ps = 1e12*str_a
let schmitt_fall_fast_ps = 1e12*stf_a
let schmitt_rise_slow_ps = 1e12*str_b
let schmitt_fall_slow_ps = 1e12*stf_b
print schmitt_rise_fast_ps schmitt_fall_fast_ps schmitt_rise_slow_ps schmitt_fall_slow_ps
let duty_fast_pct = 100*high_a/period_a
let duty_slow_pct = 100*high_b/period_b
let refck_duty_fast_pct = 100*ckhigh_a/period_a
let refck_duty_slow_pct = 100*ckhigh_b/period_b
print duty_fast_pct duty_slow_pct refck_duty_fast_pct refck_duty_slow_pct
let isolation_rise_ps = 1e12*(rise_c-rise_a)
let isolation_fall_ps = 1e12*(fall_c-fall_a)
print isolation_rise_ps isolation_fall_ps
let supply_ps_per_100mv = 1e12*(rise_d-rise_a)/0.05*0.1
print supply_ps_per_100mv
let current_fast_ua = -1e6*supply_a
let current_slow_ua = -1e6*supply_b
let power_fast_mw = current_fast_ua*v(vdd)[0]*1e-3
print current_fast_ua current_slow_ua power_fast_mw
let threshold_rise_v = vrise
let threshold_fall_v = vfall
let hysteresis_mv = 1e3*(vrise-vfall)
print threshold_rise_v threshold_fall_v hysteresis_mv
.endc

.end

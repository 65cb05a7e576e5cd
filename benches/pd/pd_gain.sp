* pd gain, balance and trim against the lead of n0's edge over nf's

.param code=7 lead=0
.param per=1.25n edge=100p topen=1n tnf=1.8n
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, the detector on its own for its current
vdd vdd 0 {vdd}
vss vss 0 0
vpd vdd_pd 0 {vdd}

* n0 and nf edges through copies of the mux's detector drivers and their route
vn0 n0s_src 0 pulse(0 {vdd} {tnf-lead-edge/2} {edge} {edge} 0.5n 10n)
vnf nfs_src 0 pulse(0 {vdd} {tnf-edge/2} {edge} {edge} 0.5n 10n)
xn0a n0q n0s_src vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
xn0b n0q n0s_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
xn0c n0d n0q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn0e n0d n0q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnfa nfq nfs_src vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
xnfb nfq nfs_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
xnfc nfd nfq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xnfe nfd nfq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cn0d n0d 0 10f
cnfd nfd 0 10f

* window from the counter, one 800 MHz period long
vwin win_src 0 pulse(0 {vdd} {topen-25p} 50p 50p {per-50p} 10n)
rwin win_src win 1k

* reference low until after the window opens, so the detector is armed, then high
vref ref_src 0 pulse(0 {vdd} {topen+200p} 150p 150p 5n 10n)
rref ref_src ref 50

* static controls through 1 kohm
vt3 t3s 0 {vdd*b3}
vt2 t2s 0 {vdd*b2}
vt1 t1s 0 {vdd*b1}
vt0 t0s 0 {vdd*b0}
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
vpu pus 0 0
vpn pns 0 0
ven ens 0 {vdd}
rpu pus pump_up 1k
rpn pns pump_dn 1k
ren ens cp_en 1k

xpd ref n0d nfd win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd_pd vss pd

* stand-in for the pump's switch gates
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

.option method=trap
.control
set num_threads=1
let vh = 0
let qu = -1
let qd = -1
let twf = -1
let tlast = -1
let net = 0
let k = 0
let c = 0
let x = 0
let lo = 0
let hi = 0
let g = 0
let bal = 0
let gmin = 100
let gmax = -100
let smin = 100
let smax = -100
let d = 0
let bad = 0
let dn0 = vector(16)
let bals = vector(16)
let gains = vector(16)
let vs = 0

let k = 0
while k < 16
  let c = k
  alterparam code = $&c
  let step = 0
  while step < 4
    if step = 0
      let x = 0
    end
    if step = 1
      let x = bal - 15e-12
    end
    if step = 2
      let x = bal + 15e-12
    end
    if step = 3
      let x = bal
    end
    alterparam lead = $&x
    reset
    tran 2p 4n 0 2p
    let vs = v(vdd)[0]
    let vh = vs / 2
    let qu = -1
    let qd = -1
    let twf = -1
    let tlast = -1
    meas tran qu integ v(up) from=0.9n to=4n
    meas tran qd integ v(dn) from=0.9n to=4n
    meas tran twf when v(xpd.winx)=$&vh fall=1
    meas tran tlast when v(dn)=$&vh fall=1
    if qu < 0 or qd < 0 or twf < 0 or tlast < 0
      echo "pd_gain: measurement failed at code $&c, lead $&x"
      let bad = 1
    end
    if tlast > twf
      echo "pd_gain: the dn pulse at code $&c outlasts the window"
      let bad = 1
    end
    let net = (qu - qd) / vs
    if step = 0
      let dn0[k] = -net * 1e12
      let bal = -net
    end
    if step = 1
      let lo = net
    end
    if step = 2
      let hi = net
      let g = (hi - lo) / 30e-12
      let gains[k] = g
      let bal = bal - (lo + hi) / 2 / g
    end
    if step = 3
      let bal = bal - net / g
      let bals[k] = bal * 1e12
    end
    destroy all
    let step = step + 1
  end
  if gains[k] < gmin
    let gmin = gains[k]
  end
  if gains[k] > gmax
    let gmax = gains[k]
  end
  let k = k + 1
end

* trim steps over the codes, in ps of n0's lead
let k = 1
while k < 16
  let d = bals[k] - bals[k - 1]
  if d < smin
    let smin = d
  end
  if d > smax
    let smax = d
  end
  let k = k + 1
end

if bad = 0
  let k = 0
  while k < 16
    let c = k
    let x = dn0[k]
    echo "dn_zero_lead_ps_code$&c = $&x"
    let x = bals[k]
    echo "balance_lead_ps_code$&c = $&x"
    let x = gains[k]
    echo "gain_code$&c = $&x"
    let k = k + 1
  end
  let x = bals[15] - bals[0]
  echo "trim_span_ps = $&x"
  let x = (bals[15] - bals[0]) / 15
  echo "trim_step_ps = $&x"
  echo "trim_step_min_ps = $&smin"
  echo "trim_step_max_ps = $&smax"
  let x = bals[0]
  echo "span_low_ps = $&x"
  let x = bals[15]
  echo "span_high_ps = $&x"
  let x = bals[7]
  echo "balance_code7_ps = $&x"
  echo "gain_min = $&gmin"
  echo "gain_max = $&gmax"
end
.endc
.end

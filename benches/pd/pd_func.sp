* pd forced windows, enable, arming cases, loads and power

.param code=7 lead=0 pu=0 pn=0 en=1 reflo=0 refhi=0 tref=1.3n
.param per=1.25n edge=100p topen=1n tnf=1.8n
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, the detector on its own for its current
vdd vdd 0 {vdd}
vss vss 0 0
vpd vdd_pd 0 {vdd}

* n0 and nf edges every 10 ns through copies of the mux's detector drivers; lead moves n0's
vn0 n0s_src 0 pulse(0 {vdd} {tnf-lead-edge/2} {edge} {edge} 0.5n 10n)
vnf nfs_src 0 pulse(0 {vdd} {tnf-edge/2} {edge} {edge} 0.5n 10n)
xn0a n0q n0s_src vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
xn0b n0q n0s_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
xn0c n0o n0q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn0e n0o n0q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnfa nfq nfs_src vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
xnfb nfq nfs_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
+ nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 mult=1 m=1
xnfc nfo nfq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xnfe nfo nfq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cn0o n0o 0 10f
cnfo nfo 0 10f
* current probes into the detector's inputs
vmn0 n0o n0d 0
vmnf nfo nfd 0

* window every 10 ns from the counter, one 800 MHz period long
vwin win_src 0 pulse(0 {vdd} {topen-25p} 50p 50p {per-50p} 10n)
rwin win_src win 1k

* reference at 100 MHz rising at tref; reflo holds it low, refhi holds it high from the start
vref ref_src 0 pulse({vdd*refhi} {vdd*(1-reflo)} {tref} 150p 150p 5n 10n)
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
vpu pus 0 {vdd*pu}
vpn pns 0 {vdd*pn}
ven ens 0 {vdd*en}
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
let bad = 0
let vh = 0
let vs = 0
let qu = -1
let qd = -1
let ta = -1
let tb = -1
let wu = 0
let wd = 0
let net = 0
let sk = 0
let im = 0
let q = 0
let c = 0
let pw = 0

* cases: forced up, forced dn, disabled, reference low, reference stuck high,
* ring late past the window's lead, ring early by the hold-off stretch, and power
let im = 0
while im < 8
  alterparam pu = 0
  alterparam pn = 0
  alterparam en = 1
  alterparam reflo = 0
  alterparam refhi = 0
  alterparam lead = 0
  alterparam tref = 1.3n
  if im = 0
    alterparam pu = 1
  end
  if im = 1
    alterparam pn = 1
  end
  if im = 2
    alterparam pu = 1
    alterparam en = 0
  end
  if im = 3
    alterparam reflo = 1
  end
  if im = 4
    alterparam refhi = 1
    alterparam lead = 60p
  end
  if im = 5
    alterparam tref = 0.6n
    alterparam lead = 60p
  end
  if im = 6
    alterparam lead = -150p
  end
  if im = 7
    alterparam lead = 20p
  end
  reset
  tran 2p 20.5n 0 2p
  let vs = v(vdd)[0]
  let vh = vs / 2
  let qu = -1
  let qd = -1

  * the second window, after the first has cleared the arming latch
  meas tran qu integ v(up) from=10.5n to=14n
  meas tran qd integ v(dn) from=10.5n to=14n
  if qu < 0 or qd < 0
    echo "pd_func: pulses not measured in case $&im"
    let bad = 1
  end
  let wu = qu / vs * 1e12
  let wd = qd / vs * 1e12
  let net = wu - wd
  if bad = 0
    if im = 0
      let ta = -1
      let tb = -1
      meas tran ta when v(up)=$&vh rise=1 td=10.5n
      meas tran tb when v(upb)=$&vh fall=1 td=10.5n
      if ta < 0 or tb < 0
        echo "pd_func: up and upb edges not found"
        let bad = 1
      end
      let sk = (ta - tb) * 1e12
      echo "forced_up_ps = $&wu"
      echo "forced_up_dn_ps = $&wd"
      echo "up_upb_skew_ps = $&sk"
    end
    if im = 1
      let ta = -1
      let tb = -1
      meas tran ta when v(dn)=$&vh rise=1 td=10.5n
      meas tran tb when v(dnb)=$&vh fall=1 td=10.5n
      if ta < 0 or tb < 0
        echo "pd_func: dn and dnb edges not found"
        let bad = 1
      end
      let sk = (ta - tb) * 1e12
      echo "forced_dn_ps = $&wd"
      echo "forced_dn_up_ps = $&wu"
      echo "dn_dnb_skew_ps = $&sk"
    end
    if im = 2
      echo "disabled_up_ps = $&wu"
      echo "disabled_dn_ps = $&wd"
    end
    if im = 3
      echo "ref_low_up_ps = $&wu"
      echo "ref_low_dn_ps = $&wd"
      echo "ref_low_net_ps = $&net"
    end
    if im = 4
      echo "ref_high_up_ps = $&wu"
      echo "ref_high_dn_ps = $&wd"
      echo "ref_high_net_ps = $&net"
    end
    if im = 5
      echo "late_ring_up_ps = $&wu"
      echo "late_ring_dn_ps = $&wd"
      echo "late_ring_net_ps = $&net"
    end
    if im = 6
      echo "early_ring_up_ps = $&wu"
      echo "early_ring_dn_ps = $&wd"
      echo "early_ring_net_ps = $&net"
    end
    if im = 7
      * input charge over vdd on the rising edges of the second window, and power over a period
      let q = -1
      meas tran q integ i(vwin) from=10.9n to=11.3n
      let c = -q / vs * 1e15
      echo "win_load_ff = $&c"
      let q = -1
      meas tran q integ i(vref) from=11.2n to=11.7n
      let c = -q / vs * 1e15
      echo "ref_load_ff = $&c"
      let q = -1
      meas tran q integ i(vmn0) from=11.6n to=12.0n
      let c = q / vs * 1e15
      echo "n0d_load_ff = $&c"
      let q = -1
      meas tran q integ i(vmnf) from=11.6n to=12.0n
      let c = q / vs * 1e15
      echo "nfd_load_ff = $&c"
      let q = -1
      meas tran q integ i(vpd) from=10n to=20n
      let pw = -q / 10n * vs * 1e6
      echo "power_uw = $&pw"
    end
  end
  destroy all
  let im = im + 1
end
if bad = 1
  echo "pd_func: a case was not measured"
end
.endc
.end

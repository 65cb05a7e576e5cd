* pd forced windows, enable, missing edge and power

.param code=6 skew=200p pu=0 pn=0 en=1 refdelay=0
.param per=1.25n fbedge=400p wdelay=300p
.param tedge={0.5n+2*per+fbedge/2} topen={0.5n+1.5*per+fbedge/2+wdelay}
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, the detector on its own for its current
vdd vdd 0 {vdd}
vss vss 0 0
vpd vdd_pd 0 {vdd}

* feedback at 800 MHz with the ring's slow edges; every eighth rising edge, from the third, is raced
vfb fb_src 0 pulse(0 {vdd} 0.5n {fbedge} {fbedge} {per/2-fbedge} {per})
rfb fb_src fb 100

* window every 10 ns, from 300 ps after an fb fall (ck and the counter), one fb period long
vwin win_src 0 pulse(0 {vdd} {topen-25p} 50p 50p {per-50p} 10n)
rwin win_src win 1k

* reference at 100 MHz; refdelay moves its edges out of the window
vref ref_src 0 pulse(0 {vdd} {tedge-75p-skew+refdelay} 150p 150p 4.85n 10n)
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

xpd ref fb win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd_pd vss pd

* stand-in for the pump's switch gates until the pump exists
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
let twin = -1
let twf = -1
let tref = -1
let tfb = -1
let tdf = -1
let ip = -1
let sok = 0
let sbad = 0
let ib = 0
let s = 0
let ta = -1
let tb = -1
let sk = 0
let qw = 1
let qr = 1
let qf1 = 1
let qf3 = 1
let t1 = 0
let t2 = 0

* run each mode over one window and integrate the outputs
let modes = vector(5)
let im = 0
while im < 5
  if im = 0
    alterparam pu = 1
    alterparam pn = 0
    alterparam en = 1
    alterparam refdelay = 0
  end
  if im = 1
    alterparam pu = 0
    alterparam pn = 1
  end
  if im = 2
    alterparam pu = 1
    alterparam pn = 0
    alterparam en = 0
  end
  if im = 3
    alterparam pu = 0
    alterparam en = 1
    alterparam refdelay = 3n
  end
  if im = 4
    alterparam refdelay = -1.2n
  end
  reset
  tran 2p 5.2n
  let vh = v(vdd)[0]/2
  let qu = -1
  let qd = -1
  let twin = -1
  let twf = -1
  meas tran qu integ v(up) from=2.5n to=4.9n
  meas tran qd integ v(dn) from=2.5n to=4.9n
  meas tran twin when v(win)=$&vh rise=1
  meas tran twf when v(win)=$&vh fall=1
  if qu < 0 or qd < 0 or twin < 0 or twf < 0
    echo "pd_func: measurement failed in mode $&im"
    quit 1
  end
  let wu = qu/(2*vh)*1e12
  let wd = qd/(2*vh)*1e12
  let ww = (twf - twin)*1e12
  if im = 0
    let ta = -1
    let tb = -1
    meas tran ta when v(up)=$&vh rise=1
    meas tran tb when v(upb)=$&vh fall=1
    if ta < 0 or tb < 0
      echo "pd_func: up and upb edges not found"
      quit 1
    end
    let sk = (ta - tb)*1e12
    let qw = 1
    let qr = 1
    let qf1 = 1
    let qf3 = 1
    let t1 = twin - 150e-12
    let t2 = twin + 400e-12
    meas tran qw integ i(vwin) from=$&t1 to=$&t2
    meas tran qf1 integ i(vfb) from=0.45n to=1.1n
    meas tran qf3 integ i(vfb) from=2.95n to=3.6n
    meas tran qr integ i(vref) from=2.75n to=3.4n
    if qw > 0 or qr > 0 or qf1 > 0 or qf3 > 0
      echo "pd_func: input charge not measured"
      quit 1
    end
    let cw = -qw/(2*vh)*1e15
    let cr = -qr/(2*vh)*1e15
    let cf1 = -qf1/(2*vh)*1e15
    let cf3 = -qf3/(2*vh)*1e15
    echo "win_load_ff = $&cw"
    echo "ref_load_ff = $&cr"
    echo "fb_load_ff = $&cf1"
    echo "fb_load_window_ff = $&cf3"
    echo "window_ps = $&ww"
    echo "forced_up_ps = $&wu"
    echo "forced_up_dn_ps = $&wd"
    echo "up_upb_skew_ps = $&sk"
  end
  if im = 1
    let ta = -1
    let tb = -1
    meas tran ta when v(dn)=$&vh rise=1
    meas tran tb when v(dnb)=$&vh fall=1
    if ta < 0 or tb < 0
      echo "pd_func: dn and dnb edges not found"
      quit 1
    end
    let sk = (ta - tb)*1e12
    echo "forced_dn_ps = $&wd"
    echo "forced_dn_up_ps = $&wu"
    echo "dn_dnb_skew_ps = $&sk"
  end
  if im = 2
    echo "disabled_up_ps = $&wu"
    echo "disabled_dn_ps = $&wd"
  end
  if im = 3
    let tdf = -1
    let tfb = -1
    meas tran tfb when v(fb)=$&vh rise=3
    meas tran tdf when v(dn)=$&vh fall=1
    if tdf < 0 or tfb < 0
      echo "pd_func: missing-edge measurement failed"
      quit 1
    end
    let late = (tdf - twf)*1e12
    echo "missing_ref_dn_ps = $&wd"
    echo "missing_ref_up_ps = $&wu"
    echo "missing_ref_dn_end_after_win_ps = $&late"
  end
  if im = 4
    echo "early_ref_up_ps = $&wu"
    echo "early_ref_dn_ps = $&wd"
  end
  let im = im + 1
end

* least time from win opening to a reference edge that the replica flop takes
alterparam refdelay = 0
alterparam pu = 0
alterparam pn = 0
alterparam en = 1
let sok = 150e-12
let sbad = 700e-12
let ib = 0
while ib < 10
  let s = (sok + sbad)/2
  alterparam skew = $&s
  reset
  tran 2p 5.2n
  let qu = -1
  meas tran qu integ v(up) from=2.5n to=4.9n
  if qu < 0
    echo "pd_func: measurement failed in the setup search"
    quit 1
  end
  if qu/(2*vh) > 100e-12
    let sok = s
  else
    let sbad = s
  end
  let ib = ib + 1
end
alterparam skew = $&sok
reset
tran 2p 5.2n
let tref = -1
let twin = -1
let qu = -1
meas tran tref when v(ref)=$&vh rise=1
meas tran twin when v(win)=$&vh rise=1
meas tran qu integ v(up) from=2.5n to=4.9n
if tref < 0 or twin < 0 or qu/(2*vh) < 100e-12
  echo "pd_func: setup search ended on a missed edge"
  quit 1
end
let tset = (tref - twin)*1e12
let res = (sbad - sok)*1e12
echo "win_to_ref_min_ps = $&tset"
echo "win_to_ref_resolution_ps = $&res"

* power over one reference period at 800 MHz
alterparam skew = 200e-12
reset
tran 5p 21n
let ip = -1
meas tran ip avg i(vpd) from=10.5n to=20.5n
if ip = -1
  echo "pd_func: power measurement failed"
  quit 1
end
let pw = -ip*2*vh*1e6
echo "power_uw = $&pw"
.endc
.end

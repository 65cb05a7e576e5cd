* pd forced windows, enable, lost and late reference, power

.param code=7 skew=200p pu=0 pn=0 en=1 refdelay=0 reflo=0 refpw=4.85n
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

* reference at 100 MHz; refdelay moves its edges, reflo=1 holds it low and refpw
* long holds it high
vref ref_src 0 pulse(0 {vdd*(1-reflo)} {tedge-75p-skew+refdelay} 150p 150p {refpw} 10n)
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
let tfb = -1
let tuf = -1
let ip = -1
let ta = -1
let tb = -1
let sk = 0
let qw = 1
let qr = 1
let qf1 = 1
let qf3 = 1
let t1 = 0
let t2 = 0
let t0 = 0
let wu = 0
let wd = 0
let ww = 0
let net = 0
let late = 0
let cw = 0
let cr = 0
let cf1 = 0
let cf3 = 0
let pw = 0

* run each case over one window and integrate the outputs; the stuck
* reference runs two windows and judges the second
let im = 0
while im < 8
  let t0 = 2.5e-9
  if im = 0
    alterparam pu = 1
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
    alterparam reflo = 1
  end
  if im = 4
    alterparam reflo = 0
    alterparam refdelay = -2.7n
    alterparam refpw = 100n
    let t0 = 12.5e-9
  end
  if im = 5
    alterparam refdelay = 0
    alterparam refpw = 4.85n
    alterparam skew = 350p
  end
  if im = 6
    alterparam skew = 200p
    alterparam refdelay = -1.2n
  end
  if im = 7
    alterparam refdelay = 0
    alterparam reflo = 0
    alterparam skew = 200p
    alterparam pu = 0
  end
  reset
  let t1 = t0 + 2.7e-9
  let t2 = t0 + 2.4e-9
  tran 2p $&t1
  let vh = v(vdd)[0]/2
  let qu = -1
  let qd = -1
  let twin = -1
  let twf = -1
  meas tran qu integ v(up) from=$&t0 to=$&t2
  meas tran qd integ v(dn) from=$&t0 to=$&t2
  meas tran twin when v(win)=$&vh rise=1 td=$&t0
  meas tran twf when v(win)=$&vh fall=1 td=$&t0
  if qu < 0 or qd < 0 or twin < 0 or twf < 0
    echo "pd_func: measurement failed in case $&im"
    quit 1
  end
  let wu = qu/(2*vh)*1e12
  let wd = qd/(2*vh)*1e12
  let ww = (twf - twin)*1e12
  let net = wu - wd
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
    echo "late_350_up_ps = $&wu"
    echo "late_350_dn_ps = $&wd"
    echo "late_350_net_ps = $&net"
  end
  if im = 6
    echo "late_1400_up_ps = $&wu"
    echo "late_1400_dn_ps = $&wd"
    echo "late_1400_net_ps = $&net"
  end
  if im = 7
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
  end
  let im = im + 1
end

* power over one reference period at 800 MHz, reference 200 ps ahead
alterparam skew = 200p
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

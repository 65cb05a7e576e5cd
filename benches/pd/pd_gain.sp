* pd gain, balance and trim against skew

.param code=7 skew=100p
.param per=1.25n fbedge=400p wdelay=300p
.param tedge={0.5n+2*per+fbedge/2} topen={0.5n+1.5*per+fbedge/2+wdelay}
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, the detector on its own for its current
vdd vdd 0 {vdd}
vss vss 0 0
vpd vdd_pd 0 {vdd}

* feedback at 800 MHz with the ring's slow edges through 100 ohm; its third rising edge is raced
vfb fb_src 0 pulse(0 {vdd} 0.5n {fbedge} {fbedge} {per/2-fbedge} {per})
rfb fb_src fb 100

* window from 300 ps after the fb fall before the raced edge (ck and the counter), one period long
vwin win_src 0 pulse(0 {vdd} {topen-25p} 50p 50p {per-50p} 10n)
rwin win_src win 1k

* reference, 150 ps edges through 50 ohm, skew ahead of the raced fb edge
vref ref_src 0 pulse(0 {vdd} {tedge-75p-skew} 150p 150p 5n 10n)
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
let tref = -1
let tfb = -1
let qu = -1
let qd = -1
let n = 0
let s = 0
let slo = 0
let shi = 0
let nlo = 0
let nhi = 0
let side = 0
let k = 0
let done = 0
let c = 0
let b = 0
let sbal = 0
let sc = 0
let nm = 0
let np = 0
let tm = 0
let tp = 0
let g = 0
let io = 0
let tur = -1
let tuf = -1
let tdr = -1
let tdf = -1
let vu = -1
let vd = -1
let twf = -1
let trst = -1
let s0 = 0
let step = 0
let span = 0
let dmax = 0
let dmin = 0
let d = 0
let gmin = 0
let gmax = 0
let g100 = 0
let g20 = 0
let g5 = 0
let g1 = 0
let wu = 0
let wd = 0
let pu = 0
let pdn = 0
let marg = 0
let bal = vector(16)
let sbals = vector(16)
let gains = vector(16)
let offs = vector(8)
let gn = vector(8)
let gs = vector(8)

* balance at every code by regula falsi on the net pump pulse, then the
* gain from two runs 5 ps either side
let ic = 0
while ic < 16
  let c = ic
  alterparam code = $&c
  let slo = -200e-12
  let shi = 350e-12
  let nlo = 0
  let nhi = 0
  let side = 0
  let k = 0
  let done = 0
  while done = 0
    if k = 0
      let s = slo
    else
      if k = 1
        let s = shi
      else
        let s = shi - nhi*(shi - slo)/(nhi - nlo)
      end
    end
    alterparam skew = $&s
    reset
    tran 1p 5.2n 0 1p
    let vh = v(vdd)[0]/2
    let tref = -1
    let tfb = -1
    let qu = -1
    let qd = -1
    meas tran tref when v(ref)=$&vh rise=1
    meas tran tfb when v(fb)=$&vh rise=3
    meas tran qu integ v(up) from=2.5n to=4.9n
    meas tran qd integ v(dn) from=2.5n to=4.9n
    if tref < 0 or tfb < 0 or qu < 0 or qd < 0
      echo "pd_gain: measurement failed at code $&c"
      quit 1
    end
    let n = (qu - qd)/(2*vh)
    if k = 0
      if n > 0
        echo "pd_gain: lower end of the search is not below the balance at code $&c"
        quit 1
      end
      let nlo = n
    end
    if k = 1
      if n < 0
        echo "pd_gain: upper end of the search is not above the balance at code $&c"
        quit 1
      end
      let nhi = n
    end
    if k > 1
      if n < 0
        let slo = s
        let nlo = n
        if side = -1
          let nhi = nhi/2
        end
        let side = -1
      else
        let shi = s
        let nhi = n
        if side = 1
          let nlo = nlo/2
        end
        let side = 1
      end
    end
    let k = k + 1
    if k > 2 and abs(n) < 0.05e-12
      let done = 1
    end
    if k > 16
      echo "pd_gain: no balance found at code $&c"
      quit 1
    end
  end
  let bal[ic] = (tfb - tref)*1e12
  let sbals[ic] = s

  * gain about this balance
  let io = 0
  while io < 2
    let sc = s - 5e-12 + io*10e-12
    alterparam skew = $&sc
    reset
    tran 1p 5.2n 0 1p
    let tref = -1
    let tfb = -1
    let qu = -1
    let qd = -1
    meas tran tref when v(ref)=$&vh rise=1
    meas tran tfb when v(fb)=$&vh rise=3
    meas tran qu integ v(up) from=2.5n to=4.9n
    meas tran qd integ v(dn) from=2.5n to=4.9n
    if tref < 0 or tfb < 0 or qu < 0 or qd < 0
      echo "pd_gain: measurement failed in the gain runs at code $&c"
      quit 1
    end
    if io = 0
      let nm = (qu - qd)/(2*vh)
      let tm = tfb - tref
    else
      let np = (qu - qd)/(2*vh)
      let tp = tfb - tref
    end
    let io = io + 1
  end
  let gains[ic] = (nm - np)/(tm - tp)
  let b = bal[ic]
  let g = gains[ic]
  echo "balance_ps_code$&c = $&b"
  echo "gain_code$&c = $&g"
  let ic = ic + 1
end

* trim step and span
let step = (bal[15] - bal[0])/15
let span = bal[15] - bal[0]
let dmax = 0
let dmin = 1e3
let ic = 1
while ic < 16
  let d = bal[ic] - bal[ic - 1]
  if d > dmax
    let dmax = d
  end
  if d < dmin
    let dmin = d
  end
  let ic = ic + 1
end
let gmin = 10
let gmax = 0
let ic = 0
while ic < 16
  if gains[ic] > gmax
    let gmax = gains[ic]
  end
  if gains[ic] < gmin
    let gmin = gains[ic]
  end
  let ic = ic + 1
end
echo "trim_step_ps = $&step"
echo "trim_step_max_ps = $&dmax"
echo "trim_step_min_ps = $&dmin"
echo "trim_span_ps = $&span"
echo "gain_min = $&gmin"
echo "gain_max = $&gmax"

* gain over wider spans about the balance at code 7
alterparam code = 7
let s0 = sbals[7]
let offs[0] = -100e-12
let offs[1] = -20e-12
let offs[2] = -5e-12
let offs[3] = -1e-12
let offs[4] = 1e-12
let offs[5] = 5e-12
let offs[6] = 20e-12
let offs[7] = 100e-12
let io = 0
while io < 8
  let s = s0 + offs[io]
  alterparam skew = $&s
  reset
  tran 1p 5.2n 0 1p
  let tref = -1
  let tfb = -1
  let qu = -1
  let qd = -1
  meas tran tref when v(ref)=$&vh rise=1
  meas tran tfb when v(fb)=$&vh rise=3
  meas tran qu integ v(up) from=2.5n to=4.9n
  meas tran qd integ v(dn) from=2.5n to=4.9n
  if tref < 0 or tfb < 0 or qu < 0 or qd < 0
    echo "pd_gain: measurement failed at offset $&io"
    quit 1
  end
  let gn[io] = (qu - qd)/(2*vh)
  let gs[io] = tfb - tref
  let io = io + 1
end
let g100 = (gn[7] - gn[0])/(gs[7] - gs[0])
let g20 = (gn[6] - gn[1])/(gs[6] - gs[1])
let g5 = (gn[5] - gn[2])/(gs[5] - gs[2])
let g1 = (gn[4] - gn[3])/(gs[4] - gs[3])
echo "gain_100ps = $&g100"
echo "gain_20ps = $&g20"
echo "gain_5ps = $&g5"
echo "gain_1ps = $&g1"

* pulses at the balance
alterparam skew = $&s0
reset
tran 1p 5.2n 0 1p
let tur = -1
let tuf = -1
let tdr = -1
let tdf = -1
let vu = -1
let vd = -1
meas tran tur when v(up)=$&vh rise=1
meas tran tuf when v(up)=$&vh fall=1
meas tran tdr when v(dn)=$&vh rise=1
meas tran tdf when v(dn)=$&vh fall=1
meas tran vu max v(up) from=2.5n to=4.9n
meas tran vd max v(dn) from=2.5n to=4.9n
if tur < 0 or tuf < 0 or tdr < 0 or tdf < 0 or vu < 0 or vd < 0
  echo "pd_gain: pulse measurement failed at the balance"
  quit 1
end
let twf = -1
let trst = -1
meas tran twf when v(win)=$&vh fall=1
meas tran trst when v(xpd.rst)=$&vh rise=1 td=$&tur
if twf < 0 or trst < 0
  echo "pd_gain: window or reset edge not found"
  quit 1
end
let wu = (tuf - tur)*1e12
let wd = (tdf - tdr)*1e12
let pu = 50*vu/vh
let pdn = 50*vd/vh
let marg = (twf - trst)*1e12
echo "balance_up_width_ps = $&wu"
echo "balance_dn_width_ps = $&wd"
echo "balance_up_peak_pct = $&pu"
echo "balance_dn_peak_pct = $&pdn"
echo "reset_before_win_ps = $&marg"
.endc
.end

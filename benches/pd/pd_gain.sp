* pd gain, balance and trim against the advance of n0

.param code=7 skew=100p reflo=0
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

* reference, 150 ps edges through 50 ohm, skew ahead of the raced fb edge; reflo=1 holds it low
vref ref_src 0 pulse(0 {vdd*(1-reflo)} {tedge-75p-skew} 150p 150p 5n 10n)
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
let tr1 = -1
let tr0 = -1
let tf0 = -1
let n = 0
let s = 0
let slo = 0
let shi = 0
let nlo = 0
let nhi = 0
let side = 0
let k = 0
let done = 0
let iter = 0
let c = 0
let a = 0
let b = 0
let g = 0
let x = 0
let io = 0
let nb = 0
let t1a = 0
let t0a = 0
let f0a = 0
let adv0 = 0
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
let gsmall = 0
let gbig = 0
let first = -1
let wu = 0
let wd = 0
let pu = 0
let pdn = 0
let marg = 0
let dn0 = vector(16)
let adv = vector(16)
let sbal = vector(16)
* vector() counts up from 0, so clear it: only the odd codes get a gain
let gains = 0*vector(16)
let offs = vector(4)
let gx = vector(4)

* the advance is taken at the n1 copy (the first inverter after the reference
* replica), against its edge with the reference held low, since the reference
* moves that edge before it moves n0's half-supply point
let ic = 0
while ic < 16
  let c = ic
  alterparam code = $&c

  * reference held low: the DN at zero advance
  alterparam reflo = 1
  reset
  tran 1p 5.2n 0 1p
  let vh = v(vdd)[0]/2
  let qu = -1
  let qd = -1
  let tr1 = -1
  let tr0 = -1
  let tf0 = -1
  meas tran qu integ v(up) from=2.5n to=4.9n
  meas tran qd integ v(dn) from=2.5n to=4.9n
  meas tran tr1 when v(xpd.rn)=$&vh rise=1 td=2.5n
  meas tran tr0 when v(xpd.n0r)=$&vh fall=1 td=2.5n
  meas tran tf0 when v(xpd.n0f)=$&vh fall=1 td=2.5n
  if qu < 0 or qd < 0 or tr1 < 0 or tr0 < 0 or tf0 < 0
    echo "pd_gain: measurement failed with the reference low at code $&c"
    quit 1
  end
  let t1a = tr1
  let t0a = tr0
  let f0a = tf0
  let dn0[ic] = (qd - qu)/(2*vh)*1e12
  let x = dn0[ic]
  echo "dn_zero_advance_ps_code$&c = $&x"
  alterparam reflo = 0
  if ic = 0
    let x = (tf0 - tr0)*1e12
    echo "replica_skew_ps = $&x"
  end

  * balance by regula falsi on the net pump pulse; no balance where the
  * detector already pumps UP with the reference low. After the first code the
  * bracket starts at the last balance, where the net pulse is the step of the DN
  if dn0[ic] > 0
    let nlo = 0
    let nhi = 0
    let side = 0
    let k = 0
    let done = 0
    let iter = 0
    if first < 0
      let slo = -300e-12
      let shi = 100e-12
    else
      let slo = sbal[ic - 1]
      let nlo = -(dn0[ic] - dn0[ic - 1])*1e-12
      let shi = slo + 15e-12
      let k = 1
    end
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
      let qu = -1
      let qd = -1
      let tr1 = -1
      let tr0 = -1
      meas tran qu integ v(up) from=2.5n to=4.9n
      meas tran qd integ v(dn) from=2.5n to=4.9n
      meas tran tr1 when v(xpd.rn)=$&vh rise=1 td=2.5n
      meas tran tr0 when v(xpd.n0r)=$&vh fall=1 td=2.5n
      if qu < 0 or qd < 0 or tr1 < 0 or tr0 < 0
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
          if shi > 150e-12
            echo "pd_gain: upper end of the search is not above the balance at code $&c"
            quit 1
          end
          let slo = shi
          let nlo = n
          let shi = shi + 30e-12
          let k = 0
        else
          let nhi = n
        end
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
      let iter = iter + 1
      if iter > 20
        echo "pd_gain: no balance found at code $&c"
        quit 1
      end
    end
    let adv[ic] = (t1a - tr1)*1e12
    let sbal[ic] = s
    let a = adv[ic]
    let x = (t0a - tr0)*1e12
    echo "advance_ps_code$&c = $&a"
    echo "n0_half_advance_ps_code$&c = $&x"
    if first < 0
      let first = ic
    end

    * gain on the late side at the odd codes, between 20 and 40 ps of skew past
    * the balance, clear of the first picoseconds where the reference acts only
    * on the tail of n0
    let io = 2
    if c - 2*floor(c/2) = 1
      let io = 0
    end
    while io < 2
      let s = sbal[ic] + 20e-12 + io*20e-12
      alterparam skew = $&s
      reset
      tran 1p 5.2n 0 1p
      let qu = -1
      let qd = -1
      let tr1 = -1
      meas tran qu integ v(up) from=2.5n to=4.9n
      meas tran qd integ v(dn) from=2.5n to=4.9n
      meas tran tr1 when v(xpd.rn)=$&vh rise=1 td=2.5n
      if qu < 0 or qd < 0 or tr1 < 0
        echo "pd_gain: measurement failed in the gain runs at code $&c"
        quit 1
      end
      if io = 0
        let n = (qu - qd)/(2*vh)*1e12
        let b = (t1a - tr1)*1e12
      else
        let x = (qu - qd)/(2*vh)*1e12
        let a = (t1a - tr1)*1e12
      end
      let io = io + 1
    end
    if c - 2*floor(c/2) = 1
      let gains[ic] = (x - n)/(a - b)
      let g = gains[ic]
      echo "gain_code$&c = $&g"
    end
  else
    echo "pd_gain: code $&c pumps UP with the reference low, so it has no balance"
    let adv[ic] = -1000
  end
  let ic = ic + 1
end

* trim step and span over the codes that balance
if first < 0 or first > 7
  echo "pd_gain: code 7 has no balance"
  quit 1
end
let nb = 16 - first
let step = (adv[15] - adv[first])/(15 - first)
let span = adv[15] - adv[first]
let dmax = 0
let dmin = 1e3
let gsmall = 10
let gbig = 0
let ic = first
while ic < 16
  if ic > first
    let d = adv[ic] - adv[ic - 1]
    if d > dmax
      let dmax = d
    end
    if d < dmin
      let dmin = d
    end
  end
  let g = gains[ic]
  if g > 0
    if g > gbig
      let gbig = g
    end
    if g < gsmall
      let gsmall = g
    end
  end
  let ic = ic + 1
end
let x = (dn0[15] - dn0[0])/15
echo "codes_balanced = $&nb"
echo "lowest_balanced_code = $&first"
echo "dn_step_ps = $&x"
echo "trim_step_ps = $&step"
echo "trim_step_max_ps = $&dmax"
echo "trim_step_min_ps = $&dmin"
echo "trim_span_ps = $&span"
echo "gain_min = $&gsmall"
echo "gain_max = $&gbig"

* gain over wider spans on the late side at code 7, and the early side
alterparam code = 7
alterparam reflo = 1
reset
tran 1p 5.2n 0 1p
let tr1 = -1
meas tran tr1 when v(xpd.rn)=$&vh rise=1 td=2.5n
if tr1 < 0
  echo "pd_gain: n1 copy edge not found with the reference low"
  quit 1
end
let t1a = tr1
alterparam reflo = 0
let s0 = sbal[7]
let offs[0] = -100e-12
let offs[1] = 5e-12
let offs[2] = 20e-12
let offs[3] = 100e-12
let io = 0
while io < 4
  let s = s0 + offs[io]
  alterparam skew = $&s
  reset
  tran 1p 5.2n 0 1p
  let qu = -1
  let qd = -1
  let tr1 = -1
  meas tran qu integ v(up) from=2.5n to=4.9n
  meas tran qd integ v(dn) from=2.5n to=4.9n
  meas tran tr1 when v(xpd.rn)=$&vh rise=1 td=2.5n
  if qu < 0 or qd < 0 or tr1 < 0
    echo "pd_gain: measurement failed at offset $&io"
    quit 1
  end
  let n = (qu - qd)/(2*vh)*1e12
  let b = (t1a - tr1)*1e12
  if io = 0
    echo "early_100ps_net_ps = $&n"
    echo "early_100ps_advance_ps = $&b"
  else
    let gx[io] = n/(b - adv[7])
  end
  let io = io + 1
end
let x = gx[1]
echo "gain_5ps = $&x"
let x = gx[2]
echo "gain_20ps = $&x"
let x = gx[3]
echo "gain_100ps = $&x"

* pulses at the balance of code 7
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
let twr = -1
let twf = -1
let trst = -1
meas tran twr when v(win)=$&vh rise=1
meas tran twf when v(win)=$&vh fall=1
* search from the window's opening, since at ss_hot the reset can rise before up reaches half supply
meas tran trst when v(xpd.rst)=$&vh rise=1 td=$&twr
if twr < 0 or twf < 0 or trst < 0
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

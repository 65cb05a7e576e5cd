* pd balance lag against the ring_mux race

.param code=6 shift=0
.param per=1.25n aedge=150p
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param tedge={2.9n+shift} wopen=2.6n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ring bias stand-ins until bias exists: vctrl near vmid, 10 uA mirrors, and
* the ring's own p-side fine-control bias
vvc vcs 0 0.85
rvc vcs vctrl 1k
ibn vdd vbn 10u
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp vss 10u
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmg1 vpc vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xmg2 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
cwvpc vpc vss 10f

* static controls through 1 kohm: ring running, band 0
ven ens 0 {vdd}
ren ens ring_en 1k
vbl bls 0 0
rb3 bls band3 1k
rb2 bls band2 1k
rb1 bls band1 1k
rb0 bls band0 1k

* reference through refbuf, 150 ps edges through 50 ohm
vrin rin_src 0 pulse(0 {vdd} 2.6n 150p 150p 4.85n 10n)
rrin rin_src ref_in 50
xrefbuf ref_in ref refck vdd vss refbuf
crefck refck vss 50f

* fb from two ring stages driven like n0; its third rising edge is raced
va0 a0_src 0 pulse(0 {vdd} {tedge-2*per-aedge/2} {aedge} {aedge} {per/2-aedge} {per})
ra0 a0_src a0 100
xstagea a0 a1 vctrl vpc vbn vbp vdd vss ring_stage
xbank_a1 a1 band3 band2 band1 band0 vss band_bank
cwa1 a1 vss 8f
xstage2 a1 fb vctrl vpc vbn vbp vdd vss ring_stage
xbank_fb fb band3 band2 band1 band0 vss band_bank
cwfb fb vss 10f

* ck buffer on fb, as in the ring, with the counter's clock load
xmk1 ck fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmk2 ck fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cck ck vss 46f

* select from a bench source, open from well before the reference edge to the
* end of the window at every skew, so that inj fires wherever fb sits
vsel sel_src 0 pulse(0 {vdd} 2.2n 50p 50p 1.8n 10n)
rsel sel_src sel 1k

* window from a bench source, opening 300 ps after the fb fall before the raced
* edge (ck and the counter); the first run places it
vwin win_src 0 pulse(0 {vdd} {wopen+shift-25p} 50p 50p {per-50p} 10n)
rwin win_src win 1k

* the mux with its next stage and bank on n0
xmux ref sel fb ring_en vctrl vpc vbn vbp n0 won late vdd vss ring_mux
xstage1 n0 n1x vctrl vpc vbn vbp vdd vss ring_stage
xbank_n0 n0 band3 band2 band1 band0 vss band_bank
xbank_n1 n1x band3 band2 band1 band0 vss band_bank
cwn0 n0 vss 6f
cwn1 n1x vss 8f
xstage3 n1x fbx vctrl vpc vbn vbp vdd vss ring_stage
cfbx fbx vss 100f

* detector, with static controls through 1 kohm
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
vce ces 0 {vdd}
rpu pus pump_up 1k
rpn pns pump_dn 1k
rce ces cp_en 1k
xpd ref fb win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd vss pd

* stand-in for the pump's switch gates until the pump exists
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

.option method=trap
.control
set num_threads=1
let vh = 0
let tinj = -1
let tfb = -1
let qu = -1
let qd = -1
let wv = -1
let tr1 = -1
let tr2 = -1
let s = 0
let k = 0
let done = 0
let lo = 0
let hi = 0
let nlo = 0
let nhi = 0
let side = 0
let n = 0
let base = 0
let tie = 0
let ta = -1
let tb = -1
let tc = -1
let td = -1
let cfb = 0
let cinj = 0
let tcq = 0
let tcqc = 0
let x = 0
let ntie = 0
let step = 0
let off = 0
let tfall = -1
let tw = -1
let tdv = 0
let wo = 0
let tn0 = -1
let dfb = 0
let dinj = 0
let fbedge = 0
let lead = 0
let missed = 0
let sh = 0
let c = 0
let codes = vector(6)
let codes[0] = 0
let codes[1] = 4
let codes[2] = 6
let codes[3] = 8
let codes[4] = 12
let codes[5] = 15
let lag = vector(6)
let ic = 0

* place the window after the fb fall, then find where fb and inj sit
alterparam shift = 0
reset
tran 1p 5.4n 0 1p
let vh = v(vdd)[0]/2
meas tran tfb when v(fb)=$&vh rise=1 td=2.5n
let tdv = tfb - 1n
meas tran tfall when v(fb)=$&vh fall=1 td=$&tdv
if tfb < 0 or tfall < 0
  echo "lag: fb edges not found"
  quit 1
end
let wo = tfall + 300e-12
alterparam wopen = $&wo
reset
tran 1p 5.4n 0 1p
let tinj = -1
let tfb = -1
let tw = -1
meas tran tinj when v(xmux.inj)=$&vh rise=1
meas tran tfb when v(fb)=$&vh rise=1 td=2.5n
meas tran tw when v(win)=$&vh rise=1
meas tran tr1 when v(fb)=0.18 rise=1 td=2.5n
meas tran tr2 when v(fb)=1.62 rise=1 td=2.5n
if tinj < 0 or tfb < 0 or tw < 0 or tr1 < 0 or tr2 < 0
  echo "lag: inj, win or the raced fb edge not found"
  quit 1
end
let base = tfb - tinj
let fbedge = (tr2 - tr1)*1e12
let lead = (tfb - tw)*1e12
echo "fb_edge_ps = $&fbedge"
echo "win_lead_ps = $&lead"

* race tie: bisect the skew at the mux for the flip of won, and take the
* tie of n0 from the two ends
let lo = -350e-12
let hi = 200e-12
let k = 0
while k < 12
  if k = 0
    let s = lo
  else
    if k = 1
      let s = hi
    else
      let s = (lo + hi)/2
    end
  end
  let sh = s - base
  alterparam shift = $&sh
  reset
  tran 1p 5.4n 0 1p
  let tinj = -1
  let tfb = -1
  let wv = -1
  let tn0 = -1
  let tdv = 2.5e-9 + sh
  meas tran tinj when v(xmux.inj)=$&vh rise=1
  meas tran tfb when v(fb)=$&vh rise=1 td=$&tdv
  meas tran wv find v(won) at=5.3n
  let tdv = tinj - 150e-12
  if tfb < tinj
    let tdv = tfb - 150e-12
  end
  meas tran tn0 when v(n0)=$&vh fall=1 td=$&tdv
  if tinj < 0 or tfb < 0 or wv < -0.5 or tn0 < 0
    echo "lag: measurement failed in the race search"
    quit 1
  end
  if k = 0
    if wv > vh
      echo "lag: won is high with fb well ahead of inj"
      quit 1
    end
    let dfb = tn0 - tfb
    let ta = -1
    meas tran ta when v(xpd.n0f)=$&vh fall=1
    if ta < 0
      echo "lag: the fb copy did not switch"
      quit 1
    end
    let cfb = ta - tfb
  end
  if k = 1
    if wv < vh
      echo "lag: won is low with fb well behind inj"
      quit 1
    end
    let dinj = tn0 - tinj
    let ta = -1
    let tb = -1
    let tc = -1
    let td = -1
    meas tran ta when v(ref)=$&vh rise=1
    meas tran tb when v(xpd.ref_d)=$&vh rise=1
    meas tran tc when v(xpd.inj_r)=$&vh rise=1
    meas tran td when v(xpd.n0r)=$&vh fall=1
    if ta < 0 or tb < 0 or tc < 0 or td < 0
      echo "lag: the reference copy did not switch"
      quit 1
    end
    let tcq = tinj - ta
    let tcqc = tc - tb
    let cinj = td - tc
  end
  if k > 1
    if wv > vh
      let hi = s
    else
      let lo = s
    end
  end
  let k = k + 1
end
let tie = (lo + hi)/2*1e12
let ntie = (dinj - dfb)*1e12
echo "race_tie_ps = $&tie"
echo "n0_tie_ps = $&ntie"
let x = dinj*1e12
echo "mux_inj_ps = $&x"
let x = dfb*1e12
echo "mux_fb_ps = $&x"
let x = cinj*1e12
echo "copy_inj_ps = $&x"
let x = cfb*1e12
echo "copy_fb_ps = $&x"
let x = tcq*1e12
echo "flop_ps = $&x"
let x = tcqc*1e12
echo "flop_copy_ps = $&x"

* detector balance at each code by regula falsi on the net pump pulse; an UP
* pulse missed at the upper end (reference before the flop copy takes win)
* steps that end down, and one missed at the lower end (window closed) reads low
while ic < 6
  let c = codes[ic]
  alterparam code = $&c
  let lo = -200e-12
  let hi = 150e-12
  let side = 0
  let k = 0
  let done = 0
  while done = 0
    if k = 0
      let s = lo
    else
      if k = 1
        let s = hi
      else
        let s = hi - nhi*(hi - lo)/(nhi - nlo)
      end
    end
    let sh = s - base
    alterparam shift = $&sh
    reset
    tran 1p 5.4n 0 1p
    let tinj = -1
    let tfb = -1
    let qu = -1
    let qd = -1
    meas tran tinj when v(xmux.inj)=$&vh rise=1
    let tdv = 2.5e-9 + sh
    meas tran tfb when v(fb)=$&vh rise=1 td=$&tdv
    meas tran qu integ v(up) from=2.4n to=5.3n
    meas tran qd integ v(dn) from=2.4n to=5.3n
    if tinj < 0 or tfb < 0 or qu < 0 or qd < 0
      echo "lag: measurement failed at code $&c"
      quit 1
    end
    let n = (qu - qd)/(2*vh)
    let missed = 0
    if qu/(2*vh) < 100e-12
      let missed = 1
    end
    if k = 0
      if n > 0
        echo "lag: fb well ahead of inj does not pump down at code $&c"
        quit 1
      end
      let nlo = n
    else
      if k = 1
        if missed = 1
          let hi = hi - 20e-12
          let k = 0
        else
          if n < 0
            echo "lag: fb well behind inj does not pump up at code $&c"
            quit 1
          end
          let nhi = n
        end
      else
        if n < 0
          let lo = s
          let nlo = n
          if side = -1
            let nhi = nhi/2
          end
          let side = -1
        else
          let hi = s
          let nhi = n
          if side = 1
            let nlo = nlo/2
          end
          let side = 1
        end
      end
    end
    let k = k + 1
    if k > 2 and abs(n) < 0.05e-12
      let done = 1
    end
    if k > 14
      echo "lag: no balance found at code $&c"
      quit 1
    end
  end
  let lag[ic] = (tfb - tinj)*1e12
  let ic = ic + 1
end

* report
let l = 0
let ic = 0
while ic < 6
  let c = codes[ic]
  let l = lag[ic]
  echo "lag_ps_code$&c = $&l"
  let ic = ic + 1
end
let step = (lag[5] - lag[0])/15
echo "lag_step_ps = $&step"
let off = lag[2] - tie
echo "replica_offset_ps = $&off"
let off = lag[2] - ntie
echo "replica_offset_n0_ps = $&off"
.endc
.end

* pd balance lag against the n0 tie of ring_mux

.param code=7 shift=0
.param per=1.25n aedge=150p
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param tedge={2.9n+shift} wopen=2.6n popen=2.2n pclose=3.6n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ring bias stand-ins until bias exists: vctrl near vmid on the loop capacitor,
* 10 uA mirrors, and
* the ring's own p-side fine-control bias
vvc vcs 0 0.85
rvc vcs vctrl 1k
cvc vctrl vss 500f
ibn vdd vbn 10u
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp vss 10u
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmg1 vpc vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xmg2 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
cwvpc vpc vss 10f

* static controls through 1 kohm: ring running, band 0, no acq window, dummy window closed
ven ens 0 {vdd}
ren ens ring_en 1k
vbl bls 0 0
rb3 bls band3 1k
rb2 bls band2 1k
rb1 bls band1 1k
rb0 bls band0 1k
rpa bls pa 1k
rp1n bls p1n 1k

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
xmk2 ck fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
cck ck vss 40f

* narrow window held open over both edges from a bench source, so that either
* input can win; it closes before fb falls, as the p1 replica does
vp1 p1_src 0 pulse(0 {vdd} {popen} 50p 50p {pclose-popen} 10n)
rp1 p1_src p1 1k
cwp1 p1 vss 5f

* the mux with its next stage, bank and cut inverter as in the ring
xmux ref p1 p1n pa cut fb ring_en vctrl vpc vbn vbp n0 nr nf won late vdd vss ring_mux
xstage1 n0 n1 vctrl vpc vbn vbp vdd vss ring_stage
xbank_n0 n0 band3 band2 band1 band0 vss band_bank
xbank_n1 n1 band3 band2 band1 band0 vss band_bank
cwn0 n0 vss 6f
cwn1 n1 vss 8f
xstage3 n1 fbx vctrl vpc vbn vbp vdd vss ring_stage
cfbx fbx vss 100f
xmc1 cut n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xmc2 cut n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
cwcut cut vss 8f

* the mux's own replicas carry the n0 load, as in the ring
xbank_nr nr band3 band2 band1 band0 vss band_bank
xbank_nf nf band3 band2 band1 band0 vss band_bank
xmir1 dnr nr vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmir2 dnr nr vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmir3 dnr nr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmir4 dnr nr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1
xmif1 dnf nf vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmif2 dnf nf vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmif3 dnf nf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmif4 dnf nf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1
cwnr nr vss 6f
cwnf nf vss 6f

* window from a bench source, opening 300 ps after the fb fall before the raced
* edge (ck and the counter); the first run places it
vwin win_src 0 pulse(0 {vdd} {wopen+shift-25p} 50p 50p {per-50p} 10n)
rwin win_src win 1k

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
let tref = -1
let tfb = -1
let tfb0 = 0
let tref0 = 0
let qu = -1
let qd = -1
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
let ntie = 0
let tw = -1
let tdv = 0
let wo = 0
let tn0 = -1
let dfb = 0
let dref = 0
let fbedge = 0
let lead = 0
let sh = 0
let c = 0
let x = 0
let l = 0
let po = 0
let pc = 0
let step = 0
let tfall = -1
let codes = vector(6)
let codes[0] = 0
let codes[1] = 4
let codes[2] = 7
let codes[3] = 8
let codes[4] = 12
let codes[5] = 15
let bal = vector(6)
let ic = 0

* place the window after the fb fall, then find where fb and ref sit
alterparam shift = 0
reset
tran 1p 5.4n 0 1p
let vh = v(vdd)[0]/2
meas tran tfb when v(fb)=$&vh rise=1 td=2.5n
let tdv = tfb - 1n
meas tran tfall when v(fb)=$&vh fall=1 td=$&tdv
meas tran tref when v(ref)=$&vh rise=1
if tfb < 0 or tfall < 0 or tref < 0
  echo "lag: fb or ref edges not found"
  quit 1
end
let wo = tfall + 300e-12
let tfb0 = tfb
let tref0 = tref
alterparam wopen = $&wo
reset
tran 1p 5.4n 0 1p
let tfb = -1
let tw = -1
let tr1 = -1
let tr2 = -1
meas tran tfb when v(fb)=$&vh rise=1 td=2.5n
meas tran tw when v(win)=$&vh rise=1
meas tran tr1 when v(fb)=0.18 rise=1 td=2.5n
meas tran tr2 when v(fb)=1.62 rise=1 td=2.5n
if tfb < 0 or tw < 0 or tr1 < 0 or tr2 < 0
  echo "lag: win or the raced fb edge not found"
  quit 1
end
let fbedge = (tr2 - tr1)*1e12
let lead = (tfb - tw)*1e12
echo "fb_edge_ps = $&fbedge"
echo "win_lead_ps = $&lead"

* n0 tie: the delay of each branch to n0 with the other input well behind, as
* fb minus ref at the mux
let k = 0
while k < 2
  let s = 250e-12
  if k = 1
    let s = -300e-12
  end
  let sh = s - (tfb0 - tref0)
  alterparam shift = $&sh
  let po = tref0 - 300e-12
  let pc = tref0 + 200e-12
  if s < 0
    let po = po + s
  else
    let pc = pc + s
  end
  alterparam popen = $&po
  alterparam pclose = $&pc
  reset
  tran 1p 5.4n 0 1p
  let tref = -1
  let tfb = -1
  let tn0 = -1
  let tdv = tfb0 + sh - 300e-12
  meas tran tref when v(ref)=$&vh rise=1
  meas tran tfb when v(fb)=$&vh rise=1 td=$&tdv
  let tdv = tref - 150e-12
  if tfb < tref
    let tdv = tfb - 150e-12
  end
  meas tran tn0 when v(n0)=$&vh fall=1 td=$&tdv
  if tref < 0 or tfb < 0 or tn0 < 0
    echo "lag: measurement failed in the tie runs"
    quit 1
  end
  if k = 0
    let dref = tn0 - tref
  else
    let dfb = tn0 - tfb
  end
  let k = k + 1
end
let ntie = (dref - dfb)*1e12
echo "n0_tie_ps = $&ntie"
let x = dref*1e12
echo "mux_ref_ps = $&x"
let x = dfb*1e12
echo "mux_fb_ps = $&x"

* detector balance at each code by regula falsi on the net pump pulse
while ic < 6
  let c = codes[ic]
  alterparam code = $&c
  let lo = -250e-12
  let hi = 200e-12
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
    let sh = s - (tfb0 - tref0)
    alterparam shift = $&sh
    let po = tref0 - 300e-12
    let pc = tref0 + 200e-12
    if s < 0
      let po = po + s
    else
      let pc = pc + s
    end
    alterparam popen = $&po
    alterparam pclose = $&pc
    reset
    tran 1p 5.4n 0 1p
    let tref = -1
    let tfb = -1
    let qu = -1
    let qd = -1
    let tdv = tfb0 + sh - 300e-12
    meas tran tref when v(ref)=$&vh rise=1
    meas tran tfb when v(fb)=$&vh rise=1 td=$&tdv
    meas tran qu integ v(up) from=2.4n to=5.3n
    meas tran qd integ v(dn) from=2.4n to=5.3n
    if tref < 0 or tfb < 0 or qu < 0 or qd < 0
      echo "lag: measurement failed at code $&c"
      quit 1
    end
    let n = (qu - qd)/(2*vh)
    if k = 0
      if n > 0
        echo "lag: fb well ahead does not pump down at code $&c"
        quit 1
      end
      let nlo = n
    end
    if k = 1
      if n < 0
        echo "lag: ref well ahead does not pump up at code $&c"
        quit 1
      end
      let nhi = n
    end
    if k > 1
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
    let k = k + 1
    if k > 2 and abs(n) < 0.05e-12
      let done = 1
    end
    if k > 14
      echo "lag: no balance found at code $&c"
      quit 1
    end
  end
  let bal[ic] = (tfb - tref)*1e12
  let ic = ic + 1
end

* report the lag of each balance behind the n0 tie
let ic = 0
while ic < 6
  let c = codes[ic]
  let l = bal[ic] - ntie
  echo "lag_ps_code$&c = $&l"
  let ic = ic + 1
end
let step = (bal[5] - bal[0])/15
echo "lag_step_ps = $&step"
.endc
.end

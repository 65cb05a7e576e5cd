* n0 advance of ring_mux at the balance of pd

.param code=7 shift=0 reflo=0
.param per=1.25n aedge=150p
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param tedge={2.9n+shift} wopen=2.6n enat=2.9n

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

* static controls through 1 kohm: ring running, band 0, no acq window
ven ens 0 {vdd}
ren ens ring_en 1k
vbl bls 0 0
rb3 bls band3 1k
rb2 bls band2 1k
rb1 bls band1 1k
rb0 bls band0 1k
rpa bls pa 1k

* reference through refbuf, 150 ps edges through 50 ohm; reflo=1 holds it low
vrin rin_src 0 pulse(0 {vdd*(1-reflo)} 2.6n 150p 150p 4.85n 10n)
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

* p1 from the ring's p1 replica (ring_stage scaled by 0.55 with a fast fall and
* its own bank), driven by a1 as the ring drives it by n1, so it leads fb as in
* the ring
xmr1 p1 a1 rsp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
+ nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 mult=1 m=1
xrr1 rsp vdd sky130_fd_pr__res_generic_po W=0.55 L=3.9 m=1
xmr2 p1 a1 rsn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
+ nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 mult=1 m=1
xrr2 rsn vss sky130_fd_pr__res_generic_po W=0.55 L=3.9 m=1
xmr3 rvp vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=13.2 nf=1 ad=3.828 as=3.828 pd=26.98 ps=26.98
+ nrd=0.022 nrs=0.022 sa=0 sb=0 sd=0 mult=1 m=1
xmr4 rvp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
+ nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 mult=1 m=1
xrr3 rtp rvp sky130_fd_pr__res_generic_po W=0.55 L=3.9 m=1
xmr5 p1 a1 rtp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
+ nrd=0.0659 nrs=0.0659 sa=0 sb=0 sd=0 mult=1 m=1
xmr6 p1 a1 rtn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
+ nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 mult=1 m=1
xrr4 rtn rvn sky130_fd_pr__res_generic_po W=0.55 L=3.9 m=1
xmr7 rvn vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6.6 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
+ nrd=0.0439 nrs=0.0439 sa=0 sb=0 sd=0 mult=1 m=1
xmr8 rvn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
+ nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 mult=1 m=1
xmr9 p1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xbank_p1 p1 band3 band2 band1 band0 vss band_bank

* en from just after ck, 180 ps ahead of p1, for the window cycle; the first
* run places it
ven1 en_src 0 pulse(0 {vdd} {enat+shift-25p} 50p 50p {per-50p} 10n)
ren1 en_src en 1k
cwen en vss 5f

* the mux with its next stage, bank and cut inverter as in the ring; n1 is also
* its rst input
xmux ref en p1 pa cut n1 fb ring_en vctrl vpc vbn vbp n0 nr nf won late vdd vss ring_mux
xstage1 n0 n1 vctrl vpc vbn vbp vdd vss ring_stage
xbank_n0 n0 band3 band2 band1 band0 vss band_bank
xbank_n1 n1 band3 band2 band1 band0 vss band_bank
cwn0 n0 vss 6f
cwn1 n1 vss 8f
xstage3 n1 fbx vctrl vpc vbn vbp vdd vss ring_stage
cfbx fbx vss 100f
xmc1 cut n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xmc2 cut n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
cwcut cut vss 8f

* the rest of n1's load in the ring: ck buffer with the counter's clock load,
* the p2 buffer and the acq NOR
xmk1 ckb n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
+ nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 mult=1 m=1
xmk2 ckb n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmk3 ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xmk4 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1
cck ck vss 50f
xmp1 p2b n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xmp2 p2b n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xma2 pa_l n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xma3 pa_l n1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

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
let tn0 = -1
let tn1 = -1
let tfall = -1
let tw = -1
let tdv = 0
let wo = 0
let ena = 0
let tp1 = -1
let fbedge = 0
let lead = 0
let s = 0
let sh = 0
let k = 0
let done = 0
let lo = 0
let hi = 0
let nlo = 0
let nhi = 0
let side = 0
let n = 0
let c = 0
let x = 0
let d0 = 0
let d1 = 0
let ad0 = 0
let ad1 = 0
let dn0 = 0
let first = -1
let step = 0
let bal = 0
let codes = vector(4)
let codes[0] = 4
let codes[1] = 7
let codes[2] = 10
let codes[3] = 15
let adv = vector(4)
let ic = 0

* place the window 300 ps after the fb fall and en 180 ps ahead of p1
alterparam shift = 0
reset
tran 1p 5.4n 0 1p
let vh = v(vdd)[0]/2
meas tran tfb when v(fb)=$&vh rise=1 td=2.5n
let tdv = tfb - 1n
meas tran tfall when v(fb)=$&vh fall=1 td=$&tdv
let tdv = tfb - 400e-12
meas tran tp1 when v(p1)=$&vh rise=1 td=$&tdv
meas tran tref when v(ref)=$&vh rise=1
if tfb < 0 or tfall < 0 or tref < 0 or tp1 < 0
  echo "lag: fb, p1 or ref edges not found"
  quit 1
end
let wo = tfall + 300e-12
let ena = tp1 - 180e-12
let tfb0 = tfb
let tref0 = tref
let x = (tfb - tp1)*1e12
echo "p1_lead_ps = $&x"
alterparam wopen = $&wo
alterparam enat = $&ena

* natural edges of n0 and n1, reference held low
alterparam reflo = 1
reset
tran 1p 5.4n 0 1p
let tfb = -1
let tw = -1
let tr1 = -1
let tr2 = -1
let tn0 = -1
let tn1 = -1
meas tran tfb when v(fb)=$&vh rise=1 td=2.5n
meas tran tw when v(win)=$&vh rise=1
meas tran tr1 when v(fb)=0.18 rise=1 td=2.5n
meas tran tr2 when v(fb)=1.62 rise=1 td=2.5n
let tdv = tfb - 300e-12
meas tran tn0 when v(n0)=$&vh fall=1 td=$&tdv
meas tran tn1 when v(n1)=$&vh rise=1 td=$&tdv
if tfb < 0 or tw < 0 or tr1 < 0 or tr2 < 0 or tn0 < 0 or tn1 < 0
  echo "lag: natural edges not found"
  quit 1
end
let d0 = tn0 - tfb
let d1 = tn1 - tfb
let fbedge = (tr2 - tr1)*1e12
let lead = (tfb - tw)*1e12
let x = d0*1e12
echo "fb_edge_ps = $&fbedge"
echo "win_lead_ps = $&lead"
echo "mux_fb_to_n0_ps = $&x"
alterparam reflo = 0

* balance of pd at each code by regula falsi on the net pump pulse, skew as
* fb minus ref at the mux, and the advance of n0 and n1 there
while ic < 4
  let c = codes[ic]
  alterparam code = $&c
  alterparam shift = 0
  alterparam reflo = 1
  reset
  tran 1p 5.4n 0 1p
  let qu = -1
  let qd = -1
  meas tran qu integ v(up) from=2.4n to=5.3n
  meas tran qd integ v(dn) from=2.4n to=5.3n
  if qu < 0 or qd < 0
    echo "lag: measurement failed with the reference low at code $&c"
    quit 1
  end
  alterparam reflo = 0
  let dn0 = (qd - qu)/(2*vh)*1e12
  echo "lag_dn_zero_advance_ps_code$&c = $&dn0"
  if dn0 > 0
    let lo = -300e-12
    let hi = 150e-12
    if first > -1
      let lo = bal
      let hi = bal + 40e-12
    end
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
      reset
      tran 1p 5.4n 0 1p
      let tref = -1
      let tfb = -1
      let qu = -1
      let qd = -1
      let tn0 = -1
      let tn1 = -1
      let tdv = tfb0 + sh - 300e-12
      meas tran tref when v(ref)=$&vh rise=1
      meas tran tfb when v(fb)=$&vh rise=1 td=$&tdv
      meas tran tn0 when v(n0)=$&vh fall=1 td=$&tdv
      meas tran tn1 when v(n1)=$&vh rise=1 td=$&tdv
      meas tran qu integ v(up) from=2.4n to=5.3n
      meas tran qd integ v(dn) from=2.4n to=5.3n
      if tref < 0 or tfb < 0 or qu < 0 or qd < 0 or tn0 < 0 or tn1 < 0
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
          if hi > 150e-12
            echo "lag: ref well ahead does not pump up at code $&c"
            quit 1
          end
          let lo = hi
          let nlo = n
          let hi = hi + 60e-12
          let k = 0
        else
          let nhi = n
        end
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
      if k > 16
        echo "lag: no balance found at code $&c"
        quit 1
      end
    end
    let x = (tfb - tref)*1e12
    let ad0 = tn0 - tfb
    let ad1 = tn1 - tfb

    * natural edges at the same shift, reference held low
    alterparam reflo = 1
    reset
    tran 1p 5.4n 0 1p
    let tfb = -1
    let tn0 = -1
    let tn1 = -1
    meas tran tfb when v(fb)=$&vh rise=1 td=$&tdv
    meas tran tn0 when v(n0)=$&vh fall=1 td=$&tdv
    meas tran tn1 when v(n1)=$&vh rise=1 td=$&tdv
    if tfb < 0 or tn0 < 0 or tn1 < 0
      echo "lag: natural edges not found at code $&c"
      quit 1
    end
    alterparam reflo = 0
    let ad0 = (tn0 - tfb - ad0)*1e12
    let ad1 = (tn1 - tfb - ad1)*1e12
    let bal = s
    let adv[ic] = ad1
    echo "balance_skew_ps_code$&c = $&x"
    echo "n0_advance_ps_code$&c = $&ad0"
    echo "n1_advance_ps_code$&c = $&ad1"
    if first < 0
      let first = ic
    end
  else
    echo "lag: code $&c pumps UP with the reference low, so it has no balance"
  end
  let ic = ic + 1
end
if first < 0
  echo "lag: no code balances"
  quit 1
end
let step = (adv[3] - adv[first])/(codes[3] - codes[first])
echo "n1_advance_step_ps = $&step"
.endc
.end

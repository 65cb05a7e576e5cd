* Charge pump current against code and vctrl
.param vdd=1.8
.csparam vdd={vdd}

* supplies: bias and pump apart, so the pump's own power can be read
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0

* real bias, enabled through 1 kohm
Ren vddb bias_en 1k
xbias bias_en ibias_b vbn vbp vmid vddb vss bias
Vib ibias_b ibias 0

* static controls through 1 kohm
Vup up_s 0 0
Vupb upb_s 0 {vdd}
Vdn dn_s 0 0
Vdnb dnb_s 0 {vdd}
Vg4 g4_s 0 0
Vg3 g3_s 0 0
Vg2 g2_s 0 0
Vg1 g1_s 0 0
Vg0 g0_s 0 0
Vtr tr_s 0 0
Vpre pre_s 0 0
Rup up_s up 1k
Rupb upb_s upb 1k
Rdn dn_s dn 1k
Rdnb dnb_s dnb 1k
Rg4 g4_s g4 1k
Rg3 g3_s g3 1k
Rg2 g2_s g2 1k
Rg1 g1_s g1 1k
Rg0 g0_s g0 1k
Rtr tr_s tr 1k
Rpre pre_s pre 1k

* vctrl held by the bench
Vctrl vctrl 0 0.85

xcp up upb dn dnb g4 g3 g2 g1 g0 tr pre vmid ibias vctrl vdd vss cp

.control
set num_threads=1

* results live in the constants plot, so they outlast each op
let iup = vector(32)*0
let idn = vector(32)*0
let law = vector(32)*0
let steps = vector(31)*0
let up1 = 0
let dn1 = 0
let mis = 0
let worst = 0
let iunit = 0
let ib = 0
let pwr = 0
let level = 0
let c = 0
let b = 0
let k = 0
let kk = 0
let fine = 0
let mult = 0
let err = 0
let lawmax = 0
let ratio = 0
let inet = 0
let vlist = vector(5)*0.2+0.45

* set the code bits of c
set weights = ( 16 8 4 2 1 )

* trickle unit at 0.85 V, over code 31 which it must ignore
alter vtr dc = vdd
foreach bitno 4 3 2 1 0
  alter vg$bitno dc = vdd
end
alter vup dc = vdd
alter vupb dc = 0
op
let up1 = i(vctrl)*1e6
let ib = i(vib)*1e6
alter vup dc = 0
alter vupb dc = vdd
alter vdn dc = vdd
alter vdnb dc = 0
op
let dn1 = -i(vctrl)*1e6
alter vdn dc = 0
alter vdnb dc = vdd
let iunit = (up1 + dn1)/2
let mis = 200*(up1 - dn1)/(up1 + dn1)
echo "ibias_ua = $&ib"
echo "i_up_t_v085 = $&up1"
echo "i_dn_t_v085 = $&dn1"
echo "mismatch_pct_t_v085 = $&mis"
echo "i_unit_ua = $&iunit"
alter vtr dc = 0

* every code at 0.85 V
let c = 0
while c < 32
  let b = 0
  foreach bitno 4 3 2 1 0
    let b = b + 1
    set weight = $weights[$&b]
    let level = vdd*(floor(c/$weight) - 2*floor(c/(2*$weight)))
    alter vg$bitno dc = level
  end
  alter vup dc = vdd
  alter vupb dc = 0
  op
  let iup[c] = i(vctrl)*1e6
  alter vup dc = 0
  alter vupb dc = vdd
  alter vdn dc = vdd
  alter vdnb dc = 0
  op
  let idn[c] = -i(vctrl)*1e6
  alter vdn dc = 0
  alter vdnb dc = vdd
  let c = c + 1
end

* code law: unit times 1, 43/29, 64/29 or 95/29, times 17 plus the three low bits
let c = 0
while c < 32
  let fine = c - 8*floor(c/8)
  let mult = 1
  if floor(c/8) = 1
    let mult = 43/29
  end
  if floor(c/8) = 2
    let mult = 64/29
  end
  if floor(c/8) = 3
    let mult = 95/29
  end
  let law[c] = (iup[c] + idn[c])/(2*iunit*mult*(17 + fine))
  let err = 100*abs(law[c] - 1)
  if err > lawmax
    let lawmax = err
  end
  let mis = 200*(iup[c] - idn[c])/(iup[c] + idn[c])
  if abs(mis) > worst
    let worst = abs(mis)
  end
  if c > 0
    let steps[c - 1] = 100*((iup[c] + idn[c])/(iup[c - 1] + idn[c - 1]) - 1)
  end
  let up1 = iup[c]
  let dn1 = idn[c]
  let ratio = (up1 + dn1)/(2*iunit)
  if c < 10
    echo "i_up_g0{$&c}_v085 = $&up1"
    echo "i_dn_g0{$&c}_v085 = $&dn1"
    echo "units_g0$&c = $&ratio"
  else
    echo "i_up_g{$&c}_v085 = $&up1"
    echo "i_dn_g{$&c}_v085 = $&dn1"
    echo "units_g$&c = $&ratio"
  end
  let c = c + 1
end
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
let span = (iup[31] + idn[31])/(iup[0] + idn[0])
echo "law_error_max_pct = $&lawmax"
echo "step_max_pct = $&stepmax"
echo "step_min_pct = $&stepmin"
echo "range_ratio = $&span"
echo "mismatch_v085_max_pct = $&worst"

* codes 0, 15, 16 and 31 and trickle over vctrl
set tags = ( v045 v065 v085 v105 v125 )
foreach code 0 15 16 31 63
  let c = $code
  set tag = g$code
  if c = 63
    set tag = t
    alter vtr dc = vdd
  end
  let b = 0
  foreach bitno 4 3 2 1 0
    let b = b + 1
    set weight = $weights[$&b]
    let level = vdd*(floor(c/$weight) - 2*floor(c/(2*$weight)))
    alter vg$bitno dc = level
  end
  let k = 0
  while k < 5
    let kk = k + 1
    set vtag = $tags[$&kk]
    alter vctrl dc = vlist[k]
    alter vup dc = vdd
    alter vupb dc = 0
    op
    let up1 = i(vctrl)*1e6
    alter vup dc = 0
    alter vupb dc = vdd
    alter vdn dc = vdd
    alter vdnb dc = 0
    op
    let dn1 = -i(vctrl)*1e6
    alter vdn dc = 0
    alter vdnb dc = vdd
    let mis = 200*(up1 - dn1)/(up1 + dn1)
    if c < 63
      if abs(mis) > worst
        let worst = abs(mis)
      end
    end
    echo "i_up_{$tag}_$vtag = $&up1"
    echo "i_dn_{$tag}_$vtag = $&dn1"
    echo "mismatch_pct_{$tag}_$vtag = $&mis"
    if kk = 3
      * net current with up and down both on at 0.85 V
      alter vup dc = vdd
      alter vupb dc = 0
      alter vdn dc = vdd
      alter vdnb dc = 0
      op
      let inet = i(vctrl)*1e9
      echo "i_both_na_$tag = $&inet"
      alter vup dc = 0
      alter vupb dc = vdd
      alter vdn dc = 0
      alter vdnb dc = vdd

      * pump supply power while idle at 0.85 V, bias excluded
      op
      let pwr = -i(vdd)*vdd*1e6
      echo "power_uw_$tag = $&pwr"
    end
    let k = k + 1
  end
end
alter vctrl dc = 0.85
echo "mismatch_max_pct = $&worst"
.endc
.end

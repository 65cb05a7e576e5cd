* Charge pump current against vctrl
.param vdd=1.8
.csparam vdd={vdd}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias stand-in: 10 uA bench current into the pump's ibias diode, vmid from 0.85 V through 20 kohm
Vdds vdds 0 {vdd}
Ibias vdds ibias 10u
Vmid vmid_s 0 0.85
Rmid vmid_s vmid 20k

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
set tags = ( v045 v065 v085 v105 v125 )
let vlist = vector(5)*0.2+0.45

* results live in the constants plot, so they outlast each op
let worst = 0
let iup = 0
let idn = 0
let mis = 0
let iunit = 0
let pwr = 0
let level = 0
let c = 0
let b = 0
let k = 0
let kk = 0

* codes 0, 11 and 31, then trickle (63: trickle over code 31)
set weights = ( 16 8 4 2 1 )
foreach code 0 11 31 63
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

    * up alone
    alter vup dc = vdd
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = vdd
    op
    let iup = i(vctrl)*1e6

    * down alone
    alter vup dc = 0
    alter vupb dc = vdd
    alter vdn dc = vdd
    alter vdnb dc = 0
    op
    let idn = -i(vctrl)*1e6

    let mis = 200*(iup - idn)/(iup + idn)
    if abs(mis) > worst
      let worst = abs(mis)
    end
    echo "i_up_{$tag}_$vtag = $&iup"
    echo "i_dn_{$tag}_$vtag = $&idn"
    echo "mismatch_pct_{$tag}_$vtag = $&mis"
    if kk = 3
      if c = 63
        let iunit = (iup + idn)/2
      end

      * pump supply power while idle at 0.85 V, ibias excluded
      alter vdn dc = 0
      alter vdnb dc = vdd
      op
      let pwr = -i(vdd)*vdd*1e6
      echo "power_uw_$tag = $&pwr"
    end
    let k = k + 1
  end
end

echo "i_unit_ua = $&iunit"
echo "mismatch_max_pct = $&worst"
.endc
.end

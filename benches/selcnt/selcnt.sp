Select counter testbench

* Ring phases of one period T = 6d, counted from a rising n0: fb rises at 2d,
* p1 leads it by 3.5% of T, and ck and p2 follow fb and n1 through a buffer
* delay tb. The ring starts at t0 with ck high, and cnt_rst_n is released at
* the same instant, as the restart on a ref edge does.
.param f = 800e6
.param per = {1/f}
.param d = {per/6}
.param lead = {0.035*per}
.param tb = 30p
.param tr = 60p
.param t0 = 3n
.param r1 = 1
.param r0 = 0
.param acq = 0
.param inj = 1
.param sw = 0
.param tsw = {t0 + 2*d + 2*per}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ring outputs, each from a buffer of about 200 ohm
vck cksrc ckrest pulse({vdd} 0 {t0+2*d+tb-tr/2} {tr} {tr} {3*d-tr} {per})
vckrest ckrest 0 0
rck cksrc ck 200
vp1 p1src 0 pulse(0 {vdd} {t0+2*d-lead-tr/2} {tr} {tr} {3*d-tr} {per})
rp1 p1src p1 200
vp2 p2src 0 pulse({vdd} 0 {t0+d+tb-tr/2} {tr} {tr} {3*d-tr} {per})
rp2 p2src p2 200

* fb as a timing reference only
vfb fb 0 pulse(0 {vdd} {t0+2*d-tr/2} {tr} {tr} {3*d-tr} {per})

* controller settings through 1 kohm; with sw = 1, ratio1 rises at tsw
vr1 r1src 0 pwl(0 {r1*vdd} {tsw} {r1*vdd} {tsw+50p} {(r1+sw*(1-r1))*vdd})
rr1 r1src ratio1 1k
vr0 r0src 0 {r0*vdd}
rr0 r0src ratio0 1k
vrst rstsrc 0 pulse(0 {vdd} {t0} 50p 50p 1 2)
rrst rstsrc cnt_rst_n 1k
vinj injsrc 0 {inj*vdd}
rinj injsrc inj_en 1k
vacq acqsrc 0 {acq*vdd}
racq acqsrc acq 1k

xdut ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div state3 state2 state1 state0 vdd vss selcnt

* Next stages: en into the ring's reference gate and acq enable (15 fF,
* taken from the charge of an en edge in the window bench) and its route,
* sel into the mux's series pull-ups (12 um of pMOS gate) and the samplers,
* win into the detector's replica flop and window gating, and div and each
* state bit into one controller flop and the route to the logic.
cen en 0 18f
csel sel 0 25f
cwin win 0 8f
cdiv div 0 20f
cs3 state3 0 20f
cs2 state2 0 20f
cs1 state1 0 20f
cs0 state0 0 20f

.option method=trap
.control
set num_threads=1

* hold in reset with ck resting high, then low
let vneg = 0
foreach rest high low
  alter vckrest dc = $&vneg
  op
  let vh = v(vdd) / 2
  let worst = 0
  foreach node f0x f0y f0qb q0 f1x f1y f1qb q1 f2x f2y f2qb q2 f3x f3y f3qb q3 d0 d1 d3 q3w ex ey en_b sel_enb
    let vn = v(xdut.$node)
    let deviation = (vn lt vh) * vn + (vn ge vh) * (2 * vh - vn)
    if deviation gt worst
      let worst = deviation
    end
  end
  foreach node en sel win div state3 state2 state1 state0
    let vn = v($node)
    let deviation = (vn lt vh) * vn + (vn ge vh) * (2 * vh - vn)
    if deviation gt worst
      let worst = deviation
    end
  end
  let worst_mv = worst * 1000
  let resting = v(ck) gt vh
  if (resting and (vneg eq 0)) or ((resting eq 0) and (vneg lt 0))
    echo "reset_hold_mv_ck$rest = $&worst_mv"
  else
    echo "error: ck did not rest $rest in the reset check"
  end
  let vneg = -2 * vh
end
alter vckrest dc = 0
setplot const

* expected states by index, S3..S0 read as a binary number
compose gray6 values 0 2 6 14 12 8
compose gray7 values 0 1 3 7 14 12 8
compose gray8 values 0 1 3 7 15 14 12 8

* cases: N, ratio1, ratio0, acq, ratio switch, frequency in MHz
compose casen values 6 7 8 8 8 6 6 7 8 6 7 8 6 7 8 6 7 8 6 7 8
compose caser1 values 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1
compose caser0 values 0 1 0 1 0 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0
compose caseacq values 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose caseswitch values 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose casef values 800 800 800 800 800 800 1000 1000 1000 1200 1200 1200 1500 1500 1500 2000 2000 2000 2500 2500 2500
let counterrors = 0
let windowerrors = 0
let fmax = 0
let failed = 0
let missing = 0
let c = 0
while c lt length(casen)
  setplot const
  let n = casen[c]
  let fc = casef[c]
  let fhz = fc * 1e6
  let setr1 = caser1[c]
  let setr0 = caser0[c]
  let acqon = caseacq[c]
  let switch = caseswitch[c]
  let cycles = 3 * n + switch * (32 - 3 * n)
  * run half a period past the last count, so that en closes the third window
  let tend = 3e-9 + (cycles + 0.5) / fhz
  let tstep = 1 / fhz / (50 + 150 * (fc eq 800))
  alterparam f = $&fhz
  alterparam r1 = $&setr1
  alterparam r0 = $&setr0
  alterparam acq = $&acqon
  alterparam sw = $&switch
  reset
  tran $&tstep $&tend
  let vfull = v(vdd)[0]
  let vh = vfull / 2
  let vlo = 0.2 * vfull
  let vhi = 0.8 * vfull
  let vsettled = 0.9 * vfull
  let vcleared = 0.1 * vfull
  let per = 1 / fhz
  let d = per / 6
  let t0 = 3e-9
  let tb = 30e-12
  let r11 = (setr1 eq 1) and (setr0 eq 1)
  let plain = (acqon eq 0) and (switch eq 0) and (r11 eq 0)

  * sample win, en and sel at each fb rise, and state and div at the end of each state
  let winerrors = 0
  let stateerrors = 0
  let k = 1
  while (k le 3 * n) and (switch eq 0)
    let tw = t0 + 2 * d + (k - 1) * per
    let ts = t0 + 4.5 * d + (k - 1) * per
    meas tran wk find v(win) at=$&tw > /dev/null
    meas tran ek find v(en) at=$&tw > /dev/null
    meas tran sk find v(sel) at=$&tw > /dev/null
    meas tran b3 find v(state3) at=$&ts > /dev/null
    meas tran b2 find v(state2) at=$&ts > /dev/null
    meas tran b1 find v(state1) at=$&ts > /dev/null
    meas tran b0 find v(state0) at=$&ts > /dev/null
    meas tran dk find v(div) at=$&ts > /dev/null
    let winexpected = (k - n * floor(k / n)) eq 0
    let wrong = ((wk gt vh) ne winexpected) + ((ek gt vh) ne winexpected) + ((sk gt vh) ne winexpected)
    let winerrors = winerrors + wrong
    let code = 8 * (b3 gt vh) + 4 * (b2 gt vh) + 2 * (b1 gt vh) + (b0 gt vh)
    let j = k - 1 - n * floor((k - 1) / n)
    if n eq 6
      let expected = gray6[j]
    end
    if n eq 7
      let expected = gray7[j]
    end
    if n eq 8
      let expected = gray8[j]
    end
    if (code ne expected) or ((dk gt vh) ne (b2 gt vh))
      let stateerrors = stateerrors + 1
    end
    let k = k + 1
  end

  * count rising edges; every output rises 3 times, but state0 rests at N = 6
  let countedges = 0
  let windowedges = 0
  let winrises = 0
  let index = 0
  foreach signal en sel win div state3 state2 state1 state0
    let high = v($signal) gt vh
    let len = length(high)
    let rises = floor(mean((high[1,len-1] - high[0,len-2]) gt 0.5) * (len - 1) + 0.5)
    let expected = 3 - 3 * ((n eq 6) and (index eq 7))
    if index lt 3
      let windowedges = windowedges + abs(rises - expected)
    else
      let countedges = countedges + abs(rises - expected)
    end
    if index eq 2
      let winrises = rises
    end
    let index = index + 1
  end
  let edgeerrors = countedges + windowedges

  * count crossings of 20% and 80% of vdd by en and sel, once each way per window
  let glitches = 0
  foreach signal en sel
    foreach level vlo vhi
      let high = v($signal) gt $level
      let len = length(high)
      let steps = high[1,len-1] - high[0,len-2]
      let rises = floor(mean(steps gt 0.5) * (len - 1) + 0.5)
      let falls = floor(mean(steps lt -0.5) * (len - 1) + 0.5)
      let glitches = glitches + abs(rises - 3) + abs(falls - 3)
    end
  end
  let outside = vecmax(v(sel) * (v(en) lt vh)) * 1000

  * recovery from an unused state after a switch from N = 6 to 8
  if switch
    echo "recover_windows = $&winrises"
  end

  if (fc eq 800) and (switch eq 0)
    if plain
      echo "win_errors_n$&n = $&winerrors"
      echo "state_errors_n$&n = $&stateerrors"
      echo "edge_errors_n$&n = $&edgeerrors"
      echo "glitch_errors_n$&n = $&glitches"
      echo "sel_outside_mv_n$&n = $&outside"
    end
    if r11
      echo "win_errors_n8_r11 = $&winerrors"
      echo "state_errors_n8_r11 = $&stateerrors"
    end
    if acqon
      echo "win_errors_n8_acq = $&winerrors"
      echo "glitch_errors_n8_acq = $&glitches"
    end

    * count from the div period over two periods
    let tdiv1 = -1
    let tdiv3 = -1
    meas tran tdiv1 when v(div)=$&vh rise=1 > /dev/null
    meas tran tdiv3 when v(div)=$&vh rise=3 > /dev/null
    if (tdiv1 gt 0) and (tdiv3 gt 0) and (acqon eq 0)
      let count = (tdiv3 - tdiv1) / 2 / per
      if r11
        echo "count_n8_r11 = $&count"
      else
        echo "count_n$&n = $&count"
      end
    end

    * time the sel edges of the second window against p2 and fb rise number 2N
    let tfb = t0 + 2 * d + (2 * n - 1) * per
    let tfrom = tfb - 2 * d
    let tselrise = -1
    let tselfall = -1
    let tp2fall = -1
    let tp2rise = -1
    let tsel20 = -1
    let tsel80 = -1
    let tsel80f = -1
    let tsel20f = -1
    meas tran tselrise when v(sel)=$&vh rise=1 td=$&tfrom > /dev/null
    meas tran tselfall when v(sel)=$&vh fall=1 td=$&tfrom > /dev/null
    meas tran tp2fall when v(p2)=$&vh fall=1 td=$&tfrom > /dev/null
    meas tran tp2rise when v(p2)=$&vh rise=1 td=$&tfrom > /dev/null
    meas tran tsel20 when v(sel)=$&vlo rise=1 td=$&tfrom > /dev/null
    meas tran tsel80 when v(sel)=$&vhi rise=1 td=$&tfrom > /dev/null
    meas tran tsel80f when v(sel)=$&vhi fall=1 td=$&tfrom > /dev/null
    meas tran tsel20f when v(sel)=$&vlo fall=1 td=$&tfrom > /dev/null
    let found = (tselrise gt tfrom) and (tselfall gt tselrise) and (tp2fall gt tfrom) and (tp2rise gt tp2fall)
    let found = found and (tsel80 gt tsel20) and (tsel20 gt tfrom) and (tsel20f gt tsel80f) and (tsel80f gt tfrom)
    if found
      let leadpct = (tfb - tselrise) / per * 100
      let closepct = (tselfall - tfb) / per * 100
      let opendelay = (tselrise - tp2fall) * 1e12
      let closedelay = (tselfall - tp2rise) * 1e12
      let riseps = (tsel80 - tsel20) * 1e12
      let fallps = (tsel20f - tsel80f) * 1e12
      if acqon
        echo "sel_open_acq_ps = $&opendelay"
        echo "sel_close_acq_ps = $&closedelay"
      end
      if plain
        echo "sel_open_ps_n$&n = $&opendelay"
        echo "sel_close_ps_n$&n = $&closedelay"
        echo "sel_rise_ps_n$&n = $&riseps"
        echo "sel_fall_ps_n$&n = $&fallps"
        echo "sel_lead_pct_n$&n = $&leadpct"
        echo "sel_close_pct_n$&n = $&closepct"
      end
    else
      if plain or acqon
        echo "error: sel edges of the second window not found, N = $&n, acq = $&acqon"
        let missing = missing + 1
      end
    end

    * time en against ck, p1 and p2 at N = 8
    if (n eq 8) and plain
      let tck = t0 + 5 * d + (2 * n - 2) * per
      let tckfrom = tck - d
      let tckrise = -1
      let twinrise = -1
      let tenrise = -1
      let tenset = -1
      let tenbset = -1
      let tp2open = -1
      let tp1rise = -1
      meas tran tckrise when v(ck)=$&vh rise=1 td=$&tckfrom > /dev/null
      meas tran twinrise when v(win)=$&vh rise=1 td=$&tckfrom > /dev/null
      meas tran tenrise when v(en)=$&vh rise=1 td=$&tckfrom > /dev/null
      meas tran tenset when v(en)=$&vsettled rise=1 td=$&tckfrom > /dev/null
      meas tran tenbset when v(xdut.sel_enb)=$&vcleared fall=1 td=$&tckfrom > /dev/null
      meas tran tp2open when v(p2)=$&vh fall=1 td=$&tckfrom > /dev/null
      meas tran tp1rise when v(p1)=$&vh rise=1 td=$&tckfrom > /dev/null
      let found = (tckrise gt tckfrom) and (twinrise gt tckrise) and (tenrise gt tckrise) and (tenset gt tenrise)
      let found = found and (tenbset gt tckrise) and (tp2open gt tckrise) and (tp1rise gt tp2open)
      if found
        let windelay = (twinrise - tckrise) * 1e12
        let endelay = (tenrise - tckrise) * 1e12
        let enp1 = (tp1rise - tenset) * 1e12
        let enp2 = (tp2open - tenset) * 1e12
        let enbp2 = (tp2open - tenbset) * 1e12
        echo "win_delay_ps = $&windelay"
        echo "en_delay_ps = $&endelay"
        echo "en_p1_margin_ps = $&enp1"
        echo "en_margin_ps = $&enp2"
        echo "enb_margin_ps = $&enbp2"
      else
        echo "error: en opening edges not found"
        let missing = missing + 1
      end

      * check that en falls after the window before p1 and p2 come round again
      let tnext = tck + per - d
      let tckrise = -1
      let tenfall = -1
      let tencleared = -1
      let tenbset = -1
      let tp2next = -1
      let tp1next = -1
      meas tran tckrise when v(ck)=$&vh rise=1 td=$&tnext > /dev/null
      meas tran tenfall when v(en)=$&vh fall=1 td=$&tnext > /dev/null
      meas tran tencleared when v(en)=$&vcleared fall=1 td=$&tnext > /dev/null
      meas tran tenbset when v(xdut.sel_enb)=$&vsettled rise=1 td=$&tnext > /dev/null
      meas tran tp2next when v(p2)=$&vh fall=1 td=$&tnext > /dev/null
      meas tran tp1next when v(p1)=$&vh rise=1 td=$&tnext > /dev/null
      let found = (tckrise gt tnext) and (tenfall gt tckrise) and (tencleared gt tenfall) and (tenbset gt tckrise)
      let found = found and (tp2next gt tckrise) and (tp1next gt tp2next)
      if found
        let enfalldelay = (tenfall - tckrise) * 1e12
        let enclosep1 = (tp1next - tencleared) * 1e12
        let enclose = (tp2next - tencleared) * 1e12
        let enbclose = (tp2next - tenbset) * 1e12
        echo "en_fall_delay_ps = $&enfalldelay"
        echo "en_close_p1_margin_ps = $&enclosep1"
        echo "en_close_margin_ps = $&enclose"
        echo "enb_close_margin_ps = $&enbclose"
      else
        echo "error: en closing edges not found"
        let missing = missing + 1
      end

      * the en flop's output node dips at every ck rise while y discharges: take
      * its deepest dip, and the bump it leaves on en, in the periods where en
      * must stay low
      let dip = 0
      let bump = 0
      let k = 1
      while k le 3 * n
        let kk = k - n * floor(k / n)
        if (kk ne 0) and (kk ne n - 1)
          let ta = t0 + 5 * d + tb + (k - 1) * per - 10e-12
          let tz = ta + 2 * d
          meas tran enbmin min v(xdut.en_b) from=$&ta to=$&tz > /dev/null
          meas tran enmax max v(en) from=$&ta to=$&tz > /dev/null
          if vfull - enbmin gt dip
            let dip = vfull - enbmin
          end
          if enmax gt bump
            let bump = enmax
          end
        end
        let k = k + 1
      end
      let dipmv = dip * 1000
      let bumpmv = bump * 1000
      echo "enb_dip_mv = $&dipmv"
      echo "en_bump_mv = $&bumpmv"

      * measure the en edges, 20 to 80%
      let ten20 = -1
      let ten80 = -1
      let ten80f = -1
      let ten20f = -1
      meas tran ten20 when v(en)=$&vlo rise=1 td=$&tckfrom > /dev/null
      meas tran ten80 when v(en)=$&vhi rise=1 td=$&tckfrom > /dev/null
      meas tran ten80f when v(en)=$&vhi fall=1 td=$&tnext > /dev/null
      meas tran ten20f when v(en)=$&vlo fall=1 td=$&tnext > /dev/null
      if (ten80 gt ten20) and (ten20 gt tckfrom) and (ten20f gt ten80f) and (ten80f gt tnext)
        let enrise = (ten80 - ten20) * 1e12
        let enfall = (ten20f - ten80f) * 1e12
        echo "en_rise_ps = $&enrise"
        echo "en_fall_ps = $&enfall"
      else
        echo "error: en edges not found"
        let missing = missing + 1
      end

      * take the pin loads from the charge of a rising ck edge and of the falling p2
      * edge that opens a window, where the p2 pMOS of the sel gate is on
      let tq1 = t0 + per + 5 * d + tb - 60e-12
      let tq2 = tq1 + d
      meas tran qck integ i(vck) from=$&tq1 to=$&tq2 > /dev/null
      let tq1 = tfb - d + tb - 60e-12
      let tq2 = tq1 + d
      meas tran qp2 integ i(vp2) from=$&tq1 to=$&tq2 > /dev/null
      let cck = -qck / (2 * vh) * 1e15
      let cp2 = qp2 / (2 * vh) * 1e15
      echo "cin_ck_ff = $&cck"
      echo "cin_p2_ff = $&cp2"

      * supply power over two whole counts
      let ta = t0 + n * per
      let tz = t0 + 3 * n * per
      meas tran iavg avg i(vdd) from=$&ta to=$&tz > /dev/null
      let power = -iavg * 2 * vh * 1e6
      echo "power_uw = $&power"
    end
  end

  * close the group of one frequency at its N = 8 case
  if plain
    let counterrors = counterrors + stateerrors + countedges
    let windowerrors = windowerrors + winerrors + windowedges
    if n eq 8
      echo "speed_errors_$&fc = $&counterrors"
      echo "speed_win_errors_$&fc = $&windowerrors"
      if counterrors eq 0
        if failed eq 0
          let fmax = fc
        end
      else
        let failed = 1
      end
      let counterrors = 0
      let windowerrors = 0
    end
  end
  let c = c + 1
end
if fmax gt 0
  echo "f_max_mhz = $&fmax"
else
  echo "f_max_mhz not reached: the count fails at 800 MHz"
end
echo "missing_measures = $&missing"
.endc
.end

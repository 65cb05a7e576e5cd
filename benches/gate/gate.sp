* outgate testbench

.param vdd=1.8
.param ta=1.25n tb={1/600meg} tf=0.5n
.param tring=2n tcold=22n tup=2n
.option method=trap

* split the supplies so that case s reads its own power
Vdds vdds 0 {vdd}
Vdd vdd 0 {vdd}

* The ring stand-in is a source with 50 ps edges behind 100 ohm. ck rests high until
* the ring starts, and its first edge falls 0.2 ns after ring_en rises.

* case a: 800 MHz, gate_en opened for 4 periods at 20 phases of ck
Vcka cka_src 0 pulse({vdd} 0 {tring+0.2n} 50p 50p {ta/2-50p} {ta})
Rcka cka_src cka 100
Vringa ringa_src 0 pulse(0 {vdd} {tring} 50p 50p 1 2)
Rringa ringa_src ringa 1k
Vena ena_src 0 pulse(0 {vdd} {tring+0.2n+8*ta} 50p 50p {4*ta-50p} {8.05*ta} 20)
Rena ena_src ena 1k
xa cka ena ringa outa parka vdd 0 outgate
Cla outa 0 200f
Cpa parka 0 5f

* case b: 600 MHz, gate_en opened for 4 periods at 20 phases of ck
Vckb ckb_src 0 pulse({vdd} 0 {tring+0.2n} 50p 50p {tb/2-50p} {tb})
Rckb ckb_src ckb 100
Vringb ringb_src 0 pulse(0 {vdd} {tring} 50p 50p 1 2)
Rringb ringb_src ringb 1k
Venb enb_src 0 pulse(0 {vdd} {tring+0.2n+4*tb} 50p 50p {4*tb-50p} {8.05*tb} 20)
Renb enb_src enb 1k
xb ckb enb ringb outb parkb vdd 0 outgate
Clb outb 0 200f
Cpb parkb 0 5f

* case s: cold start at 800 MHz, on the edges of case a, then one window of 16 periods
Vcks cks_src 0 pulse({vdd} 0 {tcold+0.2n} 50p 50p {ta/2-50p} {ta})
Rcks cks_src cks 100
Vrings rings_src 0 pulse(0 {vdd} {tcold} 50p 50p 1 2)
Rrings rings_src rings 1k
Vens ens_src 0 pulse(0 {vdd} {tcold+20n} 50p 50p {16*ta-50p} 1 1)
Rens ens_src ens 1k
xs cks ens rings outs parks vdds 0 outgate
Cls outs 0 200f
Cps parks 0 5f

* case f: cold start at 2 GHz with the gate kept closed, 100 periods, then ck rests high
Vckf ckf_src 0 pulse({vdd} 0 {tcold+0.1n} 40p 40p {tf/2-40p} {tf} 100)
Rckf ckf_src ckf 100
Vringf ringf_src 0 pulse(0 {vdd} {tcold} 50p 50p 1 2)
Rringf ringf_src ringf 1k
Venf enf 0 0
xf ckf enf ringf outf parkf vdd 0 outgate
Clf outf 0 200f
Cpf parkf 0 5f

* case u: every storage node of the flops and the latch starts high, then the ring
* starts at 2 GHz with the gate kept closed, 100 periods
Vcku cku_src 0 pulse({vdd} 0 {tup+0.1n} 40p 40p {tf/2-40p} {tf} 100)
Rcku cku_src cku 100
Vringu ringu_src 0 pulse(0 {vdd} {tup} 50p 50p 1 2)
Rringu ringu_src ringu 1k
Venu enu 0 0
xu cku enu ringu outu parku vdd 0 outgate
Clu outu 0 200f
Cpu parku 0 5f
.ic v(xu.m1)={vdd} v(xu.mx1)={vdd} v(xu.mf1)={vdd} v(xu.s1)={vdd} v(xu.q1)={vdd} v(xu.sf1)={vdd}
.ic v(xu.m2)={vdd} v(xu.mx2)={vdd} v(xu.mf2)={vdd} v(xu.s2)={vdd} v(xu.q2)={vdd} v(xu.sf2)={vdd}
.ic v(xu.l)={vdd} v(xu.lx)={vdd} v(xu.lf)={vdd}

* Start both cold cases with every flop and latch in the state that opens the gate
* (true nodes high, complements low), as storage may wake up so at power-up.
.ic v(xs.m1)={vdd} v(xs.mx1)=0 v(xs.s1)=0 v(xs.q1)={vdd}
.ic v(xs.m2)={vdd} v(xs.mx2)=0 v(xs.s2)=0 v(xs.q2)={vdd}
.ic v(xs.l)={vdd} v(xs.lx)=0
.ic v(xf.m1)={vdd} v(xf.mx1)=0 v(xf.s1)=0 v(xf.q1)={vdd}
.ic v(xf.m2)={vdd} v(xf.mx2)=0 v(xf.s2)=0 v(xf.q2)={vdd}
.ic v(xf.l)={vdd} v(xf.lx)=0

.save v(vdd) i(vdds)
.save v(cka) v(ena) v(outa) v(parka) v(ckb) v(enb) v(outb) v(parkb)
.save v(cks) v(ens) v(outs) v(parks) v(ckf) v(enf) v(outf) v(parkf)
.save v(cku) v(enu) v(outu) v(parku)
.save v(xu.m1) v(xu.mx1) v(xu.mf1) v(xu.s1) v(xu.q1) v(xu.sf1)
.save v(xu.m2) v(xu.mx2) v(xu.mf2) v(xu.s2) v(xu.q2) v(xu.sf2)
.save v(xu.l) v(xu.lx) v(xu.lf)
.tran 1p 280n 0 20p

.control
set num_threads=1
run

* Each case collects its crossings of vdd/2 after the first nanosecond, once the cold
* cases have left their forced state. The out pulses are counted per window, from one
* gate_en rise to the next, and a window must hold as many pulses as gate_en held ck
* periods, within one. Before the first window, and all through case f, it is none.
let vth = 0.5*v(vdd)[0]
let tign = 1e-9
let errors = 0
let shares = vector(5)*0+1e3
let startups = vector(5)*0
let duties = vector(2)*0
let marks = vector(3)*0
let periods = vector(3)*0
let closed_peak_pct = 0
let parked_low_pct = 100
let ci = 0
foreach c a b s f u
  echo checking case $c
  let tt = time
  let n = length(tt)
  let o = v(out$c)
  let e = v(en$c)
  let k = v(ck$c)
  let oh = o gt vth
  let eh = e gt vth
  let kh = k gt vth
  let late = tt[0,n-2] gt tign
  let flag = (abs(oh[1,n-1]-oh[0,n-2])+abs(eh[1,n-1]-eh[0,n-2])+abs(kh[1,n-1]-kh[0,n-2]))*late

  * walk the crossings in time order
  let ox = vector(n)*0
  let os = vector(n)*0
  let kx = vector(n)*0
  let ks = vector(n)*0
  let counts = vector(64)*0
  let spans = vector(64)*0
  let starts = vector(64)*0
  let nox = 0
  let nkx = 0
  let window = 0
  let i = 0
  while i < n-1
    if flag[i] > 0
      let dt = tt[i+1]-tt[i]
      if eh[i+1] ne eh[i]
        let tx = tt[i]+(vth-e[i])*dt/(e[i+1]-e[i])
        if eh[i+1] > 0
          let window = window+1
          let starts[window] = tx
        else
          let spans[window] = tx-starts[window]
        end
      end
      if kh[i+1] ne kh[i]
        let kx[nkx] = tt[i]+(vth-k[i])*dt/(k[i+1]-k[i])
        let ks[nkx] = kh[i+1]
        let nkx = nkx+1
      end
      if oh[i+1] ne oh[i]
        let ox[nox] = tt[i]+(vth-o[i])*dt/(o[i+1]-o[i])
        let os[nox] = oh[i+1]
        let nox = nox+1
        if oh[i+1] > 0
          let counts[window] = counts[window]+1
        end
      end
    end
    let i = i+1
  end

  * measure the ck period and duty from its own crossings
  let period = 1
  let ckduty = 0.5
  if nkx < 4
    echo error: ck of case $c does not toggle
    let errors = errors+1
  else
    let kw = kx[1,nkx-1]-kx[0,nkx-2]
    let kr = ks[0,nkx-2]
    let period = (kx[nkx-1]-kx[0])/((nkx-1)/2)
    let ckduty = mean(kw*kr)/mean(kr)/period
  end

  * check the pulse count of every window
  let held = counts[0]
  let startups[ci] = held
  if held > 0
    echo error: case $c has $&held out pulses before its first window
    let errors = errors+1
  end
  let j = 1
  while j <= window
    let expected = spans[j]/period
    let held = counts[j]
    if abs(held-expected) > 1.1
      echo error: case $c window $&j holds $&held out pulses for $&expected ck periods
      let errors = errors+1
    end
    let j = j+1
  end

  * find the narrowest pulse, high or low, and the duty of out
  if nox > 1
    let ow = ox[1,nox-1]-ox[0,nox-2]
    let orise = os[0,nox-2]
    let shares[ci] = vecmin(ow)/period
    if ci < 2
      let duties[ci] = 100*(mean(ow*orise)/mean(orise)/period-ckduty)
    end
  end
  if nox < 2 and window > 0
    echo error: out of case $c stays flat while the gate is open
    let errors = errors+1
  end

  * check that out stays near vss and parked high until the first window
  let shut = tt[n-1]
  if window > 0
    let shut = starts[1]
  end
  let closed = (tt gt tign)*(tt lt shut)
  let peak = 100*vecmax(o*closed)/v(vdd)[0]
  let lowest = 100*vecmin(v(park$c)*closed+v(vdd)*(1-closed))/v(vdd)[0]
  if peak > closed_peak_pct
    let closed_peak_pct = peak
  end
  if lowest < parked_low_pct
    let parked_low_pct = lowest
  end
  if peak > 10
    echo error: out of case $c rises to $&peak % of vdd while the gate is closed
    let errors = errors+1
  end
  if lowest < 90
    echo error: parked of case $c falls to $&lowest % of vdd while the gate is closed
    let errors = errors+1
  end

  * mark a point with ck and out low, two periods into the first window
  if ci < 3 and window > 0
    let j = 0
    let mark = 0
    while j < nkx
      if mark eq 0 and ks[j] eq 0 and kx[j] > starts[1]+2*period
        let mark = kx[j]+0.45*period
      end
      let j = j+1
    end
    let marks[ci] = mark
    let periods[ci] = period
  end
  echo case $c: $&window windows, $&nox out crossings, ck period $&period s
  let ci = ci+1
end

* measure edges and parked in the first window of a and b, power in the long window of s
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let mark = marks[0]
meas tran rise_800 trig v(outa) val=$&lo rise=1 td=$&mark targ v(outa) val=$&hi rise=1 td=$&mark
meas tran fall_800 trig v(outa) val=$&hi fall=1 td=$&mark targ v(outa) val=$&lo fall=1 td=$&mark
meas tran parked_open find v(parka) at=$&mark
let mark = marks[2]+2*periods[2]
let mark8 = mark+8*periods[2]
meas tran supply_800 avg i(vdds) from=$&mark to=$&mark8
let mark = marks[1]
meas tran rise_600 trig v(outb) val=$&lo rise=1 td=$&mark targ v(outb) val=$&hi rise=1 td=$&mark
meas tran fall_600 trig v(outb) val=$&hi fall=1 td=$&mark targ v(outb) val=$&lo fall=1 td=$&mark
let rise_800_ps = rise_800*1e12
let fall_800_ps = fall_800*1e12
let rise_600_ps = rise_600*1e12
let fall_600_ps = fall_600*1e12
let power_800_mw = -supply_800*v(vdd)[0]*1e3
let parked_open_pct = 100*parked_open/v(vdd)[0]
print rise_800_ps fall_800_ps rise_600_ps fall_600_ps power_800_mw parked_open_pct
if parked_open_pct > 10
  echo error: parked stays high while the gate of case a is open
  let errors = errors+1
end

* print the figures
let duty_shift_800_pct = duties[0]
let duty_shift_600_pct = duties[1]
let narrow_800_pct = 100*shares[0]
let narrow_600_pct = 100*shares[1]
let narrow_start_pct = 100*shares[2]
print duty_shift_800_pct duty_shift_600_pct
print closed_peak_pct parked_low_pct
print narrow_800_pct narrow_600_pct narrow_start_pct
* confirm that case u did start with every storage node high
let lowest_start = v(vdd)[0]
foreach node m1 mx1 mf1 s1 q1 sf1 m2 mx2 mf2 s2 q2 sf2 l lx lf
  let vstart = v(xu.$node)[0]
  if vstart < lowest_start
    let lowest_start = vstart
  end
end
let startup_forced_pct = 100*lowest_start/v(vdd)[0]
print startup_forced_pct
if startup_forced_pct < 90
  echo error: case u did not start with every storage node high
  let errors = errors+1
end
let startup_open_pulses = startups[3]
let startup_pulses = startups[4]
print startup_open_pulses startup_pulses
let gate_errors = errors
print gate_errors
if errors > 0
  echo the gate failed a check above, so the narrowest pulse is taken as 0
  let min_pulse_pct = 0
else
  let min_pulse_pct = 100*vecmin(shares)
end
print min_pulse_pct
.endc

.end
